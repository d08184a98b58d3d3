#!/usr/bin/env python3
"""The model bench at signoff's corner: block simulations (benches/model/*.sp) give the real-number model's
parameters, the model runs in Icarus (benches/model/model_tb.sv), and the transistors' read column (benches/read.sp,
its first read) gives the access time that the model's is compared with, both from RWL rise to sense output. The
deep-sleep current per bit is fitted over temperature and supply and checked at two points the fit did not use; the
periphery's, powered (light sleep) and powered down (deep sleep), is fitted the same way, and the powered-down
periphery's release to ISO falling is the deep wake's power-up. Prints the figures; exits 1 where a run fails. Logs
and decks stay in $SIGNOFF_DIR."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from vhr import state  # noqa: E402
from vhr.waves import WaveError, read_columns  # noqa: E402
from wake_run import compose, simulate  # noqa: E402

MODEL = ROOT / "model" / "vhr_sram_model.sv"
CTRL = ROOT / "rtl" / "vhr_ctrl.sv"
TB = ROOT / "benches" / "model" / "model_tb.sv"
# the tile's fit grid (benches/model/tile_sleep.sp) and the two points the fit leaves out; model_tb.sv evaluates
# the model at the same two
FIT_TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0)
FIT_SUPPLIES = (1.08, 1.2, 1.32)
CHECK_POINTS = ((0.0, 1.14), (60.0, 1.26))
# the periphery's grid (benches/model/periph.sp, powered; benches/model/periph_deep.sp, powered down)
PERIPH_TEMPS = (-40.0, -8.75, 22.5, 53.75, 85.0)
# periph_deep.sp's checks of the deep state at each point: DS, ISO, HDRG, SLP, PARK, LIGHT_N, RDY, VDDP, RSTI_N,
# 32 write bitlines, 16 Q, 16 read bitlines, 32 wordlines
DEEP_HIGH = ("ds", "iso", "hdrg", "slp", "park", "light_n", *(f"wbl{b}" for b in range(16)),
             *(f"wblb{b}" for b in range(16)))
DEEP_LOW = ("rdy", "vddp", "rsti_n", *(f"q{b}" for b in range(16)), *(f"rbl{b}" for b in range(16)),
            *(f"rwl{r}" for r in range(16)), *(f"wwl{r}" for r in range(16)))
DEEP_CHECKS = len(DEEP_HIGH) + len(DEEP_LOW)
# the corner's state sweep in periph_deep.sp, which model_run.py ends at the corner's temperature
STATE_SWEEP = re.compile(r"^dc temp 22\.5 \S+ \S+$", re.MULTILINE)
STATE_START_C = 22.5
STATE_STEPS = 8
# the clock periods at which model_tb.sv prints the model's wake
WAKE_PERIODS = {"10": 10.0, "12p5": 12.5, "20": 20.0}
# the tile's columns are 4 wide: a row's read wordline crosses four tiles
TILES_PER_ROW = 4
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


# ---- reading the decks' echoed lines ----

def echoed(log, key, count=None):
    """The numbers of every line "key n1 n2 ..." in a log; fails where none (or not `count` numbers) is found."""
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == key:
            try:
                values = [float(part) for part in parts[1:]]
            except ValueError:
                raise WaveError(f"{key}: not a number in '{line.strip()}' (a failed measure)") from None
            if count is not None and len(values) != count:
                raise WaveError(f"{key}: {len(values)} numbers where {count} were expected in '{line.strip()}'")
            rows.append(values)
    if not rows:
        raise WaveError(f"no line '{key}' in the log")
    return rows


def one(log, key):
    rows = echoed(log, key, 1)
    if len(rows) != 1:
        raise WaveError(f"{key} printed {len(rows)} times")
    return rows[0][0]


def meas(log, name):
    """A .meas result "name = value" from an ngspice log; fails where it is missing or failed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}", log, re.MULTILINE | re.IGNORECASE)
    if re.search(rf"^\s*\.?meas\S*\s+\S+\s+{re.escape(name)}\b.*failed", log, re.MULTILINE | re.IGNORECASE):
        raise WaveError(f"the measure {name} failed")
    if len(found) != 1:
        raise WaveError(f"the measure {name} gave {len(found)} values")
    return float(found[0])


