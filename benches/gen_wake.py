#!/usr/bin/env python3
"""Types out benches/wake.sp and its schedule benches/wake.json: release from a settled deep and a settled light
sleep, the first read as early as RDY allows, then every word read back."""

import json
from pathlib import Path

from stimulus import Stimulus, cell_states, checkerboard, heading, macro_lines, save_lines, supplies

PERIOD_NS = 10.0
SETTLE_NS = 20e6
MODES = {"deep": 1, "light": 0}
HERE = Path(__file__).resolve().parent



def schedule(deep):
    """The same pins for either mode but DEEP: Q is left holding word 1, the complement of word 0."""
    stim = Stimulus(PERIOD_NS)
    stim.reset(release_ns=2.0)
    stim.set(0.0, DEEP=deep)
    stim.edge()
    stim.access(1, read=True)
    stim.edge(sleep=True)
    stim.edge(sleep=True)
    stim.stop_clock(SETTLE_NS)
    for _ in range(3):
        stim.edge(sleep=True)

    # released just after a rise, so that SLEEP is seen a whole period later; RE stays high from then on
    release = stim.now + 0.1
    stim.set(release, SLEEP=0, RE=1)
    first = []
    for _ in range(4):
        first.append(stim.now + PERIOD_NS)
        stim._rise()
    reads = []
    for word in range(16):
        edge = stim.access(word, read=True)
        reads.append({"edge_ns": edge, "row": word, "word": checkerboard(word)})
    stim.edge()
    plan = {"release_ns": release, "first_edges_ns": first, "first_word": checkerboard(0), "reads": reads}
    return stim, plan


def deck():
    lines = [
        *heading("* wake: release from settled deep and light sleep, first valid read, then every word", "gen_wake.py"),
        *supplies(),
    ]
    plan = {"period_ns": PERIOD_NS, "modes": {}}
    nodes = []
    for mode, deep in MODES.items():
        stim, plan["modes"][mode] = schedule(deep)
        plan["stop_ns"] = stim.now + 1.0
        lines += ["", f"* {mode} sleep", *stim.sources(f"_{mode}"), *macro_lines(f"X{mode}", f"_{mode}")]
        lines += cell_states(f"x{mode}.xcore", checkerboard)
        nodes += [f"clk_{mode}", f"rdy_{mode}"] + [f"q{bit}_{mode}" for bit in range(16)]
        nodes += [f"x{mode}.xcore.xarray.xt0_0.vgnd", f"x{mode}.xcore.slp"]
    settle_end = plan["modes"]["deep"]["release_ns"] - 3 * PERIOD_NS
    lines += [
        "",
        ".option method=gear reltol=1e-4",
        *save_lines(nodes),
        "* no operating point: with every latch of the macro in it, it fell back on gmin stepping for over ten minutes,",
        "* so the run starts from the cells' initial states under reset, every other node at 0 V",
        ".control",
        "* the clock stops for 20 ms so that VGND settles; the release then runs with the steps its edges force",
        f"tran 1n {plan['stop_ns']:.1f}n 0 {SETTLE_NS / 1000:g}n uic",
    ]
    for mode in MODES:
        lines += [
            f"meas tran vgnd_{mode}_end find v(x{mode}.xcore.xarray.xt0_0.vgnd) at={settle_end:.1f}n",
            f"meas tran vgnd_{mode}_half find v(x{mode}.xcore.xarray.xt0_0.vgnd) at={settle_end / 2:.1f}n",
            f"let vgnd_{mode}_mv = 1e3 * vgnd_{mode}_end",
            f"let vgnd_{mode}_drift_mv = 1e3 * (vgnd_{mode}_end - vgnd_{mode}_half)",
            f'echo "vgnd_{mode}_mv = $&vgnd_{mode}_mv"',
            f'echo "vgnd_{mode}_drift_mv = $&vgnd_{mode}_drift_mv"',
        ]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wake.txt " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", plan


if __name__ == "__main__":
    text, plan = deck()
    (HERE / "wake.sp").write_text(text)
    (HERE / "wake.json").write_text(json.dumps(plan, indent=1) + "\n")
