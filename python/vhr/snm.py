"""Hold static noise margin from the hold bench's two butterfly sweeps.

Each sweep drives the opened cell's first inverter from IN and records its output QB and the second inverter's
output Q. In the plane of (Q, QB) the first curve is (IN, QB) and the second (Q, QB). The side of the largest square
in a lobe is the largest distance between the curves along the diagonal, over the square root of two (Seevinck's
rotation). The lobe holding Q = 0 is taken from the sweep that starts there (IN rising) and the lobe holding Q = 1
from the sweep that starts at the other state (IN falling), each up to the first point where a cell of the tile
lost its state."""

import sys
from pathlib import Path

import numpy as np

from vhr.waves import WaveError, main, run_dir

SWEEPS = {"up": "hold_sweep_up.txt", "down": "hold_sweep_down.txt"}
COLUMNS = ("v(in)", "v(qb)", "v(q)", "v(xt.vgnd)", "tile")
GRID_POINTS = 4001


def read_sweep(path, columns):
    """Named columns of a wrdata table with one scale column. Fails on a missing file, a short table or garbage."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    if len(rows) < 10:
        raise WaveError(f"{path}: fewer than ten rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    return {name: data[:, names.index(name)] for name in columns}


def full_span(sweep, start, end, vdd):
    """Fails unless the sweep ran from start to end: an analysis that stopped short leaves a short table."""
    level = sweep["v(in)"]
    slack = 0.01 * vdd
    if abs(level[0] - start) > slack or abs(level[-1] - end) > slack:
        raise WaveError(f"the sweep ran from {level[0]:.4g} V to {level[-1]:.4g} V, not from {start:.4g} V to {end:.4g} V")


def valid_prefix(sweep, vdd):
    """The points before the first one at which a cell of the tile held less than half the supply."""
    lost = np.nonzero(sweep["tile"] < vdd / 2)[0]
    end = lost[0] if len(lost) else len(sweep["tile"])
    if end < 10:
        raise WaveError("the tile's cells lost their state at the start of a sweep")
    return {name: values[:end] for name, values in sweep.items()}


def diagonal_gap(forward, back, points=GRID_POINTS):
    """Distance along the diagonal from the second curve to the first, on a common grid across the diagonal.

    forward and back are (x, y) arrays of decreasing curves in the (Q, QB) plane."""
    across = []
    along = []
    for x, y in (forward, back):
        u = (y - x) / np.sqrt(2)
        v = (x + y) / np.sqrt(2)
        order = np.argsort(u)
        across.append(u[order])
        along.append(v[order])
    low = max(across[0][0], across[1][0])
    high = min(across[0][-1], across[1][-1])
    if not high > low:
        raise WaveError("the two curves do not overlap across the diagonal")
    grid = np.linspace(low, high, points)
    return grid, np.interp(grid, across[0], along[0]) - np.interp(grid, across[1], along[1])


def lobes(forward, back):
    """Sides of the largest squares in the lobe with QB high (Q = 0) and in the lobe with QB low (Q = 1)."""
    _, gap = diagonal_gap(forward, back)
    return max(float(np.max(gap)), 0.0) / np.sqrt(2), max(float(np.max(-gap)), 0.0) / np.sqrt(2)


def trip_vgnd(sweep):
    """VGND where the first inverter's output crosses its input, or comes closest to it in a cut-short sweep."""
    difference = sweep["v(qb)"] - sweep["v(in)"]
    vgnd = sweep["v(xt.vgnd)"]
    sign = np.nonzero(np.diff(np.sign(difference)) != 0)[0]
    if len(sign) == 0:
        return float(vgnd[np.argmin(np.abs(difference))])
    index = sign[0]
    a, b = difference[index], difference[index + 1]
    share = a / (a - b) if a != b else 0.0
    return float(vgnd[index] + share * (vgnd[index + 1] - vgnd[index]))


def snm(up, down, vdd):
    """Figures from the rising and the falling sweep, in mV."""
    figures = {}
    full_span(up, 0.0, vdd, vdd)
    full_span(down, vdd, 0.0, vdd)
    up = valid_prefix(up, vdd)
    down = valid_prefix(down, vdd)
    q0, _ = lobes((up["v(in)"], up["v(qb)"]), (up["v(q)"], up["v(qb)"]))
    _, q1 = lobes((down["v(in)"], down["v(qb)"]), (down["v(q)"], down["v(qb)"]))
    figures["snm_deep_mv"] = 1000 * min(q0, q1)
    figures["snm_q0_mv"] = 1000 * q0
    figures["snm_q1_mv"] = 1000 * q1
    figures["vgnd_hold_mv"] = 1000 * float(up["v(xt.vgnd)"][0])
    figures["vgnd_trip_mv"] = 1000 * max(trip_vgnd(up), trip_vgnd(down))
    return figures


def supply(sweep):
    """The supply is the sweep's top, where IN starts falling."""
    return float(np.max(sweep["v(in)"]))


def measure(folder=None):
    folder = Path(folder) if folder else run_dir()
    up = read_sweep(folder / SWEEPS["up"], COLUMNS)
    down = read_sweep(folder / SWEEPS["down"], COLUMNS)
    return snm(up, down, supply(down))


if __name__ == "__main__":
    sys.exit(main(measure))
