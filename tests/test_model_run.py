import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from vhr.waves import WaveError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("model_run", BENCHES / "model_run.py")
model_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_run)

VDD = 1.2


# ---- read path ----

def test_effective_current_of_a_constant_current_is_that_current():
    v = np.linspace(0.3, 1.2, 91)
    assert model_run.effective_current(v, np.full_like(v, 40e-6), 0.6, 1.2) == pytest.approx(40e-6, rel=1e-9)


def test_effective_current_is_the_harmonic_mean_over_the_swing():
    # I = g V: the time is C ln(vh / vl) / g, so the effective current is g (vh - vl) / ln(vh / vl)
    v = np.linspace(0.3, 1.2, 901)
    g = 50e-6
    expected = g * 0.6 / math.log(1.2 / 0.6)
    assert model_run.effective_current(v, g * v, 0.6, 1.2) == pytest.approx(expected, rel=1e-4)
    # the arithmetic mean (0.9 g) would be 4 % high: the harmonic mean is what the test pins
    assert model_run.effective_current(v, g * v, 0.6, 1.2) < 0.88 * g


def test_effective_current_reads_the_sweep_in_either_order():
    v = np.linspace(0.3, 1.2, 91)
    i = 20e-6 + 30e-6 * v
    assert model_run.effective_current(v[::-1], i[::-1], 0.6, 1.2) == pytest.approx(
        model_run.effective_current(v, i, 0.6, 1.2), rel=1e-12)


def test_effective_current_fails_off_its_sweep_or_with_the_keeper_winning():
    v = np.linspace(0.7, 1.2, 51)
    with pytest.raises(WaveError):
        model_run.effective_current(v, np.full_like(v, 1e-5), 0.6, 1.2)
    v = np.linspace(0.3, 1.2, 91)
    with pytest.raises(WaveError):
        model_run.effective_current(v, 1e-5 * (v - 0.8), 0.6, 1.2)


def test_mean_capacitance_is_the_charge_per_volt():
    bias = np.linspace(0.48, 1.2, 7)
    assert model_run.mean_capacitance(bias, np.full_like(bias, 22.0), 0.6, 1.2) == pytest.approx(22.0)
    # C = 10 + 10 V: mean over 0.6..1.2 is 10 + 10 * 0.9
    assert model_run.mean_capacitance(bias, 10 + 10 * bias, 0.6, 1.2) == pytest.approx(19.0, rel=1e-6)
    with pytest.raises(WaveError):
        model_run.mean_capacitance(bias, 10 + 10 * bias, 0.4, 1.2)
    with pytest.raises(WaveError):
        model_run.mean_capacitance(bias, -np.ones_like(bias), 0.6, 1.2)


def test_crossing_finds_the_trip_of_a_falling_output():
    v = np.linspace(0, 1.2, 121)
    so = np.where(v < 0.7, 1.2, 0.0)  # the sense output falls as the bitline rises past 0.7 V
    assert model_run.crossing(v, so, 0.6) == pytest.approx(0.695, abs=0.006)
    assert model_run.crossing(v[::-1], so[::-1], 0.6) == pytest.approx(0.695, abs=0.006)
    with pytest.raises(WaveError):
        model_run.crossing(v, np.zeros_like(v), 0.6)


def test_access_error_is_taken_against_the_column():
    assert model_run.access_error_pct(0.55, 0.50) == pytest.approx(10.0)
    assert model_run.access_error_pct(0.50, 0.55) == pytest.approx(100 * 0.05 / 0.55)
    with pytest.raises(WaveError):
        model_run.access_error_pct(0.5, 0.0)


# ---- sleep current ----

def synthetic(k, t_fit=27.0, v_fit=1.2, temps=(-40, -10, 27, 55, 85)):
    return [(t, v, model_run.leak_pa(k, t, v, t_fit, v_fit)) for t in temps for v in (1.08, 1.2, 1.32)]


def quadratic_miss_pct(points, t_fit, v_fit):
    """The worst miss of the former form, ln I quadratic in T with a dT dV term, on its own points."""
    points = np.asarray(points, float)
    dt, dv = points[:, 0] - t_fit, points[:, 1] - v_fit
    matrix = np.column_stack([np.ones_like(dt), dt, dt * dt, dv, dt * dv])
    k, *_ = np.linalg.lstsq(matrix, np.log(points[:, 2]), rcond=None)
    return float(np.max(np.abs(np.exp(matrix @ k) - points[:, 2]) / points[:, 2]) * 100)


