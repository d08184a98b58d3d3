import json

import numpy as np
import pytest

from tables import write_table
from vhr import power
from vhr.waves import WaveError


WORD = 0x5AA5


def plan(tmp_path, start_ns, stop_ns):
    """One read of WORD at the 20 ns edge."""
    path = tmp_path / "power.json"
    reads = [{"edge_ns": 20.0, "row": 3, "word": WORD}]
    path.write_text(json.dumps({"period_ns": 10.0, "start_ns": start_ns, "stop_ns": stop_ns, "cycles": 2,
                                "reads": reads}))
    return path


def outputs(time, word=WORD, drop=0.02):
    levels = {f"v(q{bit})": np.full_like(time, 1.2 * ((word >> bit) & 1)) for bit in range(16)}
    levels["v(xdut.xcore.vddp)"] = np.full_like(time, 1.2 - drop)
    return levels


def pulses(time, amplitude):
    """1 mA pulses lasting 1 ns at the start of each 10 ns period: 100 uA mean."""
    return -amplitude * ((time % 10e-9) < 1e-9)


def test_known_mean_power(tmp_path):
    time = np.linspace(0, 40e-9, 40001)
    write_table(tmp_path / "power.txt", time, {"v(vdd)": np.full_like(time, 1.2), "i(vdd)": pulses(time, 1e-3),
                                                **outputs(time)})
    figures = power.measure(tmp_path, plan(tmp_path, 10.0, 30.0), vdd=1.2)
    assert figures["p_active_uw"] == pytest.approx(120.0, rel=0.01)
    assert figures["header_drop_mean_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["reads_ok"] == 16


def test_header_drop_follows_its_pulses(tmp_path):
    """VDDP dips 60 mV for the first 5 ns of each 10 ns period and 10 mV otherwise: 35 mV mean, not the peak."""
    time = np.linspace(0, 40e-9, 40001)
    levels = outputs(time)
    levels["v(xdut.xcore.vddp)"] = 1.2 - np.where((time % 10e-9) < 5e-9, 0.06, 0.01)
    write_table(tmp_path / "power.txt", time, {"v(vdd)": np.full_like(time, 1.2), "i(vdd)": pulses(time, 1e-3),
                                                **levels})
    figures = power.measure(tmp_path, plan(tmp_path, 10.0, 30.0), vdd=1.2)
    assert figures["header_drop_mean_mv"] == pytest.approx(35.0, rel=0.01)


def test_missing_periphery_supply_fails(tmp_path):
    time = np.linspace(0, 40e-9, 4001)
    levels = outputs(time)
    del levels["v(xdut.xcore.vddp)"]
    write_table(tmp_path / "power.txt", time, {"v(vdd)": np.full_like(time, 1.2), "i(vdd)": pulses(time, 1e-3),
                                                **levels})
    with pytest.raises(WaveError):
        power.measure(tmp_path, plan(tmp_path, 10.0, 30.0), vdd=1.2)


def test_sign_and_scale(tmp_path):
    time = np.linspace(0, 40e-9, 40001)
    write_table(tmp_path / "power.txt", time, {"v(vdd)": np.full_like(time, 1.2), "i(vdd)": pulses(time, 2e-3),
                                                **outputs(time, WORD ^ 0x0101)})
    figures = power.measure(tmp_path, plan(tmp_path, 10.0, 30.0), vdd=1.2)
    assert figures["p_active_uw"] == pytest.approx(240.0, rel=0.01)
    assert figures["header_drop_mean_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["reads_ok"] == 14


def test_window_outside_table_fails(tmp_path):
    time = np.linspace(0, 20e-9, 201)
    write_table(tmp_path / "power.txt", time, {"v(vdd)": np.full_like(time, 1.2), "i(vdd)": pulses(time, 1e-3),
                                                **outputs(time)})
    with pytest.raises(WaveError):
        power.measure(tmp_path, plan(tmp_path, 10.0, 30.0), vdd=1.2)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(WaveError):
        power.measure(tmp_path, plan(tmp_path, 10.0, 30.0), vdd=1.2)
    (tmp_path / "power.txt").write_text("time v(vdd) i(vdd)\n0 1.2\n1e-9 1.2 x\n")
    with pytest.raises(WaveError):
        power.measure(tmp_path, plan(tmp_path, 10.0, 30.0), vdd=1.2)
