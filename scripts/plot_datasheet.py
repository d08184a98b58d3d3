#!/usr/bin/env python3
"""The datasheet's curves and its per-corner table of rows, from one whole sign-off run of signoff/sram.toml and
signoff/tile.toml (folders BUILD/sram and BUILD/tile):

  docs/plots/read_access.png    read access against supply: the real-number model at each corner's own temperature
                                (model/sweep.py on the model bench's parameters), the read bench's and the model bench's
                                transistor columns at each corner's own supply
  docs/plots/sleep_current.png  deep- and light-sleep current per bit against temperature at 1.08, 1.2 and 1.32 V: the
                                model's curves, the tile's points that the model was fitted on and checked against, and
                                the leak bench's figure at ff_hot
  docs/plots/hold_spread.png    the deep-sleep hold margin of every mismatch sample, by corner and temperature: each
                                sample's figure from its run folder (hold/CORNER_temp_T_vdd_V_sample_N/post.log), since
                                values.csv holds only each group's mean -/+ 3 sigma, which the samples must give again
  docs/datasheet_rows.md        every row of both runs' values.csv, its figure at each corner, the limit, the worst,
                                least and greatest figures as signoff's spec/table.md prints them, and the netlist

Every input is read and checked before anything is drawn: a missing file, row, corner or sample, or a line that does
not parse, stops the script with a message naming it (exit 1), and nothing is written.

    python3 scripts/plot_datasheet.py --build build/signoff
"""

import argparse
import ast
import csv
import io
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SRAM_CONFIG = ROOT / "signoff" / "sram.toml"
TILE_CONFIG = ROOT / "signoff" / "tile.toml"
SWEEP = ROOT / "model" / "sweep.py"
MODEL_BENCH = ROOT / "benches" / "model_run.py"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SWEEP_COLUMNS = ["temp_c", "vdd_v", "i_deep_bit_pa", "i_light_bit_pa", "t_access_ns"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")

# the supplies of the sleep-current curves, and the corners whose tile points the plot shows (one panel each)
SLEEP_SUPPLIES = (1.08, 1.2, 1.32)
SLEEP_PANELS = ("tt", "ff_hot")
# the limit line is drawn on the access plot only where it lies within this factor of the highest access time
LIMIT_SCALE = 2.0
# about 800 x 500 px
FIGURE_SIZE = (8.0, 5.0)
DPI = 100


class DatasheetError(Exception):
    pass


# ---- the configurations ----

def read_config(path, seen=()):
    """A signoff configuration with its included files: corners, benches and spec rows, in the files' order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    if path.resolve() in seen:
        raise DatasheetError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"corner": [], "bench": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = read_config(ROOT / include if not Path(include).is_absolute() else include,
                               seen + (path.resolve(),))
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def corners_of(config, source="the configuration"):
    """Corner name -> {vdd, temp, process}, in the corner table's order."""
    corners = {}
    for corner in config["corner"]:
        try:
            corners[corner["name"]] = {"vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                                       "process": corner["process"]}
        except KeyError as error:
            raise DatasheetError(f"{source}: a corner without {error}") from None
    if not corners:
        raise DatasheetError(f"{source} has no corner table")
    return corners


def read_corners(path):
    return corners_of(read_config(path), str(path))


def specs_of(config):
    """Spec row name -> its table entry; fails on a row named twice."""
    specs = {}
    for spec in config["spec"]:
        if "name" not in spec:
            raise DatasheetError("a spec row without a name")
        if spec["name"] in specs:
            raise DatasheetError(f"spec row {spec['name']} is named twice")
        specs[spec["name"]] = spec
    return specs


def check_points():
    """The deep-sleep points that the model bench leaves out of its fit, read from the bench's own source."""
    try:
        tree = ast.parse(MODEL_BENCH.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {MODEL_BENCH}: {error}") from None
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == "CHECK_POINTS" for t in node.targets):
            return tuple((float(t), float(v)) for t, v in ast.literal_eval(node.value))
    raise DatasheetError(f"{MODEL_BENCH} defines no CHECK_POINTS")


# ---- signoff's outputs ----

def parse_where(where, corners):
    """signoff's 'where' column: 'CORNER', 'CORNER temp=-40 vdd=1.08' or 'CORNER ..., 3sigma of 30 samples'.
    Returns (corner, ((key, value), ...), statistic or None, samples or 0)."""
    place, _, statistic = where.partition(",")
    words = place.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"'{where}' names no corner of {', '.join(corners)}")
    at = []
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"'{where}': '{word}' is not KEY=VALUE")
        at.append((key, value))
    samples = 0
    if statistic.strip():
        match = re.fullmatch(r"\s*(\S+) of (\d+) samples\s*", statistic)
        if not match:
            raise DatasheetError(f"'{where}': '{statistic.strip()}' is not 'STATISTIC of N samples'")
        statistic, samples = match.group(1), int(match.group(2))
    else:
        statistic = None
    return words[0], tuple(at), statistic, samples