def fit_miss_pct(points, t_fit, v_fit):
    k = model_run.fit_leak(points, t_fit, v_fit)
    return model_run.worst_error_pct((model_run.leak_pa(k, t, v, t_fit, v_fit), i) for t, v, i in points)


def test_leak_equation_is_the_floor_plus_the_exponential():
    # 2 pA floor and 1 pA exponential at the centre, 0.03 /C, 3 /V: at 50 C, 1.2 V the exponential is e^0.69
    k = [math.log(2.0), 0.0, 3.0, 0.0, 0.03, 0.0]
    assert model_run.leak_pa(k, 27.0, 1.2, 27.0, 1.2) == pytest.approx(3.0)
    assert model_run.leak_pa(k, 27.0 + math.log(2) / 0.03, 1.2, 27.0, 1.2) == pytest.approx(4.0)
    assert model_run.leak_pa(k, 27.0, 1.3, 27.0, 1.2) == pytest.approx(2.0 * math.exp(0.3) + 1.0)


def test_flat_floor_meeting_an_exponential_fails_the_quadratic_and_fits_the_new_form():
    # a tunnelling floor flat in T, steep in V, under a subthreshold exponential of 8 %/C that crosses it at 40 C
    k = [math.log(1.0), 0.0, 4.0, math.log(1.0) - 0.08 * 40, 0.08, 0.5]
    points = synthetic(k, -40.0, 1.08)
    assert quadratic_miss_pct(points, -40.0, 1.08) > 15.0
    assert fit_miss_pct(points, -40.0, 1.08) < 2.0
    assert model_run.fit_leak(points, -40.0, 1.08) == pytest.approx(k, rel=1e-4, abs=1e-6)


def test_fit_recovers_known_coefficients_with_the_floor_first():
    k = [1.9, 0.009, 4.1, -0.1, 0.05, -0.4]
    assert model_run.fit_leak(synthetic(k), 27.0, 1.2) == pytest.approx(k, rel=1e-4, abs=1e-6)
    # the same curve with its terms given the other way round comes back floor first
    swapped = k[3:] + k[:3]
    assert model_run.fit_leak(synthetic(swapped), 27.0, 1.2) == pytest.approx(k, rel=1e-4, abs=1e-6)


def test_fit_about_another_corner():
    k = [3.8, 0.0096, 4.3, 5.0, 0.041, -0.13]
    points = synthetic(k, 85.0, 1.32)
    assert model_run.fit_leak(points, 85.0, 1.32) == pytest.approx(k, rel=1e-4, abs=1e-6)
    # about the wrong centre the same points give other amplitudes
    assert model_run.fit_leak(points, 27.0, 1.2)[0] != pytest.approx(k[0], rel=1e-3)


def test_fit_of_the_periphery_grid():
    k = [8.6, 0.008, 4.4, 8.7, 0.046, 0.5]
    points = synthetic(k, 27.0, 1.2, model_run.PERIPH_TEMPS)
    assert model_run.fit_leak(points, 27.0, 1.2) == pytest.approx(k, rel=1e-4, abs=1e-6)


def test_fit_of_the_tiles_points():
    fit, _ = model_run.tile_rows((CASES / "model_tile_sleep.log").read_text())
    for column in (2, 3):
        points = [(r[0], r[1], r[column]) for r in fit]
        assert fit_miss_pct(points, 27.0, 1.2) < 4.0
        assert quadratic_miss_pct(points, 27.0, 1.2) > 8.0


def test_fit_fails_on_too_few_non_positive_or_unspanning_points():
    points = synthetic([1.9, 0.009, 4.1, -0.1, 0.05, -0.4])
    with pytest.raises(WaveError):
        model_run.fit_leak(points[:7], 27.0, 1.2)
    with pytest.raises(WaveError):
        model_run.fit_leak(points[:14] + [(85, 1.32, 0.0)], 27.0, 1.2)
    with pytest.raises(WaveError):
        model_run.fit_leak(points[:14] + [(85, 1.32, float("nan"))], 27.0, 1.2)
    # three temperatures cannot fix two exponentials in T
    with pytest.raises(WaveError):
        model_run.fit_leak([p for p in points if p[0] in (-40, 27, 85)] * 2, 27.0, 1.2)
    with pytest.raises(WaveError):
        model_run.fit_leak([p for p in points if p[1] == 1.2] * 2, 27.0, 1.2)
    # one exponential alone leaves the two terms unfixed
    with pytest.raises(WaveError):
        model_run.fit_leak([(t, v, 5.0 * math.exp(0.03 * (t - 27))) for t, v, _ in points], 27.0, 1.2)


