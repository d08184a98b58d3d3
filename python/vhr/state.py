"""Node voltages of one simulation carried into another as initial conditions: the wake bench starts its macros from
an operating point of one sleeping tile and from the controllers' own sleep entry."""

import re

from vhr.waves import WaveError, read_columns

PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


def printed_values(text):
    """Node voltages from ngspice's `print all` after an operating point; branch currents are left out. Fails
    where nothing was printed or a value is not a number."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or "#" in match.group(1):
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise WaveError(f"the printed value of {match.group(1)} is not a number: {match.group(2)}") from None
    if not values:
        raise WaveError("no node voltages were printed")
    return values


def last_values(path, sweep="time"):
    """Node voltages at the last point of a transient's or a DC sweep's wrdata table (wr_singlescale, wr_vecnames)."""
    names, data = read_columns(path, least_rows=2)
    if names[0] != sweep:
        raise WaveError(f"{path}: the first column is not {sweep}")
    values = {}
    for index, name in enumerate(names[1:], start=1):
        name = name.lower()
        if "#" in name or name == sweep:
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        values[name] = float(data[-1, index])
    return values


def moved(values, prefixes):
    """The nodes under each old prefix, renamed under every new prefix given for it. Fails where a prefix matches no
    node, so that a renamed instance can't leave a block at 0 V unnoticed."""
    result = {}
    for old, new_prefixes in prefixes.items():
        found = {name[len(old):]: value for name, value in values.items() if name.startswith(old)}
        if not found:
            raise WaveError(f"no node starts with {old}")
        for new in new_prefixes:
            result.update({new + rest: value for rest, value in found.items()})
    return result


def ic_lines(values, per_line=6):
    names = sorted(values)
    entries = [f"v({name})={values[name]:.6g}" for name in names]
    return [".ic " + " ".join(entries[start:start + per_line]) for start in range(0, len(entries), per_line)]


def held(values, cells, vdd):
    """Cells (q node, qb node, stored bit) that do not hold their bit by more than half the supply."""
    lost = []
    for q, qb, bit in cells:
        if q not in values or qb not in values:
            raise WaveError(f"the state has no node {q if q not in values else qb}")
        difference = values[q] - values[qb] if bit else values[qb] - values[q]
        if difference <= vdd / 2:
            lost.append(q)
    return lost
