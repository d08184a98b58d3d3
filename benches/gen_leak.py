#!/usr/bin/env python3
"""Types out benches/leak.sp: the whole macro settled in deep sleep, once with every cell at 0 and once at 1, and once
settled in light sleep, read at its terminals; and benches/leak_split.sp, the same run with the per-device split of one
tile and of the always-on block, on the schematic."""

from pathlib import Path

from stimulus import MACRO_OPTIONS, TILE_DRAWN, Stimulus, cell_states, heading, macro_lines, periphery_powered, supplies

PERIOD_NS = 10.0
SETTLE_S = 0.05
# name: (cells, DEEP)
MACROS = {"zeros": (0, 1), "ones": (1, 1), "light": (0, 0)}
DEEP = [name for name, (_, deep) in MACROS.items() if deep]
HERE = Path(__file__).resolve().parent


def stimulus(deep):
    """Reset, then sleep entry: edges k and k+1, and k+2, which powers the periphery down in deep sleep; the clock
    then stops low."""
    stim = Stimulus(PERIOD_NS)
    stim.reset(release_ns=2.0)
    stim.set(0.0, DEEP=deep)
    stim.edge(sleep=True)
    stim.edge(sleep=True)
    stim.edge(sleep=True)
    return stim


def macro(name, pattern, split):
    lines = [f"* cells all at {pattern}; the macro's supply, the array's supply and ground and the header's supply on",
             "* their own sources"]
    suffix = "_light" if name == "light" else ""
    lines += macro_lines(f"X{name}", f"_{name}", "vhr_sram16x16_core",
                         f"vdd_{name} 0 vdda_{name} vssa_{name} vddh_{name}", shared_inputs=True)
    if suffix:
        # the light macro has pins of its own: rename its inputs
        first = lines[2].split()
        nets = first[1:-6]
        renamed = [net + suffix if not net.startswith(("q", "rdy")) else net for net in nets]
        lines[2] = " ".join([first[0], *renamed, *first[-6:]])
    lines += [f"VDD_{name} vdd_{name} 0 {{vdd}}", f"VDDA_{name} vdda_{name} 0 {{vdd}}", f"VSSA_{name} vssa_{name} 0 0",
              f"VDDH_{name} vddh_{name} 0 {{vdd}}"]
    lines += cell_states(f"x{name}", lambda row: 0xFFFF * pattern, extracted=TILE_DRAWN and not split)
    lines += periphery_powered(f"x{name}")
    return lines


def split_lines():
    """Per-device split of the first tile of each deep macro, per bit, pA. The kit's PSP reports a pmos's terminal
    currents with the opposite sign."""
    lines = ["* per-device split of tile 0_0, per bit"]
    for name in DEEP:
        pattern = MACROS[name][0]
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


def aon_split_lines(name="zeros"):
    """Per-device drain current of the always-on block and of the header, pA, in deep sleep; the block's own draw from
    VDD is the sum over the devices with a terminal on VDD."""
    lines = [f"* per-device split of the always-on block and the header of macro {name}, pA"]
    supply = []
    for cell, instance in (("vhr_aon", "xaon"), ("vhr_psw", "xpsw")):
        for line in (HERE.parent / "cells" / f"{cell}.sp").read_text().splitlines():
            fields = line.split()
            if not fields or not fields[0].startswith("X") or "sg13_" not in line:
                continue
            device, drain, _, source = fields[0].lower(), fields[1], fields[2], fields[3]
            model = fields[5]
            figure = f"i_{instance[1:]}_{device[1:]}_pa"
            lines.append(f"let {figure} = 1e12 * abs(@n.x{name}.{instance}.{device}.n{model}[ide])")
            lines.append(f'echo "{figure} = $&{figure}"')
            if cell == "vhr_aon" and "VDD" in (drain, source):
                supply.append(figure)
    lines.append("let i_aon_pa = " + " + ".join(supply))
    lines.append('echo "i_aon_pa = $&i_aon_pa"')
    return lines


