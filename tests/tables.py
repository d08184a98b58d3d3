"""Writes small wrdata-style tables for the measurement tests."""

import numpy as np


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def step(time, at_s, before, after, edge_s=50e-12):
    """A level that moves linearly from before to after over edge_s, starting at at_s."""
    return np.interp(time, [at_s, at_s + edge_s], [before, after])
