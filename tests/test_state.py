import numpy as np
import pytest

from tables import write_table
from vhr import state
from vhr.waves import WaveError

PRINTED = """Circuit: wake_tile
No. of Data Rows : 1
n.xt.xc0_0.xpd1.nsg13_lv_nmos#gp = 1.2e+00
vdd#branch = -3.1e-09
xt.vgnd = 3.0840680490e-01
xt.xc0_0.q = 3.08e-01
xt.xc0_0.qb = 1.19e+00
xl.vgnd = 2.437e-01
"""


def test_printed_values_leave_out_branches_and_device_nodes():
    values = state.printed_values(PRINTED)
    assert values == {"xt.vgnd": pytest.approx(0.3084068049), "xt.xc0_0.q": 0.308, "xt.xc0_0.qb": 1.19,
                      "xl.vgnd": 0.2437}


def test_printed_values_fail_on_nothing_and_on_garble():
    with pytest.raises(WaveError):
        state.printed_values("Circuit: wake_tile\nerror: no convergence\n")
    with pytest.raises(WaveError):
        state.printed_values("xt.vgnd = nan-ish\n")


def test_last_values_take_the_last_row(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "ctrl.txt", time, {"v(slp_deep)": np.linspace(0, 1.2, 11), "park_deep": np.linspace(1.2, 0, 11),
                                              "vdd#branch": np.zeros(11), "time": time})
    values = state.last_values(tmp_path / "ctrl.txt")
    assert values == {"slp_deep": pytest.approx(1.2), "park_deep": pytest.approx(0.0)}


def test_last_values_fail_on_a_missing_table(tmp_path):
    with pytest.raises(WaveError):
        state.last_values(tmp_path / "ctrl.txt")


def test_moved_renames_under_every_new_prefix():
    values = {"xt.vgnd": 0.3, "xt.xc0_0.q": 0.31, "xl.vgnd": 0.25, "other": 1.0}
    found = state.moved(values, {"xt.": ["xdeep.xt0_0.", "xdeep.xt0_1."], "xl.": ["xlight.xt0_0."]})
    assert found == {"xdeep.xt0_0.vgnd": 0.3, "xdeep.xt0_1.vgnd": 0.3, "xdeep.xt0_0.xc0_0.q": 0.31,
                     "xdeep.xt0_1.xc0_0.q": 0.31, "xlight.xt0_0.vgnd": 0.25}


def test_moved_fails_on_a_prefix_with_no_node():
    with pytest.raises(WaveError):
        state.moved({"xt.vgnd": 0.3}, {"xctrl_deep.": ["xdeep.xcore.xctrl."]})


def test_held_names_the_cells_that_lost_their_bit():
    values = {"a.q": 1.2, "a.qb": 0.3, "b.q": 0.3, "b.qb": 1.2, "c.q": 0.7, "c.qb": 0.6}
    assert state.held(values, [("a.q", "a.qb", 1), ("b.q", "b.qb", 0)], 1.2) == []
    assert state.held(values, [("a.q", "a.qb", 0), ("b.q", "b.qb", 0), ("c.q", "c.qb", 1)], 1.2) == ["a.q", "c.q"]
    with pytest.raises(WaveError):
        state.held(values, [("d.q", "d.qb", 1)], 1.2)


def test_ic_lines():
    lines = state.ic_lines({"b": 1.2, "a": 0.30840680490}, per_line=1)
    assert lines == [".ic v(a)=0.308407", ".ic v(b)=1.2"]


def test_last_values_of_a_temperature_sweep_take_its_last_point(tmp_path):
    (tmp_path / "deep.txt").write_text("temp-sweep xdeep.xcore.vddp vdd#branch\n27 0.005 -3e-9\n-40 0.142 -2.6e-10\n")
    values = state.last_values(tmp_path / "deep.txt", sweep="temp-sweep")
    assert values == {"xdeep.xcore.vddp": pytest.approx(0.142)}
    with pytest.raises(WaveError):
        state.last_values(tmp_path / "deep.txt")