def read_values(path, corners):
    """values.csv: a list of {row, where, corner, at, statistic, samples, value, unit, netlist}, in the file's
    order. Fails on a missing file, a header other than signoff's, or a line that does not parse."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}: the run has not ended (or is not a whole run)")
    lines = list(csv.reader(io.StringIO(path.read_text())))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{number}: not a line of {len(VALUES_HEADER)} fields: {','.join(line)}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{line[2]}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: row {line[0]} has no finite figure ({line[2]})")
        try:
            corner, at, statistic, samples = parse_where(line[1], corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        values.append({"row": line[0], "where": line[1], "corner": corner, "at": at, "statistic": statistic,
                       "samples": samples, "value": value, "unit": line[3], "netlist": line[4]})
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def rows_of(values):
    """Row name -> {(corner, at, statistic, samples): [values], ...} and its netlists, in the file's order."""
    rows = {}
    for value in values:
        row = rows.setdefault(value["row"], {"groups": {}, "unit": value["unit"], "netlists": []})
        key = (value["corner"], value["at"], value["statistic"], value["samples"])
        row["groups"].setdefault(key, []).append(value["value"])
        if value["netlist"] not in row["netlists"]:
            row["netlists"].append(value["netlist"])
        if value["unit"] != row["unit"]:
            raise DatasheetError(f"row {value['row']} is printed in {row['unit']} and in {value['unit']}")
    return rows


def row_figure(rows, name, corner, source):
    """The one figure of a plain row at a corner, with its netlist."""
    if name not in rows:
        raise DatasheetError(f"{source} has no row {name}")
    groups = [(key, figures) for key, figures in rows[name]["groups"].items() if key[0] == corner]
    if not groups:
        raise DatasheetError(f"{source}: row {name} has no figure at {corner}")
    if len(groups) != 1 or len(groups[0][1]) != 1 or groups[0][0][2] is not None:
        raise DatasheetError(f"{source}: row {name} has more than one figure at {corner}")
    return groups[0][1][0]


def row_netlist(values, name, corner, source):
    netlists = {v["netlist"] for v in values if v["row"] == name and v["corner"] == corner}
    if len(netlists) != 1:
        raise DatasheetError(f"{source}: row {name} at {corner} has {len(netlists)} netlists, not one")
    return netlists.pop()


def read_table(path):
    """signoff's spec/table.md: a list of dicts keyed by its header."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{number}: not a table line: {line}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0], 1) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    table = []
    for number, line in enumerate(lines[2:], start=3):
        row = cells(line, number)
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(row)} cells where {len(TABLE_HEADER)} were expected")
        table.append(dict(zip(TABLE_HEADER, row)))
    if not table:
        raise DatasheetError(f"{path} holds no row")
    return table


def read_figures(path):
    """A bench's stdout: every line "name = number"; fails on any other line and on a name printed twice."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise DatasheetError(f"{path}:{number}: not a figure line: {line.strip()}")
        if match.group(1) in figures:
            raise DatasheetError(f"{path}:{number}: {match.group(1)} printed twice")
        figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path} prints no {name}")
    return figures[name]


