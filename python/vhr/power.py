"""Mean supply power of the macro over whole clock cycles, and the bits that its reads return, from the power
bench's table."""

import json
import sys
from pathlib import Path

import numpy as np

from vhr.func import bits_ok
from vhr.waves import WaveError, column, main, read_table, run_dir, supply


def mean_power(table, start_s, stop_s):
    """The mean of v(vdd) * current delivered by the source over [start, stop], trapezoidal."""
    if stop_s <= start_s:
        raise WaveError("the power window is empty")
    time = table["time"]
    if start_s < time[0] or stop_s > time[-1]:
        raise WaveError("the power window lies outside the table")
    delivered = -column(table, "i(vdd)") * column(table, "vdd")
    grid = np.union1d(time[(time > start_s) & (time < stop_s)], [start_s, stop_s])
    power = np.interp(grid, time, delivered)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2 / (stop_s - start_s))


def measure(folder=None, plan_path="benches/power.json", vdd=None):
    folder = Path(folder) if folder else run_dir()
    plan = json.loads(Path(plan_path).read_text())
    table = read_table(folder / "power.txt")
    vdd = supply() if vdd is None else vdd
    return {"p_active_uw": 1e6 * mean_power(table, plan["start_ns"] * 1e-9, plan["stop_ns"] * 1e-9),
            "reads_ok": bits_ok(table, plan, vdd)}


if __name__ == "__main__":
    sys.exit(main(measure))
