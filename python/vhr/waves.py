"""Reading ngspice wrdata tables (wr_singlescale, wr_vecnames) and sampling them."""

import os
import re
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read_columns(path, least_rows=1):
    """The header's names and the rows of a table of numbers. Fails on a missing file, an empty or short table, a
    row of the wrong length, a word that is not a number or a value that is not finite."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    if len(rows) < least_rows:
        raise WaveError(f"{path}: fewer than {least_rows} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    return names, data


def read_table(path):
    """Columns of a transient's wrdata file by name, time first and never running backwards."""
    names, data = read_columns(path, least_rows=2)
    if len(names) < 2 or names[0] != "time":
        raise WaveError(f"{path}: the first line names no columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def schematic_name(name):
    """A net of the drawn tile's extraction under its schematic name: signoff names a cell's net xc0_0_q where the
    schematic has xc0_0.q."""
    return re.sub(r"\b(xc\d+_\d+)_(q|qb)\b", r"\1.\2", name)


def read_sweep(path, columns):
    """Named columns of a DC sweep's wrdata table, at least ten points."""
    names, data = read_columns(path, least_rows=10)
    names = [schematic_name(name.lower()) for name in names]
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    return {name: data[:, names.index(name)] for name in columns}


def column(table, node):
    for name in (f"v({node})", node):
        if name in table:
            return table[name]
    raise WaveError(f"the table has no column for {node}")


def at(table, node, time_s):
    """A node's voltage at a time inside the table, linearly interpolated."""
    time = table["time"]
    if not time[0] <= time_s <= time[-1]:
        raise WaveError(f"{time_s * 1e9:.3f} ns lies outside the table ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return float(np.interp(time_s, time, column(table, node)))


def peak(table, node, start_s, stop_s):
    """The highest level of a node over a window, the window's ends included."""
    time = table["time"]
    inside = (time > start_s) & (time < stop_s)
    values = [at(table, node, start_s), at(table, node, stop_s)] + list(column(table, node)[inside])
    return max(values)


def supply():
    """The corner's supply from signoff's environment."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise WaveError("SIGNOFF_VDD is not set to a number") from None


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def main(measure):
    """Runs a measurement, printing its figures as name = value, and exits 1 with the reason on bad input."""
    try:
        figures = measure()
    except (WaveError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