def read_leak_points(path, checks):
    """The tile's sleep currents per bit, lines 'leak_point T V I_deep I_light HELD ...' of the model bench's
    tile_sleep.log: (fit points, check points), each a list of (temp_c, vdd_v, i_deep_pa, i_light_pa)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "leak_point":
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(numbers) != 7:
            raise DatasheetError(f"{path}:{number}: {len(numbers)} numbers where 7 were expected: '{line.strip()}'")
        points.append((round(numbers[0], 1), round(numbers[1], 3), numbers[2], numbers[3]))
    if not points:
        raise DatasheetError(f"{path}: no leak_point line")
    fit = [p for p in points if (p[0], p[1]) not in checks]
    check = [p for p in points if (p[0], p[1]) in checks]
    if sorted((p[0], p[1]) for p in check) != sorted(checks):
        raise DatasheetError(f"{path}: the check points {checks} are not each printed once")
    return fit, check


def sample_figures(spec_dir, bench, figure_name, corner, at, samples):
    """A mismatch group's figure in every sample's run folder (BENCH/CORNER_KEY_VALUE..._sample_N/post.log or
    run.log), samples 1..N."""
    stem = "_".join([corner] + [f"{key}_{value}" for key, value in at])
    figures = []
    for sample in range(1, samples + 1):
        folder = Path(spec_dir) / bench / f"{stem}_sample_{sample}"
        log = folder / "post.log"
        if not log.is_file():
            log = folder / "run.log"
        if not log.is_file():
            raise DatasheetError(f"no {folder}/post.log or run.log")
        matches = [FIGURE_LINE.match(line) for line in log.read_text().splitlines()]
        found = [float(m.group(2)) for m in matches if m and m.group(1) == figure_name]
        if len(found) != 1:
            raise DatasheetError(f"{log} prints {figure_name} {len(found)} times, not once")
        figures.append(found[0])
    return figures


def spread(figures):
    """mean - 3 sigma and mean + 3 sigma (sample standard deviation), as signoff's statistic '3sigma'."""
    data = np.asarray(figures, dtype=float)
    mean, sigma = float(np.mean(data)), float(np.std(data, ddof=1))
    return mean - 3 * sigma, mean + 3 * sigma


# ---- the model's sweep ----

def run_sweep(params, output):
    """model/sweep.py on one corner's model_params.svh; returns its CSV."""
    params = Path(params)
    if not params.is_file():
        raise DatasheetError(f"no model parameters {params}")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(SWEEP), str(params), "-o", str(output)], capture_output=True,
                            text=True, timeout=600)
    if result.returncode != 0:
        raise DatasheetError(f"model/sweep.py failed on {params}: {result.stderr.strip()}")
    return output


def read_sweep(path):
    """The sweep's CSV: column name -> array; fails on a missing column, an empty table or a figure not a number."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no sweep {path}")
    table = list(csv.DictReader(io.StringIO(path.read_text())))
    if not table:
        raise DatasheetError(f"{path}: an empty sweep")
    missing = [c for c in SWEEP_COLUMNS if c not in table[0]]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    columns = {}
    for name in table[0]:
        try:
            columns[name] = np.array([float(row[name]) for row in table])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: column {name} holds a line that is not a number") from None
        if not np.all(np.isfinite(columns[name])):
            raise DatasheetError(f"{path}: column {name} holds a figure that is not finite")
    return columns


def at_temperature(sweep, temp, column):
    """(supplies, column) at one temperature, linear between the sweep's two nearest temperatures when the
    temperature is not on its grid."""
    temps = np.unique(sweep["temp_c"])
    if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
        raise DatasheetError(f"{temp:g} C is outside the sweep's {temps[0]:g}..{temps[-1]:g} C")
    supplies = np.unique(sweep["vdd_v"])
    below = temps[temps <= temp + 1e-9].max()
    above = temps[temps >= temp - 1e-9].min()
    out = []
    for vdd in supplies:
        pick = {}
        for t in (below, above):
            match = (np.isclose(sweep["temp_c"], t)) & (np.isclose(sweep["vdd_v"], vdd))
            if match.sum() != 1:
                raise DatasheetError(f"the sweep has {match.sum()} points at {t:g} C, {vdd:g} V, not one")
            pick[t] = sweep[column][match][0]
        weight = 0.0 if above == below else (temp - below) / (above - below)
        out.append(pick[below] + weight * (pick[above] - pick[below]))
    return supplies, np.array(out)


def at_supply(sweep, vdd, column):
    """(temperatures, column) at one supply of the sweep's grid."""
    match = np.isclose(sweep["vdd_v"], vdd)
    if not match.any():
        raise DatasheetError(f"the sweep has no point at {vdd:g} V")
    order = np.argsort(sweep["temp_c"][match])
    return sweep["temp_c"][match][order], sweep[column][match][order]