# ---- the read path ----

def crossing(v, y, level):
    """The first v, in increasing v, at which y crosses level (linear between points); fails where it never does."""
    v, y = np.asarray(v, float), np.asarray(y, float)
    order = np.argsort(v)
    v, y = v[order], y[order]
    above = y > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise WaveError(f"the curve never crosses {level:g}")
    k = changes[0]
    return float(v[k] + (level - y[k]) * (v[k + 1] - v[k]) / (y[k + 1] - y[k]))


def effective_current(v, i, v_low, v_high):
    """The constant current that moves a fixed capacitance from v_high down to v_low in the same time as the
    measured I(V): (v_high - v_low) / integral dV / I. Fails where the sweep does not cover the range or the current
    is not positive in it (the keeper would then hold the bitline)."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    order = np.argsort(v)
    v, i = v[order], i[order]
    if v_high <= v_low:
        raise WaveError("the swing is empty")
    if v[0] > v_low + 1e-9 or v[-1] < v_high - 1e-9:
        raise WaveError(f"the current sweep {v[0]:g}..{v[-1]:g} V does not cover {v_low:g}..{v_high:g} V")
    grid = np.linspace(v_low, v_high, 201)
    current = np.interp(grid, v, i)
    if np.any(current <= 0):
        raise WaveError("the net read current is not positive across the swing")
    return float((v_high - v_low) / np.trapezoid(1.0 / current, grid))


def mean_capacitance(bias, c, v_low, v_high):
    """The charge per volt between v_low and v_high: the mean of C(V) over the swing, from small-signal points."""
    bias, c = np.asarray(bias, float), np.asarray(c, float)
    order = np.argsort(bias)
    bias, c = bias[order], c[order]
    if len(bias) < 2 or bias[0] > v_low + 1e-9 or bias[-1] < v_high - 1e-9:
        raise WaveError(f"the capacitance points do not cover {v_low:g}..{v_high:g} V")
    if np.any(c <= 0):
        raise WaveError("a bitline capacitance is not positive")
    grid = np.linspace(v_low, v_high, 201)
    return float(np.trapezoid(np.interp(grid, bias, c), grid) / (v_high - v_low))


def access_error_pct(model_ns, column_ns):
    if not (column_ns > 0 and model_ns > 0):
        raise WaveError(f"an access time is not positive: model {model_ns}, column {column_ns}")
    return abs(model_ns - column_ns) / column_ns * 100.0


# ---- sleep current ----

# I(T, V) = exp(f0 + fT dT + fV dV) + exp(s0 + sT dT + sV dV) pA about (t_fit, v_fit): a floor (gate tunnelling
# and junctions, slow in T, steep in V) and the off devices' subthreshold exponential (steep in T). Tried on the
# tile's points at the five corners: ln I quadratic in T missed its own points by up to 17.5 %, ln I with a cubic
# term by 7.2 %, a floor flat in T by 15.8 % (the floor itself rises about 0.9 %/C); this form by 3.9 %.
LEAK_TERMS = ("F0", "FT", "FV", "S0", "ST", "SV")
# starting points of the fit: floor's T slope, exponential's T slope (1/C), floor's share at the centre
LEAK_STARTS = [(a, b, share) for a in (0.0, 0.01) for b in (0.03, 0.06, 0.1) for share in (0.2, 0.5, 0.8)]


def leak_terms(k, dt, dv):
    return np.exp(k[0] + k[1] * dt + k[2] * dv), np.exp(k[3] + k[4] * dt + k[5] * dv)


def fit_leak(points, t_fit, v_fit):
    """The six coefficients of the floor and the exponential about (t_fit, v_fit): least squares in ln I over
    (T, V, I) points, by Levenberg-Marquardt from each of LEAK_STARTS, the best kept; the term slower in T first.
    Fails where a current is not positive or not a number, where the points do not span four temperatures and two
    supplies, or where the best fit leaves its coefficients unfixed (a Jacobian of rank below six)."""
    points = np.asarray(points, float)
    if points.ndim != 2 or points.shape[1] != 3 or len(points) < 8:
        raise WaveError("the fit needs at least eight (T, V, I) points")
    if not np.all(np.isfinite(points)) or np.any(points[:, 2] <= 0):
        raise WaveError("a sleep current is not positive")
    if len(np.unique(points[:, 0])) < 4 or len(np.unique(points[:, 1])) < 2:
        raise WaveError("the points do not span four temperatures and two supplies")
    dt, dv, y = points[:, 0] - t_fit, points[:, 1] - v_fit, np.log(points[:, 2])

    def residual(k):
        floor, slope = leak_terms(k, dt, dv)
        return np.log(floor + slope) - y

    def jacobian(k):
        floor, slope = leak_terms(k, dt, dv)
        wf, ws = floor / (floor + slope), slope / (floor + slope)
        return np.column_stack([wf, wf * dt, wf * dv, ws, ws * dt, ws * dv])

    best = None
    centre = float(np.exp(np.mean(y)))
    for a, b, share in LEAK_STARTS:
        k = np.array([math.log(share * centre), a, 3.0, math.log((1 - share) * centre), b, 1.0])
        r = residual(k)
        cost, damping = float(r @ r), 1e-3
        for _ in range(2000):
            j = jacobian(k)
            normal = j.T @ j
            with np.errstate(all="ignore"):
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -j.T @ r)
                trial = k + step
                r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                k, r, cost, damping = trial, r_trial, cost_trial, max(damping / 3, 1e-12)
                if np.max(np.abs(step)) < 1e-11:
                    break
            else:
                damping *= 4
                if damping > 1e12:
                    break
        if best is None or cost < best[0]:
            best = (cost, k)
    k = best[1]
    if np.linalg.matrix_rank(jacobian(k)) < 6:
        raise WaveError("the points do not fix the floor and the exponential apart")
    if k[1] > k[4]:
        k = np.concatenate([k[3:], k[:3]])
    return [float(x) for x in k]


def leak_pa(k, t, v, t_fit, v_fit):
    floor, slope = leak_terms(k, t - t_fit, v - v_fit)
    return float(floor + slope)


def grid_rows(rows, temps, supplies, extra=()):
    """Rows (T, V, ...) with T and V rounded as the decks print them, split into the grid's and the extra points';
    fails where a point is missing, repeated or off both."""
    rows = [(round(r[0], 2), round(r[1], 3), *r[2:]) for r in rows]
    keys = [(r[0], r[1]) for r in rows]
    grid = {(t, v) for t in temps for v in supplies}
    wanted = grid | set(extra)
    if len(set(keys)) != len(keys):
        raise WaveError("a point is printed twice")
    if set(keys) != wanted:
        missing = sorted(wanted - set(keys))
        stray = sorted(set(keys) - wanted)
        raise WaveError(f"points missing {missing}, points off the grid {stray}")
    return [r for r in rows if (r[0], r[1]) in grid], {(r[0], r[1]): r for r in rows if (r[0], r[1]) in extra}


def tile_rows(log):
    """The tile's points "leak_point T V I_deep I_light held vgnd_deep vgnd_light": the fit's (T, V, I_deep,
    I_light) and the check points' by (T, V). Fails on a garbled line, a missing or repeated point or a lost cell."""
    rows = echoed(log, "leak_point", 7)
    for t, v, _, _, held, _, _ in rows:
        if held != 32:
            raise WaveError(f"at {t:g} C, {v:g} V the sleeping tiles hold {held:g} of 32 cells")
    fit, check = grid_rows([r[:4] for r in rows], FIT_TEMPS, FIT_SUPPLIES, CHECK_POINTS)
    return fit, check


