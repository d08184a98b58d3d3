#!/usr/bin/env python3
"""Types out the datasheet's two comparison benches: benches/compare/footer_hv.sp (the tile with an sg13_hv footer
against the product tile, with its tile netlist benches/compare/vhr_tile4x4_hv.sp) and benches/compare/latch_bank.sp
(a bank of 256 of the kit's sg13g2_dlhq_1 latches, the cells the macro replaces, holding a checkerboard)."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "macro"))

from gen_netlists import tile  # noqa: E402

WORDS = 16
BITS = 16


def stored(word, bit):
    """The checkerboard that both benches hold: 1 where word + bit is odd."""
    return (word + bit) % 2


def heading(title):
    return [title, "* typed out by benches/compare/gen_compare.py, edit the generator and not this file", ""]


def held_count(pairs, name):
    """Control lines counting the cells whose high node stands above the low one by more than 0.5 V."""
    lines = [f"let {name} = 0"]
    for high, low in pairs:
        lines += [f"if v({high})-v({low}) > 0.5", f"  let {name} = {name} + 1", "end"]
    return lines


def tile_pairs(tile):
    pairs = []
    for row in range(4):
        for column in range(4):
            q, qb = f"{tile}.xc{row}_{column}.q", f"{tile}.xc{row}_{column}.qb"
            pairs.append((q, qb) if (row + column) % 2 else (qb, q))
    return pairs


def footer_hv():
    lines = heading("footer_hv: the tile with an sg13_hv footer against the product tile, deep and light sleep, then "
                    "the deep tiles wake")
    lines += [
        "* the product's two tiles, their drivers and nodesets (XT deep, XL light), SLP of XT falling at 5 ns",
        ".include benches/blocks/tile_sleep.sp",
        ".include benches/compare/vhr_gate_hv.sp",
        ".include benches/compare/vhr_tile4x4_hv.sp",
        "",
        "* the same two tiles with the hv footer, on supplies of their own",
        "VDDH VDDH 0 {vdd}",
        "VDDHL VDDHL 0 {vdd}",
        "XBSLPH SLPH_D SLP_IN VDDB VSS sg13g2_buf_1",
        "XBLIGHTH LIGHTH_D HIGH_IN VDDB VSS sg13g2_buf_1",
        "XBWBLH WBLH_D HIGH_IN VDDB VSS sg13g2_buf_1",
        "VMSLPH SLPH_D SLPH 0",
        "VMLIGHTH LIGHTH_D LIGHTH 0",
        "VMWBLH WBLH_D WBLH 0",
        "XH WL WL WL WL WL WL WL WL WBLH WBLH WBLH WBLH WBLH WBLH WBLH WBLH RBL RBL RBL RBL SLPH LIGHTH VDDH VSS "
        "vhr_tile4x4_hv",
        "XHL WL WL WL WL WL WL WL WL WBLL WBLL WBLL WBLL WBLL WBLL WBLL WBLL RBL RBL RBL RBL SLPL LIGHTL VDDHL VSS "
        "vhr_tile4x4_hv",
        "",
    ]
    for tile in ("xh", "xhl"):
        sets = []
        for high, low in tile_pairs(tile):
            sets += [f"v({high})={{vdd}}", f"v({low})=0.3"]
        lines += [".nodeset " + " ".join(sets[index:index + 8]) for index in range(0, len(sets), 8)]
    saves = ["v(SLPH)", "v(xh.vgnd)", "v(xhl.vgnd)", "i(VDDH)", "i(VDDHL)", "i(VDDL)", "i(VMSLPH)", "i(VMLIGHTH)", "i(VMWBLH)"]
    saves += [f"v({node})" for tile in ("xh", "xhl") for pair in tile_pairs(tile) for node in pair]
    lines += [".save " + " ".join(saves), "", ".control", "op"]
    lines += held_count(tile_pairs("xt") + tile_pairs("xl") + tile_pairs("xh") + tile_pairs("xhl"), "held")
    lines += [
        'echo "bits_held_op = $&held"',
        "* per bit: the tile's supply and what its high pins feed it; the light tiles have no ammeters on their pins,",
        "* which feed them alike",
        "let lv_deep = (-i(VDD) - i(VMSLP) - i(VMLIGHT) - i(VMWBL))/16*1e12",
        "let hv_deep = (-i(VDDH) - i(VMSLPH) - i(VMLIGHTH) - i(VMWBLH))/16*1e12",
        "let lv_light = -i(VDDL)/16*1e12",
        "let hv_light = -i(VDDHL)/16*1e12",
        "let lv_vgnd_deep = v(xt.vgnd)*1000",
        "let hv_vgnd_deep = v(xh.vgnd)*1000",
        "let lv_vgnd_light = v(xl.vgnd)*1000",
        "let hv_vgnd_light = v(xhl.vgnd)*1000",
        "if held = 64",
    ]
    for name in ("lv_deep", "hv_deep", "lv_light", "hv_light"):
        lines.append(f'  echo "i_{name}_bit_pa = $&{name}"')
    for name in ("lv_vgnd_deep", "hv_vgnd_deep", "lv_vgnd_light", "hv_vgnd_light"):
        lines.append(f'  echo "{name}_mv = $&{name}"')
    lines += [
        "end",
        "",
        "* from the operating point: 5 ns asleep, then both deep tiles wake; SLP at half supply to VGND below 50 mV",
        "tran 20p 12n",
        "let half = v(VDD)[0]/2",
        "meas tran t_slp_fall when v(SLP)=$&half fall=1",
        "meas tran t_slph_fall when v(SLPH)=$&half fall=1",
        "meas tran t_lv_low when v(xt.vgnd)=0.05 fall=1",
        "meas tran t_hv_low when v(xh.vgnd)=0.05 fall=1",
        "let lv_wake = (t_lv_low - t_slp_fall)*1e9",
        "let hv_wake = (t_hv_low - t_slph_fall)*1e9",
        'echo "t_lv_wake_ns = $&lv_wake"',
        'echo "t_hv_wake_ns = $&hv_wake"',
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def latch_bank():
    lines = heading("latch_bank: 256 sg13g2_dlhq_1 latches holding a checkerboard with their gates closed, the cells "
                    "that the macro replaces, in their idle state")
    lines += [
        "* the bank's supply is its own; the gate and data drivers sit on the bench's",
        "VDD VDD 0 {vdd}",
        "VDDB VDDB 0 {vdd}",
        "VSS VSS 0 0",
        "VLOW LOW_IN 0 0",
        "VHIGH HIGH_IN 0 {vdd}",
        "",
        "* one gate driver a word, held low; one data driver a bit, holding word 0's pattern",
    ]
    for word in range(WORDS):
        lines.append(f"XBG{word} G{word} LOW_IN VDDB VSS sg13g2_buf_1")
    for bit in range(BITS):
        lines.append(f"XBD{bit} D{bit} {'HIGH_IN' if stored(0, bit) else 'LOW_IN'} VDDB VSS sg13g2_buf_1")
    lines.append("")
    for word in range(WORDS):
        lines += [f"XL{word}_{bit} Q{word}_{bit} D{bit} G{word} VDD VSS sg13g2_dlhq_1" for bit in range(BITS)]
    lines.append("")
    held = []
    hints = []
    for word in range(WORDS):
        for bit in range(BITS):
            cell = f"xl{word}_{bit}"
            high, low = ("{vdd}", "0") if stored(word, bit) else ("0", "{vdd}")
            held.append(f"v({cell}.qint)={high}")
            hints += [f"v({cell}.qint_b)={low}", f"v(q{word}_{bit})={high}", f"v({cell}.gate_b)={{vdd}}",
                      f"v({cell}.gate_bb)=0", f"v({cell}.db)={'0' if stored(0, bit) else '{vdd}'}"]
    lines += [
        "* the stored state: each latch's storage node held in the transient's operating point (.ic without uic)",
        "* one node a latch: in each Newton iteration of that operating point ngspice clears the row of every .ic node,",
        "* looking up every circuit node; with two nodes a latch an iteration cost as much as 16 transient ones",
    ]
    lines += [".ic " + " ".join(held[index:index + 8]) for index in range(0, len(held), 8)]
    lines += [
        "* every other driven node of the latch at the level its state and its inputs give, so that Newton converges",
        "* from its first guess in about 20 iterations: from 0 V it fell back on gmin stepping, which at -40 C took over",
        "* 15 minutes; the floating nodes between two off devices are left to the operating point",
    ]
    lines += [".nodeset " + " ".join(hints[index:index + 8]) for index in range(0, len(hints), 8)]
    lines += [
        "",
        "* gear: a latch's supply current rings under the trapezoidal rule; klu for the factoring",
        ".option method=gear klu",
        ".save i(VDD) v(VDD) " + " ".join(f"v(q{word}_{bit})" for word in range(WORDS) for bit in range(BITS)),
        "",
        "* released from the operating point, the nodes held there settle within a nanosecond; the bank's current is",
        "* read at 1 ns and 10 ns and must agree within 1 %",
        ".control",
        "tran 0.1n 10n",
        "let last = length(time) - 1",
        "let held = 0",
    ]
    for word in range(WORDS):
        for bit in range(BITS):
            q = f"v(q{word}_{bit})[last]"
            test = f"{q} > v(VDD)[last]/2" if stored(word, bit) else f"{q} < v(VDD)[last]/2"
            lines += [f"if {test}", "  let held = held + 1", "end"]
    lines += [
        'echo "bits_held = $&held"',
        "meas tran i_early find i(VDD) at=1n",
        "let bank = -i(VDD)[last]*1e9",
        f"let per_bit = -i(VDD)[last]/{WORDS * BITS}*1e12",
        f"let per_bit_early = -i_early/{WORDS * BITS}*1e12",
        "let settle = abs(per_bit - per_bit_early)/per_bit*100",
        'echo "i_bit_1ns_pa = $&per_bit_early"',
        'echo "settle_pct = $&settle"',
        f"if held = {WORDS * BITS}",
        "  if settle < 1",
        '    echo "i_bank_na = $&bank"',
        '    echo "i_bit_pa = $&per_bit"',
        "  end",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "vhr_tile4x4_hv.sp").write_text(
        tile("vhr_tile4x4_hv", "vhr_gate_hv", "the product tile with the sg13_hv footer's gate block, for the "
             "datasheet's comparison only", "benches/compare/gen_compare.py"))
    (HERE / "footer_hv.sp").write_text(footer_hv())
    (HERE / "latch_bank.sp").write_text(latch_bank())