def at_point(sweep, temp, vdd, column):
    match = np.isclose(sweep["temp_c"], temp) & np.isclose(sweep["vdd_v"], vdd)
    if match.sum() != 1:
        raise DatasheetError(f"the sweep has {match.sum()} points at {temp:g} C, {vdd:g} V, not one")
    return float(sweep[column][match][0])


# ---- gathering a run ----

def netlist_words(netlists):
    return " / ".join("extracted tile" if n == "extracted" else n for n in netlists)


def read_run(folder, config_path):
    """One run's spec folder (values.csv, table.md) with its configuration's corners and rows."""
    config = read_config(config_path)
    corners = corners_of(config, str(config_path))
    values = read_values(Path(folder) / "values.csv", corners)
    return {"config": config_path, "folder": Path(folder), "corners": corners, "specs": specs_of(config),
            "values": values, "rows": rows_of(values), "table": read_table(Path(folder) / "table.md")}


def gather(build, work):
    """Reads and checks every input of the plots and the table; draws nothing."""
    build = Path(build)
    spec_dir = build / "sram" / "spec"
    runs = {"sram": read_run(spec_dir, SRAM_CONFIG), "tile": read_run(build / "tile" / "spec", TILE_CONFIG)}
    sram = runs["sram"]
    # the corner table of signoff/sram.limits.toml, through signoff/sram.toml's include
    corners = sram["corners"]
    source = str(spec_dir / "values.csv")
    checks = check_points()

    data = {"corners": corners, "access": {}, "sleep": {}, "hold": {}}
    sweeps = {}
    for corner, where in corners.items():
        model = spec_dir / "model" / corner
        sweep = read_sweep(run_sweep(model / "model_params.svh", Path(work) / f"sweep_{corner}.csv"))
        sweeps[corner] = sweep
        supplies, access = at_temperature(sweep, where["temp"], "t_access_ns")
        bench = read_figures(model / "command.log")
        data["access"][corner] = {
            "vdd": supplies, "model_ns": access,
            "read_ns": row_figure(sram["rows"], "read_access", corner, source),
            "read_netlist": row_netlist(sram["values"], "read_access", corner, source),
            "column_ns": figure(bench, "t_access_column_ns", model / "command.log"),
            "column_netlist": row_netlist(sram["values"], "model_access", corner, source)}
    data["access_limit"] = limit_of(sram["specs"], "read_access")

    for corner in SLEEP_PANELS:
        if corner not in corners:
            raise DatasheetError(f"the corner table has no {corner}")
        sweep = sweeps[corner]
        fit, check = read_leak_points(spec_dir / "model" / corner / "tile_sleep.log", checks)
        strange = sorted({v for _, v, _, _ in fit if v not in SLEEP_SUPPLIES})
        if strange:
            raise DatasheetError(f"{corner}: the tile's fit points at {strange} V, not only at {SLEEP_SUPPLIES} V")
        curves = {}
        for vdd in SLEEP_SUPPLIES:
            temps, deep = at_supply(sweep, vdd, "i_deep_bit_pa")
            _, light = at_supply(sweep, vdd, "i_light_bit_pa")
            curves[vdd] = (temps, deep, light)
        check_model = [(t, v, at_point(sweep, t, v, "i_deep_bit_pa"), at_point(sweep, t, v, "i_light_bit_pa"))
                       for t, v, _, _ in check]
        data["sleep"][corner] = {"curves": curves, "fit": fit, "check": check, "check_model": check_model,
                                 "temp": corners[corner]["temp"], "process": corners[corner]["process"],
                                 "netlist": row_netlist(sram["values"], "model_leak", corner, source)}
    leak_corners = sram["specs"].get("sleep_current", {}).get("corners", [])
    if len(leak_corners) != 1 or leak_corners[0] not in data["sleep"]:
        raise DatasheetError(f"row sleep_current is judged at {leak_corners}, not at one corner of {SLEEP_PANELS}")
    leak_corner = leak_corners[0]
    data["sleep_bench"] = {"corner": leak_corner, "temp": corners[leak_corner]["temp"],
                           "vdd": corners[leak_corner]["vdd"],
                           "pa": row_figure(sram["rows"], "sleep_current", leak_corner, source),
                           "netlist": row_netlist(sram["values"], "sleep_current", leak_corner, source)}

    data["hold"] = hold_samples(sram, spec_dir, "hold_snm_deep")
    data["hold_limit"] = limit_of(sram["specs"], "hold_snm_deep")
    data["hold_netlist"] = netlist_words(sram["rows"]["hold_snm_deep"]["netlists"])
    data["runs"] = runs
    data["table"] = {name: corner_table(run) for name, run in runs.items()}
    return data