def test_leak_error_is_the_worse_of_the_fit_and_the_held_out_points():
    assert model_run.leak_error_pct(17.5, 11.4) == pytest.approx(17.5)
    assert model_run.leak_error_pct(11.4, 17.5) == pytest.approx(17.5)
    assert model_run.leak_error_pct(3.9, 0.0) == pytest.approx(3.9)
    with pytest.raises(WaveError):
        model_run.leak_error_pct(float("nan"), 2.0)
    with pytest.raises(WaveError):
        model_run.leak_error_pct(2.0, -1.0)


def test_fit_residual_is_the_worst_point_in_either_order():
    k = [1.9, 0.009, 4.1, -0.1, 0.05, -0.4]
    points = synthetic(k)
    # two points off the curve, one 20 % high and one 8 % low, given in both orders: the residual is the larger
    # point's miss, not the last or the first
    for first, second in ((1.2, 0.92), (0.92, 1.2)):
        bent = list(points)
        bent[3] = (bent[3][0], bent[3][1], bent[3][2] * first)
        bent[11] = (bent[11][0], bent[11][1], bent[11][2] * second)
        fitted = model_run.fit_leak(bent, 27.0, 1.2)
        misses = [abs(model_run.leak_pa(fitted, t, v, 27.0, 1.2) - i) / i * 100 for t, v, i in bent]
        high = 3 if first > second else 11
        assert fit_miss_pct(bent, 27.0, 1.2) == pytest.approx(max(misses))
        assert max(misses) == pytest.approx(misses[high])
        assert misses[high] > 8.0


def test_same_equation_check():
    model_run.same_equation(4.2469768, 4.24697681)
    with pytest.raises(WaveError):
        model_run.same_equation(4.3, 4.24697681)
    with pytest.raises(WaveError):
        model_run.same_equation(4.2, 0.0)


def test_tile_rows_split_the_grid_and_the_check_points():
    log = (CASES / "model_tile_sleep.log").read_text()
    fit, check = model_run.tile_rows(log)
    assert len(fit) == 15 and sorted(check) == sorted(model_run.CHECK_POINTS)
    assert check[(60.0, 1.26)][2] == pytest.approx(15.814)
    assert (27.0, 1.2, 7.50078, 9.52334) in fit


def test_tile_rows_fail_on_a_missing_garbled_repeated_or_lost_point():
    log = (CASES / "model_tile_sleep.log").read_text()
    line = "leak_point 55 1.2 12.1452 15.7758 32 292.538 222.017\n"
    assert line in log
    with pytest.raises(WaveError):
        model_run.tile_rows(log.replace(line, ""))
    with pytest.raises(WaveError):
        model_run.tile_rows(log.replace(line, line.replace("12.1452", "12.14.52")))
    with pytest.raises(WaveError):
        model_run.tile_rows(log.replace(line, line.replace(" 32 ", " ")))
    with pytest.raises(WaveError):
        model_run.tile_rows(log + line)
    with pytest.raises(WaveError):
        model_run.tile_rows(log.replace(line, line.replace(" 32 ", " 31 ")))
    with pytest.raises(WaveError):
        model_run.tile_rows(log.replace(line, line.replace("leak_point 55", "leak_point 50")))
    with pytest.raises(WaveError):
        model_run.tile_rows("")


def test_periph_rows_need_the_five_temperatures():
    log = "".join(f"periph_point {t} {v} {1000 + t} 16\n" for t in model_run.PERIPH_TEMPS for v in (1.08, 1.2, 1.32))
    assert len(model_run.periph_rows(log)) == 15
    with pytest.raises(WaveError):
        model_run.periph_rows(log.replace("periph_point -8.75 1.2", "periph_point -8.75 1.21"))
    with pytest.raises(WaveError):
        model_run.periph_rows(log.replace("22.5 1.2 1022.5 16", "22.5 1.2 1022.5 15"))
    with pytest.raises(WaveError):
        model_run.periph_rows("".join(line + "\n" for line in log.splitlines() if " 53.75 " not in line))