def periph_rows(log):
    """The periphery's points "periph_point T V I held" as (T, V, I). Fails as tile_rows does, or where an output
    latch holds no value."""
    rows = echoed(log, "periph_point", 4)
    for t, v, _, held in rows:
        if held != 16:
            raise WaveError(f"at {t:g} C, {v:g} V {16 - held:g} of the read columns' output latches hold no value")
    fit, _ = grid_rows([r[:3] for r in rows], PERIPH_TEMPS, FIT_SUPPLIES)
    return fit


def periph_deep_rows(log):
    """The powered-down periphery's points "pdeep_point T V I held vddp_mv" as (T, V, I); fails as periph_rows does,
    or where a point is not in deep sleep (one of DEEP_CHECKS nodes off its level)."""
    rows = echoed(log, "pdeep_point", 5)
    for t, v, _, held, _ in rows:
        if held != DEEP_CHECKS:
            raise WaveError(f"at {t:g} C, {v:g} V {DEEP_CHECKS - held:g} of the periphery's {DEEP_CHECKS} nodes are off "
                            "their deep-sleep levels")
    fit, _ = grid_rows([r[:3] for r in rows], PERIPH_TEMPS, FIT_SUPPLIES)
    return fit


def state_deck(text, temp):
    """periph_deep.sp with its state sweep ended at the corner's temperature, from 22.5 C in STATE_STEPS steps (one
    step of 1 C where the corner is at 22.5 C). Fails where the deck has no such sweep or more than one."""
    if len(STATE_SWEEP.findall(text)) != 1:
        raise WaveError("periph_deep.sp has no single state sweep 'dc temp 22.5 ...'")
    step = (temp - STATE_START_C) / STATE_STEPS if temp != STATE_START_C else 1.0
    return STATE_SWEEP.sub(f"dc temp {STATE_START_C:g} {temp:g} {step:.6g}", text)


