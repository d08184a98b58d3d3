#!/usr/bin/env python3
"""Types out benches/func.sp and its schedule benches/func.json: the specification's write, sleep, wake and read
sequence at its awkward edges."""

import json
from pathlib import Path

from stimulus import ACCESS_NODES, RESET_SYNC_EDGES, Stimulus, access_deck, checkerboard

PERIOD_NS = 10.0
HOLD_NS = 1000.0
HERE = Path(__file__).resolve().parent



def schedule():
    stim = Stimulus(PERIOD_NS)
    stim.reset(release_ns=2.0)
    plan = {"period_ns": PERIOD_NS, "reads": [], "writes": [], "holds": []}

    for phase, (deep, inverse) in enumerate(((1, False), (0, True))):
        for word in range(16):
            last = word == 15
            edge = stim.access(word, write=True, data=checkerboard(word, inverse), sleep=last, deep=deep if last else None)
            plan["writes"].append({"edge_ns": edge, "row": word})
        entry = stim.edge(sleep=True)
        if deep:
            # edge k+2 sets DS, which turns the header off: the periphery powers down for the rest of the hold
            entry = stim.edge(sleep=True)
        stim.stop_clock(HOLD_NS - PERIOD_NS)
        release = stim.edge(sleep=False)
        plan["holds"].append({"mode": "deep" if deep else "light", "start_ns": entry, "end_ns": release})
        if deep:
            # SLEEP = 0 clears DS and turns the header on; ISO falls once VDDP is up, before the edge that follows the
            # release, and the controller leaves reset two rises later: RDY rises at the fall after that
            for _ in range(RESET_SYNC_EDGES):
                stim.edge()
        for word in range(16):
            edge = stim.access(word, read=True)
            plan["reads"].append({"edge_ns": edge, "row": word, "word": checkerboard(word, inverse)})
    stim.edge()
    plan["stop_ns"] = stim.now + 1.0
    return stim, plan


def deck(stim, plan):
    nodes = (ACCESS_NODES + [f"xdut.xcore.xarray.xt{row}_{column}.vgnd" for row in range(4) for column in range(4)]
             + ["xdut.xcore.slp", "xdut.xcore.wstb", "xdut.xcore.vddp", "xdut.xcore.iso"])
    return access_deck("* func: checkerboard, 1 us deep sleep, read; inverse, 1 us light sleep, read", "gen_func.py",
                       stim, "* every cell starts at the inverse of the first pattern, so that each write flips it",
                       lambda word: checkerboard(word, inverse=True), nodes, "func.txt", "1n", plan["stop_ns"], "2n")


if __name__ == "__main__":
    stim, plan = schedule()
    (HERE / "func.sp").write_text(deck(stim, plan))
    (HERE / "func.json").write_text(json.dumps(plan, indent=1) + "\n")