def test_worst_error_in_both_orders():
    assert model_run.worst_error_pct([(110, 100), (95, 100)]) == pytest.approx(10.0)
    assert model_run.worst_error_pct([(95, 100), (110, 100)]) == pytest.approx(10.0)
    assert model_run.worst_error_pct([(80, 100), (105, 100)]) == pytest.approx(20.0)
    with pytest.raises(WaveError):
        model_run.worst_error_pct([])
    with pytest.raises(WaveError):
        model_run.worst_error_pct([(1.0, 0.0)])
    with pytest.raises(WaveError):
        model_run.worst_error_pct([(float("nan"), 1.0)])


# ---- logs ----

def test_echoed_lines_and_their_failures():
    log = "c_rbl_point 0.48 21.3\nnoise\nc_rbl_point 1.2 22.4\nt_vgnd_ns 4.19\nt_sense_ns \n"
    assert model_run.echoed(log, "c_rbl_point", 2) == [[0.48, 21.3], [1.2, 22.4]]
    assert model_run.one(log, "t_vgnd_ns") == pytest.approx(4.19)
    with pytest.raises(WaveError):
        model_run.one(log, "t_sense_ns")  # a failed measure leaves the line empty
    with pytest.raises(WaveError):
        model_run.one(log, "t_wl_ns")
    with pytest.raises(WaveError):
        model_run.echoed("leak_point 27 1.2 abc\n", "leak_point")
    with pytest.raises(WaveError):
        model_run.one(log, "c_rbl_point")


def test_first_read_deck_keeps_only_the_first_read():
    deck = model_run.first_read_deck((CASES / "model_read_deck.sp").read_text())
    assert ".tran 10p 16n 0 10n" in deck
    assert "q0_second" not in deck and "t_access_ns" not in deck and "rbl_hold_v" not in deck
    assert "t_read0_ns" in deck and "q1_first" in deck
    with pytest.raises(WaveError):
        model_run.first_read_deck("read\n.meas tran t_read0_ns param='1'\n.end\n")


def test_first_read_figure_and_its_checks():
    log = (CASES / "model_first_read.log").read_text()
    assert model_run.first_read(log, VDD) == pytest.approx(0.488329)
    with pytest.raises(WaveError):
        model_run.first_read(log.replace("q1_first            =  2.100000e-05", "q1_first = 1.19"), VDD)
    with pytest.raises(WaveError):
        model_run.first_read(log.replace("so_read1_max        =  1.523400e-02", "so_read1_max = 0.9"), VDD)
    with pytest.raises(WaveError):
        model_run.first_read(log + "meas tran t_read0_ns param failed!\n", VDD)
    with pytest.raises(WaveError):
        model_run.first_read("", VDD)


def test_model_output_is_read_and_checked():
    text = ("model_failures = 0\nt_access_model_ns = 0.462000\nt_clk_q_ns = 1.2\nt_wake_deep_ns = 31.2\n"
            "t_wake_light_ns = 21.2\nt_wake_deep_10_ns = 31.2\nt_wake_deep_12p5_ns = 38.7\nt_wake_deep_20_ns = 61.2\n"
            "t_wake_light_10_ns = 21.2\nt_wake_light_12p5_ns = 26.2\nt_wake_light_20_ns = 41.2\n"
            "wake_rises_deep = 3\nwake_rises_light = 2\nt_clk_max_deep_ns = 12.97\nt_clk_max_light_ns = 19.45\n"
            "i_deep_check 0.000 1.140 4.5\ni_deep_check 60.000 1.260 16.0\n"
            "i_light_check 0.000 1.140 5.5\ni_light_check 60.000 1.260 20.0\n"
            "t_release_iso_model_ns = 1.890260\nt_release_iso_seq_ns = 4.300000\n"
            "i_macro_deep_model_na = 2.93629\ni_sleep_deep_tb_na = 2.93629\n")
    values, checks = model_run.model_figures(text)
    assert values["i_macro_deep_model_na"] == pytest.approx(2.93629)
    assert values["t_release_iso_model_ns"] == pytest.approx(1.89026)
    for name in ("t_release_iso_model_ns", "t_release_iso_seq_ns", "i_macro_deep_model_na", "i_sleep_deep_tb_na"):
        with pytest.raises(WaveError):
            model_run.model_figures("\n".join(line for line in text.splitlines() if not line.startswith(name)))
    assert values["t_access_model_ns"] == pytest.approx(0.462)
    assert values["t_wake_deep_12p5_ns"] == pytest.approx(38.7)
    assert checks == {"deep": [[0.0, 1.14, 4.5], [60.0, 1.26, 16.0]], "light": [[0.0, 1.14, 5.5], [60.0, 1.26, 20.0]]}
    with pytest.raises(WaveError):
        model_run.model_figures(text.replace("t_wake_deep_12p5_ns = 38.7\n", ""))
    with pytest.raises(WaveError):
        model_run.model_figures(text.replace("t_clk_max_light_ns = 19.45\n", ""))
    with pytest.raises(WaveError):
        model_run.model_figures(text.replace("model_failures = 0", "model_failures = 2"))
    with pytest.raises(WaveError):
        model_run.model_figures(text.replace("t_access_model_ns = 0.462000\n", ""))
    with pytest.raises(WaveError):
        model_run.model_figures(text.replace("0.462000", "-1.000000"))