def limit_of(specs, name):
    if name not in specs:
        raise DatasheetError(f"the configuration has no spec row {name}")
    spec = specs[name]
    if ("min" in spec) == ("max" in spec):
        raise DatasheetError(f"spec row {name} has not one bound")
    return ("min", float(spec["min"])) if "min" in spec else ("max", float(spec["max"]))


def place(key, corners):
    """Sorting key of a (corner, at, ...) group: the corner table's order, then the operating point's numbers."""
    point = [(0, float(v), "") if re.fullmatch(NUMBER, v) else (1, 0.0, v) for _, v in key[1]]
    return list(corners).index(key[0]), point


def hold_samples(run, spec_dir, name):
    """Every sample of a mismatch row, by corner and operating point; each group's mean -/+ 3 sigma must be the
    pair that values.csv holds for it."""
    spec = run["specs"].get(name)
    if spec is None:
        raise DatasheetError(f"the configuration has no spec row {name}")
    if name not in run["rows"]:
        raise DatasheetError(f"{spec_dir / 'values.csv'} has no row {name}")
    bench, _, figure_name = spec["figure"].partition(".")
    wanted = spec.get("corners", list(run["corners"]))
    groups = {}
    for (corner, at, statistic, samples), pair in run["rows"][name]["groups"].items():
        if statistic != "3sigma" or samples != spec.get("samples"):
            raise DatasheetError(f"row {name} at '{corner} {at}': not a 3sigma group of {spec.get('samples')} samples")
        if len(pair) != 2:
            raise DatasheetError(f"row {name} at '{corner} {at}': {len(pair)} figures, not mean -/+ 3 sigma")
        figures = sample_figures(spec_dir, bench, figure_name, corner, at, samples)
        low, high = spread(figures)
        if not (np.isclose(low, min(pair), rtol=1e-6) and np.isclose(high, max(pair), rtol=1e-6)):
            raise DatasheetError(f"row {name} at '{corner} {at}': the samples give {low:.4g}..{high:.4g}, values.csv "
                                 f"{min(pair):.4g}..{max(pair):.4g}")
        groups[(corner, at)] = {"figures": figures, "low": low, "high": high}
    missing = [c for c in wanted if not any(key[0] == c for key in groups)]
    if missing:
        raise DatasheetError(f"row {name} has no samples at {', '.join(missing)}")
    return dict(sorted(groups.items(), key=lambda item: place(item[0], run["corners"])))


# ---- the table ----

def format_number(value):
    return f"{value:.4g}"


def at_words(at):
    words = []
    for key, value in at:
        words.append(f"{value} C" if key == "temp" else f"{value} V" if key == "vdd" else f"{key}={value}")
    return " ".join(words)


