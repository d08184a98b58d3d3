#!/usr/bin/env python3
"""Types out the wake bench, which benches/wake_run.py runs: benches/wake.sp, both macros released from their
settled deep and light sleep; benches/wake_ctrl.sp, the controllers' sleep entry that gives their asleep state; and
the schedule benches/wake.json."""

import json
from pathlib import Path

from stimulus import Stimulus, checkerboard, heading, macro_lines, save_lines, supplies

PERIOD_NS = 10.0
QUIET_NS = 20.0
MODES = {"deep": 1, "light": 0}
# the controller's output buffers as the macro has them
OUTPUT_BUFFERS = {"rdy": ("XBRDY", "sg13g2_buf_1"), "slp": ("XBSLP", "sg13g2_buf_4"),
                  "light_n": ("XBLIGHT", "sg13g2_buf_4"), "park": ("XBPARK", "sg13g2_buf_4")}
HERE = Path(__file__).resolve().parent


def schedule(deep):
    """The same pins for either mode but DEEP. The macro starts asleep with the clock stopped low, and Q holds
    word 1, the complement of word 0."""
    stim = Stimulus(PERIOD_NS)
    stim.set(0.0, RST_N=1, SLEEP=1, DEEP=deep)
    stim.stop_clock(QUIET_NS - PERIOD_NS)
    for _ in range(2):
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


def entry(deep):
    """Reset, then sleep entry as in operation, then the clock stopped: the controller's asleep state."""
    stim = Stimulus(PERIOD_NS)
    stim.reset(release_ns=2.0)
    stim.set(0.0, DEEP=deep)
    stim.edge()
    stim.edge()
    for _ in range(3):
        stim.edge(sleep=True)
    stim.stop_clock(QUIET_NS)
    return stim


def held_word(instance, word):
    """.ic lines that leave each read column's output latch holding a word, its sense output high on a parked
    bitline."""
    states = []
    for bit in range(16):
        high = (word >> bit) & 1
        column = f"{instance}.xrs{bit}"
        states += [f"v({column}.ln)={'{vdd}' if high else 0}", f"v({column}.lb)={0 if high else '{vdd}'}",
                   f"v({column}.so)={{vdd}}"]
    return [".ic " + " ".join(states[start:start + 6]) for start in range(0, len(states), 6)]


def ctrl_deck():
    lines = ["* wake_ctrl: sleep entry of the controllers alone, for their asleep state",
             "* typed out by benches/gen_wake.py, edit the generator and not this file", "", *supplies()]
    for mode, deep in MODES.items():
        stim = entry(deep)
        stop = stim.now
        lines += ["", f"* {mode} sleep", *stim.sources(f"_{mode}"),
                  f"XCTRL_{mode} clk_{mode} rst_n_{mode} sleep_{mode} deep_{mode} rdy_i_{mode} slp_i_{mode} "
                  f"light_n_i_{mode} park_i_{mode} vdd 0 vhr_ctrl"]
        for output, (buffer, cell) in OUTPUT_BUFFERS.items():
            lines.append(f"{buffer}_{mode} {output}_{mode} {output}_i_{mode} vdd 0 {cell}")
    lines += [
        "",
        ".option method=gear reltol=1e-4 klu",
        ".control",
        "* only the last nanosecond is kept: the state at its end is what the wake bench needs",
        f"tran 0.1n {stop:.1f}n {stop - 1:.1f}n 0.5n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wake_ctrl.txt all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck():
    lines = [
        *heading("* wake: release from settled deep and light sleep, first valid read, then every word", "gen_wake.py"),
        *supplies(),
    ]
    plan = {"period_ns": PERIOD_NS, "quiet_ns": QUIET_NS, "modes": {}}
    nodes = []
    for mode, deep in MODES.items():
        stim, plan["modes"][mode] = schedule(deep)
        plan["stop_ns"] = stim.now + 1.0
        lines += ["", f"* {mode} sleep", *stim.sources(f"_{mode}"), *macro_lines(f"X{mode}", f"_{mode}")]
        lines += held_word(f"x{mode}.xcore", checkerboard(1))
        nodes += [f"clk_{mode}", f"rdy_{mode}"] + [f"q{bit}_{mode}" for bit in range(16)]
        nodes += [f"x{mode}.xcore.xarray.xt0_0.vgnd", f"x{mode}.xcore.slp"]
    release = plan["modes"]["deep"]["release_ns"]
    lines += [
        "",
        "* asleep from the start: the tiles' settled state, from an operating point of one sleeping tile, and the",
        "* controllers' asleep state, from their own sleep entry, both written by wake_run.py",
        ".include wake_state.sp",
        "",
        ".option method=gear reltol=1e-4 klu",
        *save_lines(nodes),
        ".control",
        f"tran 0.1n {plan['stop_ns']:.1f}n 0 1n uic",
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
    (HERE / "wake_ctrl.sp").write_text(ctrl_deck())
    (HERE / "wake.json").write_text(json.dumps(plan, indent=1) + "\n")