def deep_state(values, vdd):
    """The powered-down periphery's settled state at the corner, once every node of DEEP_HIGH is above VDD/2 and
    every node of DEEP_LOW below; the nodes' voltages without the devices' own entries."""
    off = [name for name in DEEP_HIGH if name not in values or not values[name] > vdd / 2]
    off += [name for name in DEEP_LOW if name not in values or not values[name] < vdd / 2]
    if off:
        raise WaveError(f"the periphery's corner state is not in deep sleep: {' '.join(off[:6])}")
    return {name: value for name, value in values.items() if not name.startswith("@")}


def release_iso(log, vdd):
    """SLEEP's release to ISO falling, ns, from periph_wake.sp, which stands only where the run started in deep sleep:
    DS high and VDDP below VDD/2 just before the release."""
    t_ns = one(log, "t_release_iso_ns")
    ds, vddp_mv = echoed(log, "wake_start", 2)[0]
    if not (ds > vdd / 2 and vddp_mv < 500 * vdd):
        raise WaveError(f"the wake did not start in deep sleep: DS {ds:g} V, VDDP {vddp_mv:g} mV")
    if not t_ns > 0:
        raise WaveError(f"ISO fell {t_ns:g} ns from the release, not after it")
    return t_ns


def macro_deep_pa(tile_fit, i_periph_pa, temp, vdd):
    """The block simulations' whole macro in deep sleep at the corner, pA: 256 bits of the tile's deep-sleep point
    there (rows (T, V, I_deep, ...)) and the powered-down periphery's. Fails where the tile has no point at the
    corner or the periphery's current is not positive."""
    at = [r[2] for r in tile_fit if (r[0], r[1]) == (round(temp, 2), round(vdd, 3))]
    if len(at) != 1:
        raise WaveError(f"the tile's points have no single point at the corner, {temp:g} C and {vdd:g} V")
    if not (math.isfinite(i_periph_pa) and i_periph_pa > 0):
        raise WaveError(f"the periphery's deep-sleep current is {i_periph_pa} pA")
    return 256 * at[0] + i_periph_pa