def corner_table(run):
    """Each row of values.csv with its figures by corner and what table.md prints for it. A row must be printed in
    table.md and measured at each of its corners; a row of table.md with no figure must be printed 'not measured'."""
    specs, rows, corners = run["specs"], run["rows"], run["corners"]
    by_about = {}
    for name, spec in specs.items():
        by_about.setdefault(spec.get("about", name), []).append(name)
        if "about" in spec:
            by_about.setdefault(name, []).append(name)
    printed = {}
    for line in run["table"]:
        names = by_about.get(line["Row"], [])
        if len(names) != 1:
            raise DatasheetError(f"{run['folder'] / 'table.md'}: row '{line['Row']}' matches {len(names)} spec rows "
                                 f"of {run['config']}, not one")
        printed[names[0]] = line
    table = []
    for name, row in rows.items():
        if name not in printed:
            raise DatasheetError(f"{run['folder'] / 'table.md'} prints no row {name}")
        spec = specs.get(name)
        if spec is None:
            raise DatasheetError(f"row {name} of {run['folder'] / 'values.csv'} is not in {run['config']}")
        line = printed[name]
        wanted = spec.get("corners", list(corners))
        cells = {}
        for corner in corners:
            groups = sorted(((key, figures) for key, figures in row["groups"].items() if key[0] == corner),
                            key=lambda item: place(item[0], corners))
            if corner in wanted and not groups:
                raise DatasheetError(f"row {name} has no figure at {corner}")
            parts = []
            for (_, at, statistic, _), figures in groups:
                if statistic == "3sigma":
                    if len(figures) != 2:
                        raise DatasheetError(f"row {name} at {corner} {at_words(at)}: {len(figures)} figures, not 2")
                    text = f"{format_number(min(figures))} .. {format_number(max(figures))}"
                else:
                    text = " / ".join(format_number(f) for f in figures)
                parts.append(f"{at_words(at)}: {text}" if at else text)
            cells[corner] = "; ".join(parts) if parts else "-"
        if not line["Worst"]:
            raise DatasheetError(f"{run['folder'] / 'table.md'}: row {name} has no worst figure ({line['Status']})")
        table.append({"name": name, "limit": line["Limit"], "cells": cells, "worst": line["Worst"],
                      "where": line["Where"], "least": line["Least"], "greatest": line["Greatest"],
                      "unit": row["unit"], "netlist": " / ".join(row["netlists"]), "status": line["Status"],
                      "statistic": any(key[2] for key in row["groups"])})
    # a row that signoff prints as not measured has no line in values.csv: it stands in the table as such
    for name, line in printed.items():
        if name in rows:
            continue
        if not line["Status"].startswith("not measured"):
            raise DatasheetError(f"{run['folder'] / 'values.csv'} has no figure for row {name} ({line['Status']})")
        table.append({"name": name, "limit": line["Limit"], "cells": {corner: "not measured" for corner in corners},
                      "worst": "", "where": "", "least": "", "greatest": "", "unit": line["Unit"], "netlist": "",
                      "status": line["Status"], "statistic": False})
    return table


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def rows_markdown(data, build, run=None):
    corners = list(data["corners"])
    source = f"{run} (its sign-off folder {relative(build)}, sram and tile)" if run else \
        f"the sign-off run in {relative(build)} (sram and tile)"
    lines = [f"Generated by scripts/plot_datasheet.py from {source}; do not edit: run "
             f"`make datasheet BUILD=...` on a whole sign-off run again.", "",
             "# Rows by corner", "",
             "Each row's figure at each corner as values.csv holds it. For a mismatch row (30 samples) a corner shows "
             "mean - 3 sigma .. mean + 3 sigma at each operating point; signoff judges mean - 3 sigma against a "
             "lower limit. Worst, where, least and greatest are as signoff's spec/table.md prints them; netlist is "
             "values.csv's column.", ""]
    for name, config in (("sram", SRAM_CONFIG), ("tile", TILE_CONFIG)):
        lines += [f"## {relative(config)}", ""]
        header = ["row", "limit", *corners, "worst", "where", "least", "greatest", "unit", "netlist", "status"]
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        for row in data["table"][name]:
            cells = [row["name"], row["limit"], *[row["cells"][c] for c in corners], row["worst"], row["where"],
                     row["least"], row["greatest"], row["unit"], row["netlist"], row["status"]]
            lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
        lines.append("")
    return "\n".join(lines)


