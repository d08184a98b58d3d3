#!/usr/bin/env python3
"""Types out benches/leak.sp: the whole macro settled in deep sleep, once with every cell at 0 and once at 1, read at
its terminals; and benches/leak_split.sp, the same run with the per-device split of one tile, on the schematic."""

from pathlib import Path

from stimulus import TILE_DRAWN, Stimulus, cell_states, heading, macro_lines, supplies

PERIOD_NS = 10.0
SETTLE_S = 0.05
PATTERNS = {"zeros": 0, "ones": 1}
HERE = Path(__file__).resolve().parent


def macro(name, pattern, split):
    lines = [f"* cells all at {pattern}, array supply and ground on their own sources"]
    lines += macro_lines(f"X{name}", f"_{name}", "vhr_sram16x16_core", f"vdd 0 vdda_{name} vssa_{name}", shared_inputs=True)
    lines += [f"VDDA_{name} vdda_{name} 0 {{vdd}}", f"VSSA_{name} vssa_{name} 0 0"]
    lines += cell_states(f"x{name}", lambda row: 0xFFFF * pattern, extracted=TILE_DRAWN and not split)
    return lines


def split_lines():
    """Per-device split of the first tile of each macro, per bit, pA. The kit's PSP reports a pmos's terminal
    currents with the opposite sign."""
    lines = ["* per-device split of tile 0_0, per bit"]
    for name, pattern in PATTERNS.items():
        tile = f"x{name}.xarray.xt0_0"
        off_up, off_down = ("xpu1", "xpd2") if pattern == 0 else ("xpu2", "xpd1")
        groups = {
            "pullup_off": [f"-@n.{tile}.xc{r}_{c}.xcore.{off_up}.nsg13_lv_pmos[{t}]" for r in range(4) for c in range(4) for t in ("ise", "ibe")],
            "pulldown_off": [f"@n.{tile}.xc{r}_{c}.xcore.{off_down}.nsg13_lv_nmos[ide]" for r in range(4) for c in range(4)],
            "access": [f"@n.{tile}.xc{r}_{c}.xcore.{ax}.nsg13_lv_nmos[ide]" for r in range(4) for c in range(4) for ax in ("xax1", "xax2")],
            "read_gate": [f"@n.{tile}.xc{r}_{c}.xcore.xrd.nsg13_lv_nmos[ige]" for r in range(4) for c in range(4)],
            "footer": [f"@n.{tile}.xg.xft.nsg13_lv_nmos[ide]"],
            "footer_driver": [f"-@n.{tile}.xg.xdp.nsg13_lv_pmos[{t}]" for t in ("ise", "ibe")],
            "clamps": [f"@n.{tile}.xg.{clamp}.nsg13_lv_pmos[ide]" for clamp in ("xcd", "xcl")],
        }
        for group, terms in groups.items():
            figure = f"i_{group}_{name}_pa"
            lines.append(f"let {figure} = 1e12 * (" + " + ".join(terms).replace("+ -", "- ") + ") / 16")
            lines.append(f'echo "{figure} = $&{figure}"')
    return lines


def deck(split=False):
    stim = Stimulus(PERIOD_NS)
    stim.reset(release_ns=2.0)
    stim.edge(sleep=True, deep=True)
    stim.edge(sleep=True)
    stim.edge(sleep=True)
    lines = [
        *heading("* leak: deep-sleep current of the array and of the periphery, settled"
                  + (", per-device split of tile 0_0" if split else ""), "gen_leak.py"),
        *supplies(),
        *stim.sources(),
        "",
    ]
    for name, pattern in PATTERNS.items():
        lines += macro(name, pattern, split) + [""]
    nodes = [f"x{name}.xarray.xt{tile}_{tile}.vgnd" for name in PATTERNS for tile in range(4)]
    lines += [
        ".option method=gear klu",
        ".save " + " ".join(f"v({node})" for node in nodes) + " i(vdd) " + " ".join(
            f"i(vdda_{name}) i(vssa_{name})" for name in PATTERNS),
        "* no operating point: with every latch of the macro in it, it fell back on gmin stepping for over ten minutes,",
        "* so the run starts from the cells' initial states under reset, every other node at 0 V",
        ".control",
        "* the clock stops after sleep entry; VGND then settles over milliseconds at the cold corners",
        f"tran 1n {SETTLE_S * 1e3:g}m 0 {SETTLE_S * 1e3 / 20:g}m uic",
        f"let late = {SETTLE_S * 0.5:g}",
        "let total = 0",
        "let array = 0",
        "let worst = 0",
    ]
    for name in PATTERNS:
        lines += [
            f"meas tran vgnd_{name} find v(x{name}.xarray.xt0_0.vgnd) at={SETTLE_S:g}",
            f"meas tran vgnd_{name}_half find v(x{name}.xarray.xt0_0.vgnd) at=$&late",
            f"meas tran supply_{name} find i(vdda_{name}) at={SETTLE_S:g}",
            f"meas tran ground_{name} find i(vssa_{name}) at={SETTLE_S:g}",
            "* the larger of the two counts what enters or leaves through the bitlines",
            f"let in_{name} = -supply_{name}",
            f"let out_{name} = ground_{name}",
            f"let cells_{name} = (in_{name} + out_{name} + abs(in_{name} - out_{name})) / 2",
            f"let worst = (cells_{name} + worst + abs(cells_{name} - worst)) / 2",
            f"let array = array + cells_{name}",
            f"let total = total + in_{name}",
            f"let drift_{name} = 1e3 * (vgnd_{name} - vgnd_{name}_half)",
            f"let i_bit_{name}_pa = 1e12 * cells_{name} / 256",
            f"let vgnd_{name}_mv = 1e3 * vgnd_{name}",
            f'echo "i_bit_{name}_pa = $&i_bit_{name}_pa"',
            f'echo "vgnd_{name}_mv = $&vgnd_{name}_mv"',
            f'echo "vgnd_{name}_drift_mv = $&drift_{name}"',
        ]
    if split:
        lines += split_lines()
    lines += [
        f"meas tran periphery find i(vdd) at={SETTLE_S:g}",
        "let i_bit_pa = 1e12 * worst / 256",
        f"let i_periph_pa = 1e12 * (-periphery + total - array) / {len(PATTERNS)}",
        'echo "i_bit_pa = $&i_bit_pa"',
        'echo "i_periph_pa = $&i_periph_pa"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "leak.sp").write_text(deck())
    (HERE / "leak_split.sp").write_text(deck(split=True))
