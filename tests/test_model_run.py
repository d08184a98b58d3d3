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

def synthetic(k, t_fit=27.0, v_fit=1.2):
    return [(t, v, model_run.leak_pa(k, t, v, t_fit, v_fit)) for t in (-40, 27, 85) for v in (1.08, 1.2, 1.32)]


def test_fit_recovers_known_coefficients():
    k = [2.0, 0.02, 1e-4, 3.0, -0.02]
    assert model_run.fit_leak(synthetic(k), 27.0, 1.2) == pytest.approx(k, rel=1e-6, abs=1e-9)


def test_fit_about_another_corner():
    k = [3.5, 0.03, -5e-5, 1.5, 0.01]
    points = synthetic(k, 85.0, 1.32)
    assert model_run.fit_leak(points, 85.0, 1.32) == pytest.approx(k, rel=1e-6, abs=1e-9)
    # about the wrong centre the same points give other coefficients
    assert model_run.fit_leak(points, 27.0, 1.2)[0] != pytest.approx(k[0], rel=1e-3)


def test_fit_fails_on_too_few_or_non_positive_points():
    points = synthetic([2.0, 0.02, 1e-4, 3.0, -0.02])
    with pytest.raises(WaveError):
        model_run.fit_leak(points[:4], 27.0, 1.2)
    with pytest.raises(WaveError):
        model_run.fit_leak(points[:8] + [(85, 1.32, 0.0)], 27.0, 1.2)
    with pytest.raises(WaveError):
        model_run.fit_leak([(27, 1.2, 5.0)] * 9, 27.0, 1.2)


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
            "t_wake_light_ns = 21.2\ni_deep_check 0.000 1.140 4.5\ni_deep_check 60.000 1.260 16.0\n")
    values, checks = model_run.model_figures(text)
    assert values["t_access_model_ns"] == pytest.approx(0.462)
    assert checks == [[0.0, 1.14, 4.5], [60.0, 1.26, 16.0]]
    with pytest.raises(WaveError):
        model_run.model_figures(text.replace("model_failures = 0", "model_failures = 2"))
    with pytest.raises(WaveError):
        model_run.model_figures(text.replace("t_access_model_ns = 0.462000\n", ""))
    with pytest.raises(WaveError):
        model_run.model_figures(text.replace("0.462000", "-1.000000"))


def test_parameter_file_round_trip_and_garble():
    parameters = {"C_RBL_FF": 22.4974, "DEEP_K4": -0.0220888}
    assert model_run.read_defparams(model_run.defparams(parameters)) == pytest.approx(parameters)
    with pytest.raises(WaveError):
        model_run.read_defparams("defparam u.C_RBL_FF = ;\n")
    with pytest.raises(WaveError):
        model_run.read_defparams("")
