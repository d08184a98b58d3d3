#!/usr/bin/env python3
"""Types out the wake bench, which benches/wake_run.py runs: benches/wake_entry.sp, both macros' sleep entry, which
gives the periphery's asleep state; benches/wake.sp, both macros released from their settled deep and light sleep;
and the schedule benches/wake.json."""

import json
from pathlib import Path

from stimulus import MACRO_OPTIONS, Stimulus, cell_states, checkerboard, heading, macro_lines, save_lines, supplies

PERIOD_NS = 10.0
QUIET_NS = 10.0
MODES = {"deep": 1, "light": 0}
HERE = Path(__file__).resolve().parent


def entry(deep):
    """Reset, a read that leaves word 1 on Q, then sleep entry as in operation and the clock stopped low."""
    stim = Stimulus(PERIOD_NS)
    stim.reset(release_ns=2.0)
    stim.set(0.0, DEEP=deep)
    stim.access(1, read=True)
    stim.edge(sleep=True)
    stim.edge(sleep=True)
    stim.stop_clock(QUIET_NS)
    return stim


def schedule(deep):
    """The same pins for either mode but DEEP: asleep from the start with the clock stopped low, as the entry left
    it, and Q holding word 1, the complement of word 0."""
    stim = Stimulus(PERIOD_NS)
    stim.set(0.0, RST_N=1, SLEEP=1, DEEP=deep)
    stim.stop_clock(QUIET_NS - PERIOD_NS)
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


def entry_deck():
    lines = [*heading("* wake_entry: both macros enter sleep, for the periphery's asleep state", "gen_wake.py"),
             *supplies()]
    for mode, deep in MODES.items():
        stim = entry(deep)
        stop = stim.now
        lines += ["", f"* {mode} sleep", *stim.sources(f"_{mode}"), *macro_lines(f"X{mode}", f"_{mode}")]
        lines += cell_states(f"x{mode}.xcore", checkerboard)
    lines += [
        "",
        *MACRO_OPTIONS,
        "* no operating point: with every latch of the macro in it, it fell back on gmin stepping for over ten minutes,",
        "* so the run starts from the cells' initial states under reset, every other node at 0 V",
        ".control",
        "* every node is kept, for the last nanosecond only: the state at its end is where the wake bench starts",
        f"tran 0.1n {stop:.1f}n {stop - 1:.1f}n 0.5n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wake_entry.txt all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
        nodes += [f"clk_{mode}", f"rdy_{mode}"] + [f"q{bit}_{mode}" for bit in range(16)]
        nodes += [f"x{mode}.xcore.xarray.xt0_0.vgnd", f"x{mode}.xcore.slp"]
    release = plan["modes"]["deep"]["release_ns"]
    lines += [
        "",
        "* asleep from the start: every node as the sleep entry left it, but the tiles' nodes, which take the settled",
        "* state of an operating point of one sleeping tile; wake_run.py writes them",
        "* the initial operating point holds every node there; with uic instead, the devices' inner gate nodes start at",
        "* 0 V and the glitch upsets the controller's flip-flops",
        ".include wake_state.sp",
        "",
        *MACRO_OPTIONS,
        *save_lines(nodes),
        ".control",
        f"tran 0.1n {plan['stop_ns']:.1f}n 0 1n",
    ]
    for mode in MODES:
        lines += [
            f"meas tran vgnd_{mode}_start find v(x{mode}.xcore.xarray.xt0_0.vgnd) at=0.1n",
            f"meas tran vgnd_{mode}_end find v(x{mode}.xcore.xarray.xt0_0.vgnd) at={release - 0.2:.1f}n",
            f"let vgnd_{mode}_mv = 1e3 * vgnd_{mode}_end",
            f"let vgnd_{mode}_drift_mv = 1e3 * (vgnd_{mode}_end - vgnd_{mode}_start)",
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
    (HERE / "wake_entry.sp").write_text(entry_deck())
    (HERE / "wake.json").write_text(json.dumps(plan, indent=1) + "\n")