def deck(split=False):
    lines = [
        *heading("* leak: deep-sleep current of the whole macro, its array and its header, and light sleep's, settled"
                 + (", per-device split of tile 0_0" if split else ""), "gen_leak.py"),
        "VBENCH vbench 0 {vdd}",
        *stimulus(1).sources(),
        *stimulus(0).sources("_light"),
        "",
    ]
    for name, (pattern, _) in MACROS.items():
        lines += macro(name, pattern, split) + [""]
    nodes = ([f"x{name}.xarray.xt{tile}_{tile}.vgnd" for name in MACROS for tile in range(4)]
             + [f"x{name}.vddp" for name in MACROS])
    lines += [
        *MACRO_OPTIONS,
        ".save " + " ".join(f"v({node})" for node in nodes),
        ".save " + " ".join(f"i(vdd_{name}) i(vdda_{name}) i(vssa_{name}) i(vddh_{name})" for name in MACROS),
        "* no operating point: with every latch of the macro in it, it fell back on gmin stepping for over ten minutes,",
        "* so the run starts from the cells' initial states under reset, every other node at 0 V",
        ".control",
        "* the clock stops after sleep entry; VGND and VDDP then settle over milliseconds at the cold corners",
        f"tran 1n {SETTLE_S * 1e3:g}m 0 {SETTLE_S * 1e3 / 20:g}m uic",
        f"let late = {SETTLE_S * 0.5:g}",
        "let worst = 0",
        "let whole = 0",
        "let periphery = 0",
    ]
    for name in MACROS:
        lines += [
            f"meas tran vgnd_{name} find v(x{name}.xarray.xt0_0.vgnd) at={SETTLE_S:g}",
            f"meas tran vgnd_{name}_half find v(x{name}.xarray.xt0_0.vgnd) at=$&late",
            f"meas tran vddp_{name} find v(x{name}.vddp) at={SETTLE_S:g}",
            f"meas tran vddp_{name}_half find v(x{name}.vddp) at=$&late",
            f"meas tran macro_{name} find i(vdd_{name}) at={SETTLE_S:g}",
            f"meas tran supply_{name} find i(vdda_{name}) at={SETTLE_S:g}",
            f"meas tran ground_{name} find i(vssa_{name}) at={SETTLE_S:g}",
            f"meas tran header_{name} find i(vddh_{name}) at={SETTLE_S:g}",
            "* the larger of the array's supply and ground currents counts what enters or leaves through the bitlines",
            f"let in_{name} = -supply_{name}",
            f"let out_{name} = ground_{name}",
            f"let cells_{name} = (in_{name} + out_{name} + abs(in_{name} - out_{name})) / 2",
            f"let all_{name} = -macro_{name} - supply_{name} - header_{name}",
            f"let i_bit_{name}_pa = 1e12 * cells_{name} / 256",
            f"let i_macro_{name}_na = 1e9 * all_{name}",
            f"let i_header_{name}_na = -1e9 * header_{name}",
            f"let vgnd_{name}_mv = 1e3 * vgnd_{name}",
            f"let vddp_{name}_mv = 1e3 * vddp_{name}",
            f"let vgnd_{name}_drift_mv = 1e3 * (vgnd_{name} - vgnd_{name}_half)",
            f"let vddp_{name}_drift_mv = 1e3 * (vddp_{name} - vddp_{name}_half)",
        ]
        lines += [f'echo "{key} = $&{key}"' for key in (
            f"i_bit_{name}_pa", f"i_macro_{name}_na", f"i_header_{name}_na", f"vgnd_{name}_mv", f"vddp_{name}_mv",
            f"vgnd_{name}_drift_mv", f"vddp_{name}_drift_mv")]
        if name in DEEP:
            lines += [
                f"let worst = (cells_{name} + worst + abs(cells_{name} - worst)) / 2",
                f"let whole = (all_{name} + whole + abs(all_{name} - whole)) / 2",
                f"let periphery = periphery + (all_{name} - cells_{name}) / {len(DEEP)}",
            ]
    if split:
        lines += split_lines() + aon_split_lines()
    lines += [
        "* deep sleep: the array per bit and the whole macro, the worse of the two patterns; the rest is the periphery's",
        "let i_bit_pa = 1e12 * worst / 256",
        "let i_macro_deep_na = 1e9 * whole",
        "let i_periph_pa = 1e12 * periphery",
        'echo "i_bit_pa = $&i_bit_pa"',
        'echo "i_macro_deep_na = $&i_macro_deep_na"',
        'echo "i_periph_pa = $&i_periph_pa"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "leak.sp").write_text(deck())
    (HERE / "leak_split.sp").write_text(deck(split=True))
