#!/usr/bin/env python3
"""Types out benches/setup.sp and its schedule benches/setup.json: writes and reads of every other word whose
address, enables and data arrive exactly the setup time before CLK rise."""

import json
from pathlib import Path

from stimulus import ACCESS_NODES, Stimulus, access_deck, checkerboard

PERIOD_NS = 10.0
SETUP_NS = 0.5
# consecutive addresses differ in two to four bits, so that a late address selects another written row
WRITES = [0, 14, 2, 12, 4, 10, 6, 8]
READS = [6, 8, 0, 14, 2, 12, 4, 10]
HERE = Path(__file__).resolve().parent


def word(row):
    """A word of its own for each row, unlike the checkerboard that the array starts from."""
    inverse = ~row & 0xF
    return row | row << 4 | inverse << 8 | inverse << 12


def schedule():
    stim = Stimulus(PERIOD_NS)
    stim.reset(release_ns=2.0)
    plan = {"period_ns": PERIOD_NS, "setup_ns": SETUP_NS, "writes": [], "reads": []}
    for row in WRITES:
        edge = stim.access_late(row, SETUP_NS, write=True, data=word(row))
        plan["writes"].append({"edge_ns": edge, "row": row})
    for row in READS:
        edge = stim.access_late(row, SETUP_NS, read=True)
        plan["reads"].append({"edge_ns": edge, "row": row, "word": word(row)})
    stim.edge()
    plan["stop_ns"] = stim.now + 1.0
    return stim, plan


def deck(stim, plan):
    return access_deck("* setup: every other word written and read with its inputs arriving at the setup time",
                       "gen_setup.py", stim, "* every cell starts on the checkerboard", checkerboard, ACCESS_NODES,
                       "setup.txt", "0.1n", plan["stop_ns"], "0.5n")


if __name__ == "__main__":
    stim, plan = schedule()
    (HERE / "setup.sp").write_text(deck(stim, plan))
    (HERE / "setup.json").write_text(json.dumps(plan, indent=1) + "\n")
