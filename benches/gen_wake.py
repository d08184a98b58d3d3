#!/usr/bin/env python3
"""Types out the wake bench, which benches/wake_run.py runs: benches/wake_deep.sp, the operating point of the macro
settled in deep sleep with its periphery powered down; benches/wake_probe.sp, a release from that state, for the time
from release to ISO falling; benches/wake_entry.sp, the light-sleep macro's sleep entry, which gives its periphery's
asleep state; benches/wake.sp, both macros released, the deep one at the phase where ISO falls just after a rise; and
the schedule benches/wake.json. wake_run.py types wake.sp and wake.json again at the corner's own ISO time."""

import json
import re
from pathlib import Path

from stimulus import (WAKE_OPTIONS, RESET_SYNC_EDGES, Stimulus, cell_states, checkerboard, heading, macro_lines,
                      periphery_powered, save_lines, supplies)

PERIOD_NS = 10.0
QUIET_NS = 10.0
MODES = {"deep": 1, "light": 0}
ISO_AFTER_RISE_NS = 0.1
# the time from release to ISO falling that the committed wake.sp assumes; wake_run.py measures the corner's own
ISO_NOMINAL_NS = 3.0
PROBE_RELEASE_NS = 1.0
DEEP_LOW_V = 0.3
PROBE_STOP_NS = 16.0
ROWS = range(16)
HERE = Path(__file__).resolve().parent


def entry():
    """Light sleep: reset, a read that leaves word 1 on Q, then sleep entry as in operation and the clock stopped low."""
    stim = Stimulus(PERIOD_NS)
    stim.reset(release_ns=2.0)
    stim.set(0.0, DEEP=0)
    stim.access(1, read=True)
    stim.edge(sleep=True)
    stim.edge(sleep=True)
    stim.stop_clock(QUIET_NS)
    return stim


def asleep(deep, period_ns=PERIOD_NS):
    """The pins of a macro asleep with the clock stopped low."""
    stim = Stimulus(period_ns)
    stim.set(0.0, RST_N=1, SLEEP=1, DEEP=deep)
    return stim


def schedule(deep, iso_ns=ISO_NOMINAL_NS, period_ns=PERIOD_NS):
    """Asleep from the start with the clock stopped low, then released. Light sleep is released just after a rise, so
    that SLEEP is seen a whole period later. Deep sleep is released so that ISO falls just after the first rise, the
    phase that costs a deep wake most: the controller then leaves reset two rises later. RE stays high from the
    release on. Q holds word 1, the complement of word 0, in light sleep, and is low in deep sleep."""
    stim = asleep(deep, period_ns)
    stim.edge(sleep=True)
    if deep:
        release = max(stim.now + ISO_AFTER_RISE_NS - iso_ns, 0.5)
    else:
        release = stim.now + 0.1
    stim.set(release, SLEEP=0, RE=1)
    first = []
    for _ in range(RESET_SYNC_EDGES + 2):
        first.append(stim.now + period_ns)
        stim._rise()
    reads = []
    for word in range(16):
        edge = stim.access(word, read=True)
        reads.append({"edge_ns": edge, "row": word, "word": checkerboard(word)})
    stim.edge()
    plan = {"release_ns": release, "first_edges_ns": first, "first_word": checkerboard(0), "reads": reads}
    return stim, plan


