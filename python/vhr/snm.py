"""Hold static noise margin from the hold bench's DC sweeps, one for each stored state.

The bench drives the measured cell's cross-coupled gates through one noise voltage, copied in series with each gate
with the sign that pushes the stored state toward flipping, and sweeps it by continuation on the tile's own VGND.
Below zero the sweep writes the tile and brings it into deep sleep; from zero it raises the noise, in 0.5 mV steps near
the jump. Each sweep is a table: the sweep, the noise, Q, QB, VGND, the smallest difference that a cell of the tile
holds in the sense of its data, and the supply. The margin is the last noise at which the cell holds its state, the
side of the largest square in that state's lobe of the butterfly, with every cell of the tile intact up to it. The
figure is the smaller margin of the two stored states."""

import sys
from pathlib import Path

import numpy as np

from vhr.waves import WaveError, main, read_sweep, run_dir

SWEEPS = {0: "hold_q0.txt", 1: "hold_q1.txt"}
COLUMNS = ("v-sweep", "noise", "q", "qb", "vgnd", "tile", "vdd")
RESOLUTION = 0.0015


def read(path):
    """A sweep's columns by name. Fails on a missing file, a missing column or a garbled row."""
    return read_sweep(path, COLUMNS)


def margin(sweep, stored, resolution=RESOLUTION):
    """(margin, VGND at zero noise, VGND at the last held point) in volts, for one stored state.

    Fails where the sweep does not start from zero noise with the cell holding its state, where a cell of the tile
    lost its data before the jump, where the noise never flips the cell, or where the jump is not resolved."""
    name = f"Q = {stored}"
    start = np.nonzero(sweep["v-sweep"] > -1e-9)[0]
    if len(start) == 0:
        raise WaveError(f"{name}: the sweep never reaches zero")
    start = start[0]
    noise = sweep["noise"][start:]
    if abs(noise[0]) > 1e-6:
        raise WaveError(f"{name}: the noise is {1000 * noise[0]:.1f} mV where the sweep crosses zero")
    if np.any(np.diff(noise) < 0):
        raise WaveError(f"{name}: the noise falls along the sweep")
    sign = 1 if stored == 0 else -1
    held = sign * (sweep["qb"] - sweep["q"])[start:]
    if not held[0] > 0:
        raise WaveError(f"{name}: the cell does not hold its state without noise")
    flipped = np.nonzero(held < 0)[0]
    if len(flipped) == 0:
        raise WaveError(f"{name}: the sweep stopped at {1000 * noise[-1]:.1f} mV without flipping the cell")
    last = start + flipped[0] - 1
    intact = sweep["tile"][:last + 1] > sweep["vdd"][:last + 1] / 4
    if not np.all(intact):
        lost = np.nonzero(~intact)[0][0]
        raise WaveError(f"{name}: a cell of the tile lost its data at sweep {sweep['v-sweep'][lost]:.3f} V, "
                        f"before the jump")
    step = sweep["noise"][last + 1] - sweep["noise"][last]
    if step > resolution:
        raise WaveError(f"{name}: the jump lies between {1000 * sweep['noise'][last]:.1f} and "
                        f"{1000 * sweep['noise'][last + 1]:.1f} mV, coarser than {1000 * resolution:.1f} mV")
    return float(sweep["noise"][last]), float(sweep["vgnd"][start]), float(sweep["vgnd"][last])


def snm(sweeps):
    """Figures in mV from the two states' sweeps: the smaller margin, each state's margin, and VGND at zero noise
    and at each state's trip point."""
    q0, q0_hold, q0_trip = margin(sweeps[0], 0)
    q1, q1_hold, q1_trip = margin(sweeps[1], 1)
    return {
        "snm_deep_mv": 1000 * min(q0, q1),
        "snm_q0_mv": 1000 * q0,
        "snm_q1_mv": 1000 * q1,
        "vgnd_hold_mv": 1000 * max(q0_hold, q1_hold),
        "vgnd_trip_q0_mv": 1000 * q0_trip,
        "vgnd_trip_q1_mv": 1000 * q1_trip,
    }


def measure(folder=None):
    folder = Path(folder) if folder else run_dir()
    return snm({stored: read(folder / name) for stored, name in SWEEPS.items()})


if __name__ == "__main__":
    sys.exit(main(measure))
