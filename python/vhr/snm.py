"""Hold static noise margin from the hold bench's bisection of the series noise voltage.

The bench keeps the copied cell's loop closed, with two equal DC sources in series with its cross-coupled gates,
each pushing the stored state toward flipping. The largest noise that the cell withstands is the static noise
margin, the side of the largest square in that state's lobe of the butterfly. Each point of the bisection is a
separate operating point and is written as a row: the stored state, the state the solver started from, the noise,
whether it converged, Q, QB, VGND, the smallest difference held by a cell of the tile, and the supply. The last row
of a point decides it. The figure is the smaller margin of the two stored states."""

import sys
from pathlib import Path

import numpy as np

from vhr.waves import WaveError, main, read_columns, run_dir

POINTS = "hold_points.txt"
COLUMNS = ("stored", "start", "noise", "converged", "q", "qb", "vgnd", "tile", "vdd")
RESOLUTION = 0.002


def read_points(path):
    """Rows of the bench's point table by column. Fails on a missing file, a wrong header or a garbled row."""
    names, data = read_columns(path)
    if tuple(name.lower() for name in names) != COLUMNS:
        raise WaveError(f"{path}: the columns are not {' '.join(COLUMNS)}")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def decisions(points, stored):
    """(noise, held, vgnd) for each point of one stored state, from the last row written for it.

    Fails where a point did not converge or where its deciding row has a cell of the tile that lost its data."""
    chosen = np.nonzero(points["stored"] == stored)[0]
    if len(chosen) == 0:
        raise WaveError(f"no points with Q = {stored}")
    found = []
    for position, row in enumerate(chosen):
        noise = points["noise"][row]
        if not points["converged"][row]:
            raise WaveError(f"Q = {stored}: the operating point at {1000 * noise:.1f} mV of noise did not converge")
        last = position + 1 == len(chosen) or points["noise"][chosen[position + 1]] != noise
        if not last:
            continue
        vdd = points["vdd"][row]
        if not points["tile"][row] > vdd / 4:
            raise WaveError(f"Q = {stored}: a cell of the tile lost its data at {1000 * noise:.1f} mV of noise")
        sign = 1 if stored == 0 else -1
        held = sign * (points["qb"][row] - points["q"][row]) > 0
        found.append((float(noise), bool(held), float(points["vgnd"][row])))
    return found


def margin(found, stored, resolution=RESOLUTION):
    """Largest held noise, its VGND and the VGND at zero noise, checked as a bisection within the resolution."""
    held = [point for point in found if point[1]]
    flipped = [point for point in found if not point[1]]
    zero = [point for point in found if point[0] == 0]
    if not zero or not zero[0][1]:
        raise WaveError(f"Q = {stored}: the cell does not hold its state without noise")
    if not flipped:
        raise WaveError(f"Q = {stored}: no noise up to {1000 * max(point[0] for point in found):.0f} mV flipped the cell")
    best = max(held)
    first_flip = min(flipped)[0]
    if first_flip <= best[0]:
        raise WaveError(f"Q = {stored}: flipped at {1000 * first_flip:.1f} mV but held at {1000 * best[0]:.1f} mV")
    if first_flip - best[0] > resolution:
        raise WaveError(f"Q = {stored}: the flip lies between {1000 * best[0]:.1f} and {1000 * first_flip:.1f} mV")
    return best[0], best[2], zero[0][2]


def snm(points):
    """Figures in mV: the smaller margin of the two stored states, each state's margin, and VGND."""
    q0, q0_vgnd, q0_hold = margin(decisions(points, 0), 0)
    q1, q1_vgnd, q1_hold = margin(decisions(points, 1), 1)
    return {
        "snm_deep_mv": 1000 * min(q0, q1),
        "snm_q0_mv": 1000 * q0,
        "snm_q1_mv": 1000 * q1,
        "vgnd_hold_mv": 1000 * max(q0_hold, q1_hold),
        "vgnd_held_mv": 1000 * (q0_vgnd if q0 <= q1 else q1_vgnd),
    }


def measure(folder=None):
    folder = Path(folder) if folder else run_dir()
    return snm(read_points(folder / POINTS))


if __name__ == "__main__":
    sys.exit(main(measure))