def same_delay(model_ns, block_ns):
    """The model's parameter against the block simulation it was set from."""
    if not (block_ns > 0 and abs(model_ns - block_ns) <= 1e-5 * block_ns):
        raise WaveError(f"the model gives {model_ns} ns where its block simulation gives {block_ns} ns")


def leak_error_pct(fit_pct, heldout_pct):
    """model_leak: the worse of the fit's miss on its own points and the model's on the points the fit left out."""
    for value in (fit_pct, heldout_pct):
        if not (math.isfinite(value) and value >= 0):
            raise WaveError(f"not an error in %: {value}")
    return max(fit_pct, heldout_pct)


def same_equation(model_pa, fit_pa):
    """The model's current at a point (Icarus) against the fit's (Python): the two read the same equation."""
    if not (fit_pa > 0 and abs(model_pa - fit_pa) <= 1e-5 * fit_pa):
        raise WaveError(f"the model gives {model_pa} pA where its fit gives {fit_pa} pA")


def worst_error_pct(pairs):
    """The largest absolute % error of (model, reference) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise WaveError("no points to compare")
    worst = 0.0
    for model, reference in pairs:
        if not reference > 0 or not math.isfinite(model):
            raise WaveError(f"cannot compare {model} with {reference}")
        worst = max(worst, abs(model - reference) / reference * 100.0)
    return worst


# ---- the column's first read ----

def first_read_deck(text, stop_ns=16.0):
    """benches/read.sp cut to its first read (row 5 of column 1 holds 0, column 0 a 1): the transient stops after it
    and only the measures of that read stay. Fails where the deck no longer has the lines it is cut at."""
    keep = ("t_read0", "t_read0_ns", "so_read1_max", "q0_first", "q1_first")
    lines, tran, measures = [], 0, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".tran":
            if len(words) < 3:
                raise WaveError("the read deck's .tran line has no stop time")
            words[2] = f"{stop_ns:g}n"
            lines.append(" ".join(words))
            tran += 1
        elif words and words[0].lower() == ".meas":
            if len(words) > 2 and words[2].lower() in keep:
                lines.append(line)
                measures.add(words[2].lower())
        else:
            lines.append(line)
    if tran != 1 or measures != set(keep):
        raise WaveError(f"the read deck has {tran} .tran lines and the measures {sorted(measures)}")
    return "\n".join(lines) + "\n"


def first_read(log, vdd):
    """The column's access time of its first read, which stands only if both columns read right."""
    t_ns = meas(log, "t_read0_ns")
    if meas(log, "so_read1_max") >= vdd / 2:
        raise WaveError("column 0's sense output rose on a read of 1")
    if meas(log, "q0_first") <= vdd / 2 or meas(log, "q1_first") >= vdd / 2:
        raise WaveError("the column's first read gave the wrong Q")
    return t_ns


# ---- the model ----

def defparams(parameters):
    return "".join(f"defparam u.{name} = {value:.9g};\n" for name, value in parameters.items())


def read_defparams(text):
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*defparam\s+u\.(\w+)\s*=\s*{NUMBER}\s*;\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
        elif line.strip():
            raise WaveError(f"not a parameter line: {line.strip()}")
    if not values:
        raise WaveError("no parameters")
    return values


