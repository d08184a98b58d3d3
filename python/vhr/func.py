"""Bits read back, wordline isolation, VGND at the end of each hold and the write strobe's lag behind the wordline,
from the func bench's table and schedule."""

import json
import sys
from pathlib import Path

import numpy as np

from vhr.waves import WaveError, at, column, main, peak, read_table, run_dir, supply

SAMPLE_BEFORE_FALL_NS = 0.1
WINDOW_AFTER_FALL_NS = 1.0


def bits_ok(table, plan, vdd):
    """Bits that read correctly just before CLK falls in each read cycle."""
    half = plan["period_ns"] / 2
    good = 0
    for read in plan["reads"]:
        time = (read["edge_ns"] + half - SAMPLE_BEFORE_FALL_NS) * 1e-9
        for bit in range(16):
            level = at(table, f"q{bit}", time) > vdd / 2
            good += level == bool((read["word"] >> bit) & 1)
    return good


def unselected_wordline(table, plan):
    """The highest level reached by any wordline other than the addressed one, during any access cycle."""
    worst = 0.0
    half = plan["period_ns"] / 2
    for kind, accesses in (("wwl", plan["writes"]), ("rwl", plan["reads"])):
        for access in accesses:
            start = access["edge_ns"] * 1e-9
            stop = (access["edge_ns"] + half + WINDOW_AFTER_FALL_NS) * 1e-9
            for line in ("wwl", "rwl"):
                for row in range(16):
                    if line == kind and row == access["row"]:
                        continue
                    worst = max(worst, peak(table, f"xdut.xcore.{line}{row}", start, stop))
    return worst


def tile_vgnd(tile_row, tile_column):
    return f"xdut.xcore.xarray.xt{tile_row}_{tile_column}.vgnd"


def hold_vgnd(table, plan, mode):
    """The highest tile VGND just before the hold of this mode ends."""
    holds = [hold for hold in plan["holds"] if hold["mode"] == mode]
    if len(holds) != 1:
        raise WaveError(f"the schedule has {len(holds)} {mode} holds")
    time = (holds[0]["end_ns"] - 1.0) * 1e-9
    return max(at(table, tile_vgnd(row, column), time) for row in range(4) for column in range(4))


def write_vgnd(table, plan):
    """The highest VGND of the four tiles that a write reaches, from its rising edge to one period later."""
    if not plan["writes"]:
        raise WaveError("the schedule has no writes")
    worst = 0.0
    for write in plan["writes"]:
        start = write["edge_ns"] * 1e-9
        stop = start + plan["period_ns"] * 1e-9
        for column in range(4):
            worst = max(worst, peak(table, tile_vgnd(write["row"] // 4, column), start, stop))
    return worst


def falling_crossing(table, node, level, start_s, stop_s):
    """The first time a node falls through a level inside a window, linearly interpolated."""
    time = table["time"]
    values = column(table, node)
    inside = np.flatnonzero((time >= start_s) & (time <= stop_s))
    for index in inside[:-1]:
        if values[index] > level >= values[index + 1]:
            share = (values[index] - level) / (values[index] - values[index + 1])
            return float(time[index] + share * (time[index + 1] - time[index]))
    raise WaveError(f"{node} does not fall through {level:.3f} V from {start_s * 1e9:.3f} to {stop_s * 1e9:.3f} ns")


def write_strobe_gap(table, plan, vdd):
    """The smallest time over all writes from the written row's write wordline falling through VDD/2 to WSTB falling
    through VDD/2, in each write's cycle; negative when WSTB falls first."""
    if not plan["writes"]:
        raise WaveError("the schedule has no writes")
    gaps = []
    for write in plan["writes"]:
        start = write["edge_ns"] * 1e-9
        stop = start + plan["period_ns"] * 1e-9
        wordline = falling_crossing(table, f"xdut.xcore.wwl{write['row']}", vdd / 2, start, stop)
        strobe = falling_crossing(table, "xdut.xcore.wstb", vdd / 2, start, stop)
        gaps.append(strobe - wordline)
    return min(gaps)


def load(folder, plan_path, table_name):
    """A bench's table from its run folder and its schedule."""
    folder = Path(folder) if folder else run_dir()
    return read_table(folder / table_name), json.loads(Path(plan_path).read_text())


def access_figures(table, plan, vdd=None):
    """Bits read back and the highest unselected wordline, for any bench with reads in its schedule."""
    vdd = supply() if vdd is None else vdd
    return {"bits_ok": bits_ok(table, plan, vdd), "wl_unselected_max_mv": 1e3 * unselected_wordline(table, plan)}


def measure(folder=None, plan_path="benches/func.json", vdd=None):
    table, plan = load(folder, plan_path, "func.txt")
    vdd = supply() if vdd is None else vdd
    return {
        **access_figures(table, plan, vdd),
        "vgnd_deep_end_mv": 1e3 * hold_vgnd(table, plan, "deep"),
        "vgnd_light_end_mv": 1e3 * hold_vgnd(table, plan, "light"),
        "vgnd_write_peak_mv": 1e3 * write_vgnd(table, plan),
        "wl_wstb_gap_min_ns": 1e9 * write_strobe_gap(table, plan, vdd),
    }


if __name__ == "__main__":
    sys.exit(main(measure))
