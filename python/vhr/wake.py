"""Wake-up time and settled retention from the wake bench's table and schedule.

The first read counts from the sleep pin's release to the moment the last of the 16 bits of Q reaches the first
word's value, confirmed at the CLK fall of the first read cycle whose Q is right in every bit. After a light sleep Q
holds the complement of that word before the release, so that every bit must move; after a deep sleep Q is low until
the first read, so that the word's ones must move."""

import json
import sys
from pathlib import Path

import numpy as np

from vhr.waves import WaveError, at, column, main, read_table, run_dir, supply

SAMPLE_BEFORE_FALL_NS = 0.1


def arrival(table, node, level_high, vdd, after_s, confirm_s):
    """The time a node last crossed half supply toward its expected level between two times."""
    time = table["time"]
    values = column(table, node)
    inside = (time >= after_s) & (time <= confirm_s)
    times = np.concatenate(([after_s], time[inside], [confirm_s]))
    levels = np.interp(times, time, values) > vdd / 2
    if levels[-1] != level_high:
        return None
    wrong = np.nonzero(levels != level_high)[0]
    if len(wrong) == 0:
        return after_s
    last = wrong[-1]
    low, high = times[last], times[last + 1]
    v_low, v_high = np.interp([low, high], time, values)
    if v_high == v_low:
        return high
    return float(low + (vdd / 2 - v_low) * (high - low) / (v_high - v_low))


def first_read(table, mode, plan, vdd, suffix):
    """Release to the last bit of the first word, for one sleep mode."""
    half = plan["period_ns"] / 2
    word = mode["first_word"]
    release = mode["release_ns"] * 1e-9
    for edge in mode["first_edges_ns"]:
        confirm = (edge + half - SAMPLE_BEFORE_FALL_NS) * 1e-9
        times = []
        for bit in range(16):
            times.append(arrival(table, f"q{bit}{suffix}", bool((word >> bit) & 1), vdd, release, confirm))
        if all(time is not None for time in times):
            return max(times) - release
    raise WaveError(f"Q never showed word {word:#06x} at a CLK fall after the release at {mode['release_ns']} ns")


def bits_ok(table, mode, plan, vdd, suffix):
    half = plan["period_ns"] / 2
    good = 0
    for read in mode["reads"]:
        time = (read["edge_ns"] + half - SAMPLE_BEFORE_FALL_NS) * 1e-9
        for bit in range(16):
            good += (at(table, f"q{bit}{suffix}", time) > vdd / 2) == bool((read["word"] >> bit) & 1)
    return good


def measure(folder=None, plan_path="benches/wake.json", vdd=None):
    folder = Path(folder) if folder else run_dir()
    plan = json.loads(Path(plan_path).read_text())
    table = read_table(folder / "wake.txt")
    vdd = supply() if vdd is None else vdd
    if set(plan["modes"]) != {"deep", "light"}:
        raise WaveError("the schedule must hold a deep and a light release")
    figures = {}
    for name, mode in plan["modes"].items():
        figures[f"t_first_read_{name}_ns"] = 1e9 * first_read(table, mode, plan, vdd, f"_{name}")
    figures["t_first_read_ns"] = max(figures["t_first_read_deep_ns"], figures["t_first_read_light_ns"])
    figures["bits_ok_settled"] = sum(bits_ok(table, mode, plan, vdd, f"_{name}") for name, mode in plan["modes"].items())
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