def deep_deck(temp_c=27.0):
    """The settled deep sleep at DC. A direct operating point fails at the cold corners, where the off devices' fA
    leave most of the powered-down periphery nearly floating, so the state is found at 27 C and carried to the
    corner's temperature by a DC sweep of temperature, each point starting from the last."""
    steps = 8
    start = 27.0 if temp_c != 27.0 else 26.0
    step = (temp_c - start) / steps
    lines = [*heading("* wake_deep: the macro settled in deep sleep, its periphery powered down, at DC", "gen_wake.py"),
             *supplies(), *asleep(1).sources("_deep"), *macro_lines("Xdeep", "_deep")]
    lines += ["* each cell's low node near where the deep clamp holds VGND"]
    lines += [re.sub(r"=0(?=\s|$)", f"={DEEP_LOW_V}", line.replace(".ic", ".nodeset", 1))
              for line in cell_states("xdeep.xcore", checkerboard)]
    lines += [
        "* DS set and VDDP down; every node of the periphery then settles at VDDP's own low level",
        ".nodeset v(xdeep.xcore.ds)={vdd} v(xdeep.xcore.xaon.dsb)=0 v(xdeep.xcore.hdrg)={vdd} v(xdeep.xcore.xaon.isob)=0",
        ".nodeset v(xdeep.xcore.iso)={vdd} v(xdeep.xcore.xaon.vokn)={vdd} v(xdeep.xcore.slp)={vdd} v(xdeep.xcore.park)={vdd}",
        ".nodeset v(xdeep.xcore.light_n)={vdd} v(xdeep.xcore.vddp)=0",
        ".nodeset " + " ".join(f"v(xdeep.xcore.xarray.xt{row}_{column}.vgnd)={DEEP_LOW_V}" for row in range(4) for column in range(4)),
        ".option klu",
        ".control",
        "save all",
        f"dc temp {start:g} {temp_c:g} {step:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wake_deep.txt all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def probe_deck():
    stim = asleep(1)
    stim.set(PROBE_RELEASE_NS, SLEEP=0)
    lines = [*heading("* wake_probe: a release from settled deep sleep, for the time from release to ISO falling",
                      "gen_wake.py"),
             *supplies(), *stim.sources("_deep"), *macro_lines("Xdeep", "_deep"),
             "",
             "* the deep macro's operating point; wake_run.py writes it",
             ".include wake_deep_state.sp",
             *WAKE_OPTIONS,
             ".save v(vdd) v(xdeep.xcore.iso) v(xdeep.xcore.vddp) v(sleep_deep)",
             ".control",
             f"tran 0.1n {PROBE_STOP_NS}n 0 0.2n",
             "let half = v(vdd)[0] / 2",
             "meas tran t_iso when v(xdeep.xcore.iso)=$&half fall=1",
             f"let t_release_iso_probe_ns = 1e9 * t_iso - {PROBE_RELEASE_NS + 0.025:g}",
             'echo "t_release_iso_probe_ns = $&t_release_iso_probe_ns"',
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def entry_deck():
    stim = entry()
    stop = stim.now
    lines = [*heading("* wake_entry: the light-sleep macro enters sleep, for its periphery's asleep state", "gen_wake.py"),
             *supplies(), "", "* light sleep", *stim.sources("_light"), *macro_lines("Xlight", "_light")]
    lines += cell_states("xlight.xcore", checkerboard)
    lines += periphery_powered("xlight.xcore")
    lines += [
        "",
        *WAKE_OPTIONS,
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


def deck(iso_ns=ISO_NOMINAL_NS, period_ns=PERIOD_NS):
    lines = [
        *heading("* wake: release from settled deep and light sleep, first valid read, then every word", "gen_wake.py"),
        *supplies(),
    ]
    plan = {"period_ns": period_ns, "iso_ns": iso_ns, "modes": {}}
    nodes = []
    stop = 0.0
    for mode, deep in MODES.items():
        stim, plan["modes"][mode] = schedule(deep, iso_ns, period_ns)
        stop = max(stop, stim.now + 1.0)
        lines += ["", f"* {mode} sleep", *stim.sources(f"_{mode}"), *macro_lines(f"X{mode}", f"_{mode}")]
        nodes += [f"clk_{mode}", f"rdy_{mode}"] + [f"q{bit}_{mode}" for bit in range(16)]
        nodes += [f"x{mode}.xcore.xarray.xt0_0.vgnd", f"x{mode}.xcore.slp", f"x{mode}.xcore.vddp", f"x{mode}.xcore.iso"]
    plan["stop_ns"] = stop
    deep_mode = plan["modes"]["deep"]
    lines += [
        "",
        "* asleep from the start. The deep macro takes every node from its operating point settled in deep sleep; the",
        "* light macro every node as its sleep entry left it, but the tiles' nodes, which take the settled state of an",
        "* operating point of one sleeping tile; wake_run.py writes them",
        "* the initial operating point holds every node there; with uic instead, the devices' inner gate nodes start at",
        "* 0 V and the glitch upsets the controller's flip-flops",
        ".include wake_state.sp",
        "",
        *WAKE_OPTIONS,
        *save_lines(["vdd"] + nodes),
        *save_lines([f"xdeep.xcore.{kind}{row}" for kind in ("wwl", "rwl") for row in ROWS]),
        ".control",
        f"tran 0.1n {stop:.1f}n 0 1n",
    ]
    for mode in MODES:
        release = plan["modes"][mode]["release_ns"]
        lines += [
            f"meas tran vgnd_{mode}_start find v(x{mode}.xcore.xarray.xt0_0.vgnd) at=0.1n",
            f"meas tran vgnd_{mode}_end find v(x{mode}.xcore.xarray.xt0_0.vgnd) at={release - 0.2:.2f}n",
            f"meas tran vddp_{mode}_end find v(x{mode}.xcore.vddp) at={release - 0.2:.2f}n",
            f"let vgnd_{mode}_mv = 1e3 * vgnd_{mode}_end",
            f"let vgnd_{mode}_drift_mv = 1e3 * (vgnd_{mode}_end - vgnd_{mode}_start)",
            f"let vddp_{mode}_mv = 1e3 * vddp_{mode}_end",
            f'echo "vgnd_{mode}_mv = $&vgnd_{mode}_mv"',
            f'echo "vgnd_{mode}_drift_mv = $&vgnd_{mode}_drift_mv"',
            f'echo "vddp_{mode}_mv = $&vddp_{mode}_mv"',
        ]
    # the deep macro's power-up: release to ISO falling, and the highest wordline until the first read's rise
    release = deep_mode["release_ns"]
    first_read = deep_mode["first_edges_ns"][RESET_SYNC_EDGES]
    lines += [
        "let half = v(vdd)[0] / 2",
        "meas tran t_iso_deep when v(xdeep.xcore.iso)=$&half fall=1",
        f"let t_release_iso_deep_ns = 1e9 * t_iso_deep - {release + 0.025:g}",
        'echo "t_release_iso_deep_ns = $&t_release_iso_deep_ns"',
        "let wl_powerup_max = 0",
    ]
    for kind in ("wwl", "rwl"):
        for row in ROWS:
            lines += [f"meas tran {kind}{row}_peak max v(xdeep.xcore.{kind}{row}) from={release:.2f}n to={first_read - 0.1:.2f}n",
                      f"let wl_powerup_max = (wl_powerup_max + {kind}{row}_peak + abs(wl_powerup_max - {kind}{row}_peak)) / 2"]
    lines += [
        "let wl_powerup_deep_mv = 1e3 * wl_powerup_max",
        'echo "wl_powerup_deep_mv = $&wl_powerup_deep_mv"',
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wake.txt " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", plan


def write(folder, iso_ns=ISO_NOMINAL_NS):
    text, plan = deck(iso_ns)
    (Path(folder) / "wake.sp").write_text(text)
    (Path(folder) / "wake.json").write_text(json.dumps(plan, indent=1) + "\n")


if __name__ == "__main__":
    write(HERE)
    (HERE / "wake_deep.sp").write_text(deep_deck())
    (HERE / "wake_probe.sp").write_text(probe_deck())
    (HERE / "wake_entry.sp").write_text(entry_deck())
