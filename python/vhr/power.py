"""Mean supply power of the macro over whole clock cycles, and the bits that its reads return, from the power
bench's table."""

import json
import sys
from pathlib import Path

import numpy as np

from vhr.func import bits_ok
from vhr.waves import WaveError, column, main, read_table, run_dir, supply


HEADER_OUTPUT = "xdut.xcore.vddp"


def mean_over(table, values, start_s, stop_s):
    """The mean of a sampled signal over [start, stop], trapezoidal."""
    if stop_s <= start_s:
        raise WaveError("the power window is empty")
    time = table["time"]
    if start_s < time[0] or stop_s > time[-1]:
        raise WaveError("the power window lies outside the table")
    grid = np.union1d(time[(time > start_s) & (time < stop_s)], [start_s, stop_s])
    sampled = np.interp(grid, time, values)
    return float(np.sum((sampled[1:] + sampled[:-1]) * np.diff(grid)) / 2 / (stop_s - start_s))


def mean_power(table, start_s, stop_s):
    """The mean of v(vdd) * current delivered by the source over [start, stop]."""
    return mean_over(table, -column(table, "i(vdd)") * column(table, "vdd"), start_s, stop_s)


def mean_header_drop(table, start_s, stop_s):
    """The mean of VDD less the switched periphery supply over [start, stop]: the header's drop."""
    return mean_over(table, column(table, "vdd") - column(table, HEADER_OUTPUT), start_s, stop_s)


def measure(folder=None, plan_path="benches/power.json", vdd=None):
    folder = Path(folder) if folder else run_dir()
    plan = json.loads(Path(plan_path).read_text())
    table = read_table(folder / "power.txt")
    vdd = supply() if vdd is None else vdd
    window = plan["start_ns"] * 1e-9, plan["stop_ns"] * 1e-9
    return {"p_active_uw": 1e6 * mean_power(table, *window),
            "header_drop_mean_mv": 1e3 * mean_header_drop(table, *window),
            "reads_ok": bits_ok(table, plan, vdd)}


if __name__ == "__main__":
    sys.exit(main(measure))