def run_model(run, parameters):
    (run / "model_params.svh").write_text(defparams(parameters))
    binary = run / "model_tb.vvp"
    log = run / "model_tb.log"
    with log.open("w") as output:
        compiled = subprocess.run(["iverilog", "-g2012", "-DMODEL_PARAMS", f"-I{run}", "-o", str(binary), str(CTRL),
                                   str(MODEL), str(TB)], stdout=output, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise WaveError(f"Icarus could not compile the model, see {log}")
        result = subprocess.run(["vvp", "-n", str(binary)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=300)
        output.write(result.stdout)
    if result.returncode != 0:
        raise WaveError(f"the model's testbench failed, see {log}")
    return result.stdout


def model_figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^(\w+)\s*=\s*{NUMBER}\s*$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    checks = {mode: [[float(x) for x in row]
                     for row in re.findall(rf"^i_{mode}_check\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s*$", text, re.MULTILINE)]
              for mode in ("deep", "light")}
    wake = [f"t_wake_{mode}_{tag}_ns" for mode in ("deep", "light") for tag in WAKE_PERIODS]
    for name in ("model_failures", "t_access_model_ns", "t_clk_q_ns", "t_wake_deep_ns", "t_wake_light_ns",
                 "wake_rises_deep", "wake_rises_light", "t_clk_max_deep_ns", "t_clk_max_light_ns", *wake,
                 "t_release_iso_model_ns", "t_release_iso_seq_ns", "i_macro_deep_model_na", "i_sleep_deep_tb_na"):
        if name not in values:
            raise WaveError(f"the model's testbench printed no {name}")
    if values["model_failures"] != 0:
        raise WaveError(f"the model failed {values['model_failures']:g} of its behaviour checks")
    if values["t_access_model_ns"] <= 0:
        raise WaveError("the model's read gave no sense output")
    return values, checks


# ---- the run ----

def run_model_bench():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    figures = {}

    def deck(name):
        return simulate(compose(f"benches/model/{name}.sp", run, header, netlist), run)

    # bitline: net read current against the keeper over the swing, capacitance over the swing, wordline's load
    column = deck("column")
    names, data = read_columns(run / "column_dc.txt", least_rows=10)
    rbl, i_net, so = data[:, 0], data[:, 1], data[:, 3]
    v_trip_column = crossing(rbl, so, vdd / 2)
    i_read = effective_current(rbl, i_net, v_trip_column, vdd)
    c_points = np.array(echoed(column, "c_rbl_point", 2))
    c_rbl = mean_capacitance(c_points[:, 0], c_points[:, 1], v_trip_column, vdd)
    c_rwl_tile = one(column, "c_rwl_tile_ff")
    i_supply = np.array(echoed(column, "i_read_supply", 2))
    di_dv = float(np.polyfit(i_supply[:, 0], i_supply[:, 1], 1)[0]) * 1e6

    # sense inverter: trip point, then its delay and the latch's on a bitline falling at the read's slope there
    slope = float(np.interp(v_trip_column, rbl, i_net)) / (c_rbl * 1e-15)
    (run / "model_ramp.sp").write_text(f".param t_ramp = {vdd / slope:.6e}\n.param c_rbl = {c_rbl:.6e}f\n")
    sense = deck("sense")
    v_trip = one(sense, "v_trip_v")
    t_sense = one(sense, "t_sense_ns")
    t_latch = one(sense, "t_latch_ns")
    v_kick = one(sense, "v_kick_v")

    # wordline
    (run / "model_loads.sp").write_text(f".param c_rwl_row = {TILES_PER_ROW * c_rwl_tile:.6e}f\n")
    wl = deck("wl")
    t_wl = one(wl, "t_wl_ns")
    t_rise = one(wl, "t_rwl_rise_ns")

    # sleep currents, wake
    tile = deck("tile_sleep")
    t_vgnd = one(tile, "t_vgnd_ns")
    fit_rows, check_rows = tile_rows(tile)
    deep = fit_leak([(r[0], r[1], r[2]) for r in fit_rows], temp, vdd)
    light = fit_leak([(r[0], r[1], r[3]) for r in fit_rows], temp, vdd)

    ctrl = deck("ctrl")
    asleep = echoed(ctrl, "ctrl_asleep", 3)[0]
    if not (asleep[0] > vdd / 2 and asleep[1] < vdd / 2 and asleep[2] > vdd / 2):
        raise WaveError("the controller did not reach deep sleep (SLP, RDY, LIGHT_N)")
    t_slp = one(ctrl, "t_slp_ns")
    periph_points = periph_rows(deck("periph"))
    periph = fit_leak(periph_points, temp, vdd)

    # the periphery powered down: its points, and its settled state at the corner, from which SLEEP is released
    text = state_deck((ROOT / "benches" / "model" / "periph_deep.sp").read_text(), temp)
    pdeep_log = simulate(compose("benches/model/periph_deep.sp", run, header, netlist, text), run)
    pdeep_points = periph_deep_rows(pdeep_log)
    pdeep = fit_leak(pdeep_points, temp, vdd)
    corner_state = deep_state(state.last_values(run / "periph_deep_state.txt", sweep="temp-sweep"), vdd)
    i_pdeep_corner = one(pdeep_log, "pdeep_corner_pa")
    (run / "periph_deep_state.sp").write_text("\n".join(state.ic_lines(corner_state)) + "\n")
    t_release_iso = release_iso(deck("periph_wake"), vdd)

    fit_errors = {
        "deep": worst_error_pct((leak_pa(deep, r[0], r[1], temp, vdd), r[2]) for r in fit_rows),
        "light": worst_error_pct((leak_pa(light, r[0], r[1], temp, vdd), r[3]) for r in fit_rows),
        "periph": worst_error_pct((leak_pa(periph, r[0], r[1], temp, vdd), r[2]) for r in periph_points),
        "pdeep": worst_error_pct((leak_pa(pdeep, r[0], r[1], temp, vdd), r[2]) for r in pdeep_points),
    }

    # the transistors' column, its first read
    read = run / "read_first.sp"
    composed = compose("benches/read.sp", run, header, netlist)
    read.write_text(first_read_deck(composed.read_text()))
    t_access_column = first_read(simulate(read, run), vdd)

    # the model at this corner
    parameters = {"VDD": vdd, "TEMP_C": temp, "V_FIT": vdd, "T_FIT_C": temp, "C_RBL_FF": c_rbl,
                  "V_TRIP_FRAC": v_trip / vdd, "V_KICK_V": v_kick, "I_READ_UA": i_read * 1e6, "DI_READ_DV": di_dv,
                  "T_SENSE_NS": t_sense, "T_RISE_NS": t_rise, "T_WL_NS": t_wl, "T_LATCH_NS": t_latch, "T_VGND_NS": t_vgnd,
                  "T_SLP_NS": t_slp, "T_DEEP_ISO_NS": t_release_iso}
    for prefix, k in (("DEEP", deep), ("LIGHT", light), ("PERIPH", periph), ("PDEEP", pdeep)):
        parameters.update({f"{prefix}_{term}": value for term, value in zip(LEAK_TERMS, k)})
    values, checks = model_figures(run_model(run, parameters))
    heldout = {}
    for mode, k, column in (("deep", deep, 2), ("light", light, 3)):
        points = [(round(t, 1), round(v, 3), i) for t, v, i in checks[mode]]
        if sorted((t, v) for t, v, _ in points) != sorted(CHECK_POINTS):
            raise WaveError(f"the model's testbench evaluated other {mode} check points than the tile's")
        for t, v, i in points:
            same_equation(i, leak_pa(k, t, v, temp, vdd))
        heldout[mode] = worst_error_pct((i, check_rows[(t, v)][column]) for t, v, i in points)

    # the whole macro in deep sleep: the model (Icarus) against its fits (Python) and against the block simulations'
    # own figure at the corner, 256 bits of the tile's and the powered-down periphery's
    i_macro_deep_fit = 256 * leak_pa(deep, temp, vdd, temp, vdd) + leak_pa(pdeep, temp, vdd, temp, vdd)
    same_equation(values["i_macro_deep_model_na"] * 1e3, i_macro_deep_fit)
    same_equation(values["i_sleep_deep_tb_na"] * 1e3, i_macro_deep_fit)
    same_delay(values["t_release_iso_model_ns"], t_release_iso)
    i_macro_deep_sim = macro_deep_pa(fit_rows, i_pdeep_corner, temp, vdd)
    figures["i_macro_deep_model_na"] = values["i_macro_deep_model_na"]
    figures["i_macro_deep_sim_na"] = i_macro_deep_sim / 1e3
    figures["i_macro_deep_err_pct"] = worst_error_pct([(values["i_macro_deep_model_na"] * 1e3, i_macro_deep_sim)])
    figures["i_array_deep_sim_na"] = (i_macro_deep_sim - i_pdeep_corner) / 1e3
    figures["i_periph_deep_sim_na"] = i_pdeep_corner / 1e3
    figures["i_periph_deep_model_na"] = leak_pa(pdeep, temp, vdd, temp, vdd) / 1e3
    figures["pdeep_fit_err_pct"] = fit_errors["pdeep"]
    figures["t_release_iso_model_ns"] = values["t_release_iso_model_ns"]
    figures["t_release_iso_seq_ns"] = values["t_release_iso_seq_ns"]
    figures["access_err_pct"] = access_error_pct(values["t_access_model_ns"], t_access_column)
    figures["t_access_model_ns"] = values["t_access_model_ns"]
    figures["t_access_column_ns"] = t_access_column
    figures["leak_err_pct"] = leak_error_pct(fit_errors["deep"], heldout["deep"])
    figures["leak_fit_err_pct"] = fit_errors["deep"]
    figures["leak_heldout_err_pct"] = heldout["deep"]
    figures["light_fit_err_pct"] = fit_errors["light"]
    figures["light_heldout_err_pct"] = heldout["light"]
    figures["periph_fit_err_pct"] = fit_errors["periph"]
    figures.update({"c_rbl_ff": c_rbl, "v_trip_v": v_trip, "v_kick_v": v_kick, "i_read_ua": i_read * 1e6, "di_read_dv_ua": di_dv,
                    "t_sense_ns": t_sense, "t_rwl_rise_ns": t_rise, "t_wl_ns": t_wl, "t_latch_ns": t_latch, "t_vgnd_ns": t_vgnd,
                    "t_slp_ns": t_slp, "c_rwl_row_ff": TILES_PER_ROW * c_rwl_tile,
                    "t_clk_q_model_ns": values["t_clk_q_ns"], "t_wake_deep_model_ns": values["t_wake_deep_ns"],
                    "t_wake_light_model_ns": values["t_wake_light_ns"],
                    **{f"t_wake_{mode}_{tag}_ns": values[f"t_wake_{mode}_{tag}_ns"]
                       for mode in ("deep", "light") for tag in WAKE_PERIODS},
                    "wake_rises_deep": values["wake_rises_deep"], "wake_rises_light": values["wake_rises_light"],
                    "t_clk_max_deep_ns": values["t_clk_max_deep_ns"],
                    "t_clk_max_light_ns": values["t_clk_max_light_ns"],
                    "i_deep_bit_pa": leak_pa(deep, temp, vdd, temp, vdd),
                    "i_light_bit_pa": leak_pa(light, temp, vdd, temp, vdd),
                    "i_periph_sleep_pa": leak_pa(periph, temp, vdd, temp, vdd)})
    for prefix, k in (("deep", deep), ("light", light), ("periph", periph), ("pdeep", pdeep)):
        figures.update({f"{prefix}_{term.lower()}": value for term, value in zip(LEAK_TERMS, k)})
    return figures


def main():
    try:
        figures = run_model_bench()
    except (WaveError, KeyError, ValueError, OSError, subprocess.TimeoutExpired, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