def test_parameter_file_round_trip_and_garble():
    parameters = {"C_RBL_FF": 22.4974, "DEEP_SV": -0.392448}
    assert model_run.read_defparams(model_run.defparams(parameters)) == pytest.approx(parameters)
    with pytest.raises(WaveError):
        model_run.read_defparams("defparam u.C_RBL_FF = ;\n")
    with pytest.raises(WaveError):
        model_run.read_defparams("")


# ---- the periphery powered down ----

def deep_values(vdd=VDD):
    values = {name: vdd for name in model_run.DEEP_HIGH}
    values.update({name: 0.004 for name in model_run.DEEP_LOW})
    values["xaon.dsb"] = 0.0
    return values


def test_periph_deep_rows_read_the_grid():
    rows = model_run.periph_deep_rows((CASES / "model_periph_deep.log").read_text())
    assert len(rows) == 15
    assert (85.0, 1.32, 6524.31) in rows and (-40.0, 1.08, 274.292) in rows
    # the corner's own point, left out of the grid at tt
    assert model_run.one((CASES / "model_periph_deep.log").read_text(), "pdeep_corner_pa") == pytest.approx(1036.2)
    assert model_run.DEEP_CHECKS == 105


def test_periph_deep_rows_fail_on_a_missing_garbled_repeated_or_awake_point():
    log = (CASES / "model_periph_deep.log").read_text()
    line = "pdeep_point 53.75 1.2 1963.54 105 3.5795\n"
    assert line in log
    with pytest.raises(WaveError):
        model_run.periph_deep_rows(log.replace(line, ""))
    with pytest.raises(WaveError):
        model_run.periph_deep_rows(log.replace(line, line.replace("1963.54", "19.63.54")))
    with pytest.raises(WaveError):
        model_run.periph_deep_rows(log.replace(line, line.replace(" 3.5795", "")))
    with pytest.raises(WaveError):
        model_run.periph_deep_rows(log + line)
    # DS lost and VDDP powered up: 23 nodes off their levels, as a supply step once left it
    with pytest.raises(WaveError):
        model_run.periph_deep_rows(log.replace(line, line.replace(" 105 3.5795", " 82 1200")))
    with pytest.raises(WaveError):
        model_run.periph_deep_rows(log.replace(line, line.replace(" 105 ", " 104 ")))
    with pytest.raises(WaveError):
        model_run.periph_deep_rows("")


def test_fit_of_the_powered_down_periphery():
    rows = model_run.periph_deep_rows((CASES / "model_periph_deep.log").read_text())
    k = model_run.fit_leak(rows, 27.0, 1.2)
    assert fit_miss_pct(rows, 27.0, 1.2) < 3.0
    # the fit at tt's own point against the corner's simulated 1036.2 pA, which the grid does not hold
    assert model_run.leak_pa(k, 27.0, 1.2, 27.0, 1.2) == pytest.approx(1036.2, rel=0.01)
    # the exponential rises 4 to 5 %/C, the floor under 1 %/C
    assert 0.04 < k[4] < 0.055 and k[1] < 0.01


