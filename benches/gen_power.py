#!/usr/bin/env python3
"""Types out benches/power.sp and benches/power.json: alternating checkerboard writes and reads at 100 MHz."""

import json
from pathlib import Path

from stimulus import MACRO_OPTIONS, Stimulus, cell_states, checkerboard, heading, macro_lines, periphery_powered, save_lines, supplies

PERIOD_NS = 10.0
PAIRS = 8
HERE = Path(__file__).resolve().parent



def deck():
    stim = Stimulus(PERIOD_NS)
    stim.reset(release_ns=2.0)
    stim.edge()
    start = stim.now
    reads = []
    for pair in range(PAIRS):
        word = pair % 16
        stim.access(word, write=True, data=checkerboard(word, inverse=True))
        edge = stim.access(word, read=True)
        reads.append({"edge_ns": edge, "row": word, "word": checkerboard(word, inverse=True)})
    stop = stim.now
    stim.edge()
    plan = {"period_ns": PERIOD_NS, "start_ns": start, "stop_ns": stop, "cycles": 2 * PAIRS, "reads": reads}
    lines = [
        *heading("* power: alternating checkerboard writes and reads at 100 MHz, macro supply only", "gen_power.py"),
        *supplies(),
        *macro_lines(),
        "",
        *stim.sources(),
        "",
        "* every cell starts on the checkerboard that the writes invert",
        *cell_states("xdut.xcore", checkerboard),
        *periphery_powered("xdut.xcore"),
        "",
        "* the whole-macro benches' settings: at ngspice's default tolerances this bench stopped at ss_cold at 21 ns on a",
        "* timestep too small at the controller's LIGHT_N output, as the function bench had",
        *MACRO_OPTIONS,
        *save_lines(["vdd", "clk", "xdut.xcore.vddp"] + [f"q{bit}" for bit in range(16)]),
        ".save i(vdd)",
        "* no operating point: with every latch of the macro in it, it fell back on gmin stepping for over ten minutes,",
        "* so the run starts from the cells' initial states under reset, every other node at 0 V",
        ".control",
        f"tran 0.1n {stim.now + 1:.1f}n 0 0.2n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata power.txt v(vdd) i(vdd) v(clk) v(xdut.xcore.vddp) " + " ".join(f"v(q{bit})" for bit in range(16)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", plan


if __name__ == "__main__":
    text, plan = deck()
    (HERE / "power.sp").write_text(text)
    (HERE / "power.json").write_text(json.dumps(plan, indent=1) + "\n")