# ---- the plots ----

def save(figure, path):
    """The figure as a PNG of at most 256 colours, to keep it small."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)


def plot_access(data, path, plt):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    top = 0.0
    for index, (corner, access) in enumerate(data["access"].items()):
        colour = colours[index % len(colours)]
        where = data["corners"][corner]
        axis.plot(access["vdd"], access["model_ns"], color=colour, label=f"{corner}: model at {where['temp']:g} C")
        axis.plot(where["vdd"], access["read_ns"], "o", color=colour, ms=7)
        axis.plot(where["vdd"], access["column_ns"], "s", color=colour, ms=9, mfc="none", mew=1.5)
        top = max(top, access["model_ns"].max(), access["read_ns"], access["column_ns"])
    read_words = netlist_words(sorted({a["read_netlist"] for a in data["access"].values()}))
    column_words = netlist_words(sorted({a["column_netlist"] for a in data["access"].values()}))
    axis.plot([], [], "o", color="0.3", label=f"transistors ({read_words}): read bench's column")
    axis.plot([], [], "s", color="0.3", mfc="none", mew=1.5,
              label=f"transistors ({column_words}): model bench's column")
    _, limit = data["access_limit"]
    if limit <= LIMIT_SCALE * top:
        axis.axhline(limit, color="tab:red", ls="--", lw=1, label=f"limit {limit:g} ns")
        axis.set_ylim(0, 1.1 * limit)
        title = f"Read access, RWL rise to sense output (limit {limit:g} ns)"
    else:
        axis.set_ylim(0, 1.15 * top)
        title = f"Read access, RWL rise to sense output (limit {limit:g} ns, above the scale)"
    axis.set_xlabel("supply VDD (V)")
    axis.set_ylabel("read access (ns)")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_sleep(data, path, plt):
    figure, axes = plt.subplots(1, len(data["sleep"]), figsize=FIGURE_SIZE, sharey=True)
    colours = {vdd: colour for vdd, colour in zip(SLEEP_SUPPLIES, ("tab:blue", "tab:green", "tab:red"))}
    bench = data["sleep_bench"]
    for axis, (corner, sleep) in zip(np.atleast_1d(axes), data["sleep"].items()):
        for vdd, (temps, deep, light) in sleep["curves"].items():
            axis.semilogy(temps, deep, color=colours[vdd], lw=1.2, label=f"model, deep, {vdd:g} V")
            axis.semilogy(temps, light, color=colours[vdd], lw=1.0, ls="--", label=f"model, light, {vdd:g} V")
        for t, v, deep, light in sleep["fit"]:
            colour = colours[v]
            axis.plot(t, deep, "o", color=colour, ms=5)
            axis.plot(t, light, "^", color=colour, ms=5)
        for (t, v, deep, light), (_, _, model_deep, model_light) in zip(sleep["check"], sleep["check_model"]):
            axis.plot(t, deep, "D", color="k", mfc="none", ms=7)
            axis.plot(t, light, "v", color="k", mfc="none", ms=7)
            axis.plot([t, t], [model_deep, model_light], "_", color="k", ms=10)
            axis.annotate(f"{v:g} V", (t, deep), textcoords="offset points", xytext=(6, -10), fontsize=7)
        if corner == bench["corner"]:
            axis.plot(bench["temp"], bench["pa"], "*", color=colours.get(bench["vdd"], "k"), mec="k", ms=13)
        axis.set_title(f"{corner}: {sleep['process']} process; tile points on the "
                       f"{netlist_words([sleep['netlist']])}", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("sleep current per bit (pA)")
    handles = [plt.Line2D([], [], color=colours[v], label=f"{v:g} V") for v in SLEEP_SUPPLIES]
    handles += [plt.Line2D([], [], color="0.3", label="model, deep"),
                plt.Line2D([], [], color="0.3", ls="--", label="model, light"),
                plt.Line2D([], [], ls="", marker="o", color="0.3", label="tile, deep: fit point"),
                plt.Line2D([], [], ls="", marker="^", color="0.3", label="tile, light: fit point"),
                plt.Line2D([], [], ls="", marker="D", color="k", mfc="none", label="tile, deep: check point"),
                plt.Line2D([], [], ls="", marker="v", color="k", mfc="none", label="tile, light: check point"),
                plt.Line2D([], [], ls="", marker="_", color="k", ms=10, label="model at a check point"),
                plt.Line2D([], [], ls="", marker="*", color="0.5", mec="k", ms=11,
                           label=f"leak bench, whole array ({netlist_words([bench['netlist']])}), deep")]
    figure.legend(handles=handles, fontsize=7, loc="lower center", ncol=4, frameon=False)
    figure.suptitle("Sleep current per bit: the model and the transistors", fontsize=10)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    save(figure, path)
    plt.close(figure)


def dot_offsets(figures, bin_width, step=0.05):
    """Horizontal offsets of a dot plot: the figures falling in one bin of the value axis sit side by side."""
    bins = np.round(np.asarray(figures) / bin_width)
    offsets = np.zeros(len(bins))
    for value in np.unique(bins):
        where = np.flatnonzero(bins == value)
        offsets[where] = (np.arange(len(where)) - (len(where) - 1) / 2) * step
    return offsets


def plot_hold(data, path, plt):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    labels = []
    kind, limit = data["hold_limit"]
    every = np.concatenate([g["figures"] for g in data["hold"].values()])
    bin_width = max(float(np.ptp(every)) / 40, 1e-9)
    for index, ((corner, at), group) in enumerate(data["hold"].items()):
        figures = np.asarray(group["figures"])
        axis.plot(index + dot_offsets(figures, bin_width), figures, "o", color="tab:blue", ms=3, alpha=0.8)
        judged, other = ("low", "high") if kind == "min" else ("high", "low")
        axis.plot([index - 0.35, index + 0.35], [group[judged]] * 2, color="k", lw=1.5)
        axis.plot([index - 0.35, index + 0.35], [group[other]] * 2, color="0.5", lw=1)
        labels.append(f"{corner}\n{at_words(at)}")
    axis.axhline(limit, color="tab:red", ls="--", lw=1)
    axis.plot([], [], "o", color="tab:blue", ms=3, label="one mismatch sample")
    signs = ("-", "+") if kind == "min" else ("+", "-")
    axis.plot([], [], color="k", lw=1.5, label=f"mean {signs[0]} 3 sigma (judged)")
    axis.plot([], [], color="0.5", lw=1, label=f"mean {signs[1]} 3 sigma")
    axis.plot([], [], color="tab:red", ls="--", lw=1, label=f"limit {limit:g} mV")
    axis.set_xticks(range(len(labels)), labels, fontsize=7)
    axis.set_ylim(0, None)
    axis.set_ylabel("deep-sleep hold SNM (mV)")
    counts = sorted({len(g["figures"]) for g in data["hold"].values()})
    axis.set_title(f"Deep-sleep hold margin, {'/'.join(map(str, counts))} mismatch samples per point "
                   f"({data['hold_netlist']})", fontsize=10)
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--build", required=True, help="the sign-off folder holding sram/ and tile/")
    parser.add_argument("--plots", default=str(ROOT / "docs" / "plots"))
    parser.add_argument("--rows", default=str(ROOT / "docs" / "datasheet_rows.md"))
    parser.add_argument("--run", help="names the run in the rows' header, e.g. its command and commit")
    parser.add_argument("--work", default=str(ROOT / "build" / "datasheet"), help="the model sweeps' CSV files")
    arguments = parser.parse_args()
    try:
        data = gather(arguments.build, arguments.work)
        text = rows_markdown(data, arguments.build, arguments.run)
    except (DatasheetError, OSError, subprocess.TimeoutExpired) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)
    plot_access(data, plots / "read_access.png", plt)
    plot_sleep(data, plots / "sleep_current.png", plt)
    plot_hold(data, plots / "hold_spread.png", plt)
    Path(arguments.rows).write_text(text)
    for name in ("read_access.png", "sleep_current.png", "hold_spread.png"):
        print(f"wrote {plots / name}", file=sys.stderr)
    print(f"wrote {arguments.rows}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
