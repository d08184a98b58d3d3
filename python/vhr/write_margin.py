"""Static write margin from the write bench's sweep: the highest low-bitline level at which the cell holds the
written value. The sweep must fall from the supply with the cell holding the opposite value, because a rising sweep
starts on the written branch and stays there."""

import sys
from pathlib import Path

import numpy as np

from vhr.waves import WaveError, main, read_sweep, run_dir

SWEEP = "write_sweep.txt"
LEVEL = "v(wbl0)"
Q = "v(xt.xc0_0.q)"
QB = "v(xt.xc0_0.qb)"
VGND = "v(xt.vgnd)"


def write_margin(level, q, qb):
    """The highest level at which Q is below QB, in whatever order the levels were swept; 0 if it never is."""
    written = q < qb
    if not np.any(written):
        return 0.0
    return float(np.max(level[written]))


def check_falling(level, q, qb):
    if not np.all(np.diff(level) < 0):
        raise WaveError("the low bitline does not fall from the first point to the last")
    if not q[0] > qb[0]:
        raise WaveError("the cell does not hold the opposite value at the start of the sweep")


def measure(folder=None):
    folder = Path(folder) if folder else run_dir()
    sweep = read_sweep(folder / SWEEP, (LEVEL, Q, QB, VGND))
    level, q, qb = sweep[LEVEL], sweep[Q], sweep[QB]
    check_falling(level, q, qb)
    margin = write_margin(level, q, qb)
    figures = {"write_margin_mv": 1000 * margin}
    if margin > 0:
        figures["vgnd_write_mv"] = 1000 * float(sweep[VGND][np.argmax(level <= margin)])
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