def test_state_deck_ends_the_sweep_at_the_corner():
    text = (BENCHES / "model" / "periph_deep.sp").read_text()
    assert "dc temp 22.5 27 0.5625\n" in model_run.state_deck(text, 27.0)
    cold = model_run.state_deck(text, -40.0)
    assert "dc temp 22.5 -40 -7.8125\n" in cold and "dc temp 22.5 27 " not in cold
    assert "dc temp 22.5 85 7.8125\n" in model_run.state_deck(text, 85.0)
    assert "dc temp 22.5 22.5 1\n" in model_run.state_deck(text, 22.5)
    # the grid's sweeps are left alone
    assert cold.count("dc VP 1.08 1.32 0.12 TEMP 22.5 $tstop $tstep") == 1
    with pytest.raises(WaveError):
        model_run.state_deck(text.replace("dc temp 22.5 27 0.5625", "dc temp 27 27 1"), 27.0)
    with pytest.raises(WaveError):
        model_run.state_deck(text + "dc temp 22.5 27 0.5625\n", 27.0)


def test_deep_state_is_checked_node_by_node():
    values = deep_values()
    values["@n.xaon.xdsp1.nsg13_lv_pmos[ids]"] = 1e-12
    kept = model_run.deep_state(values, VDD)
    assert "xaon.dsb" in kept and not any(name.startswith("@") for name in kept)
    for name, level in (("vddp", 0.7), ("ds", 0.5), ("wblb15", 0.1), ("rwl7", 0.9), ("q3", 1.1)):
        with pytest.raises(WaveError):
            model_run.deep_state({**deep_values(), name: level}, VDD)
    missing = deep_values()
    del missing["iso"]
    with pytest.raises(WaveError):
        model_run.deep_state(missing, VDD)


def test_release_to_iso_and_its_checks():
    log = (CASES / "model_periph_wake.log").read_text()
    assert model_run.release_iso(log, VDD) == pytest.approx(1.89026)
    # from the measures: ISO at 2.997 ns, SLEEP at 1.107 ns, not the other way round
    assert model_run.release_iso(log, VDD) == pytest.approx(2.997041 - 1.106784, rel=1e-5)
    with pytest.raises(WaveError):
        model_run.release_iso(log.replace("t_release_iso_ns 1.89026", "t_release_iso_ns"), VDD)
    with pytest.raises(WaveError):
        model_run.release_iso(log.replace("t_release_iso_ns 1.89026", "t_release_iso_ns -1.89026"), VDD)
    with pytest.raises(WaveError):
        model_run.release_iso(log.replace("wake_start 1.2 4.46593", "wake_start 0.01 4.46593"), VDD)
    with pytest.raises(WaveError):
        model_run.release_iso(log.replace("wake_start 1.2 4.46593", "wake_start 1.2 1180"), VDD)
    with pytest.raises(WaveError):
        model_run.release_iso(log.replace("wake_start 1.2 4.46593\n", ""), VDD)
    with pytest.raises(WaveError):
        model_run.release_iso("", VDD)


def test_macro_deep_current_is_the_array_and_the_periphery():
    fit, _ = model_run.tile_rows((CASES / "model_tile_sleep.log").read_text())
    # 256 x 7.50078 pA and 1036.2 pA
    assert model_run.macro_deep_pa(fit, 1036.2, 27.0, 1.2) == pytest.approx(256 * 7.50078 + 1036.2)
    at_ff = [r[2] for r in fit if (r[0], r[1]) == (85.0, 1.32)][0]
    assert model_run.macro_deep_pa(fit, 9000.0, 85.0, 1.32) == pytest.approx(256 * at_ff + 9000.0)
    with pytest.raises(WaveError):
        model_run.macro_deep_pa(fit, 1036.2, 0.0, 1.14)
    with pytest.raises(WaveError):
        model_run.macro_deep_pa(fit, 0.0, 27.0, 1.2)
    with pytest.raises(WaveError):
        model_run.macro_deep_pa(fit, float("nan"), 27.0, 1.2)


def test_same_delay_check():
    model_run.same_delay(1.89026, 1.890260)
    with pytest.raises(WaveError):
        model_run.same_delay(0.0, 1.89026)
    with pytest.raises(WaveError):
        model_run.same_delay(4.3, 1.89026)
    with pytest.raises(WaveError):
        model_run.same_delay(1.0, -1.0)
