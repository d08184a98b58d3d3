import json

import numpy as np
import pytest

from tables import step, write_table
from vhr import setup
from vhr.waves import WaveError

VDD = 1.08


def case(tmp_path, late_read=False):
    """Reads of row 6 (0x9966) at 20 ns and row 8 (0x7788) at 30 ns; a late read repeats row 6 at 30 ns."""
    time = np.linspace(0, 50e-9, 5001)
    words = [0x9966, 0x9966 if late_read else 0x7788]
    columns = {}
    for bit in range(16):
        first = VDD * ((words[0] >> bit) & 1)
        second = VDD * ((words[1] >> bit) & 1)
        columns[f"v(q{bit})"] = step(time, 21e-9, 0.0, first) + step(time, 31e-9, 0.0, second - first)
    for line in ("wwl", "rwl"):
        for row in range(16):
            columns[f"v(xdut.xcore.{line}{row})"] = np.zeros_like(time)
    columns["v(xdut.xcore.rwl6)"] = step(time, 20.5e-9, 0.0, VDD) - step(time, 25e-9, 0.0, VDD)
    columns["v(xdut.xcore.rwl8)"] = step(time, 30.5e-9, 0.0, VDD) - step(time, 35e-9, 0.0, VDD)
    write_table(tmp_path / "setup.txt", time, columns)
    plan = {"period_ns": 10.0, "setup_ns": 0.5, "writes": [],
            "reads": [{"edge_ns": 20.0, "row": 6, "word": 0x9966}, {"edge_ns": 30.0, "row": 8, "word": 0x7788}]}
    path = tmp_path / "setup.json"
    path.write_text(json.dumps(plan))
    return path


def test_every_bit_right(tmp_path):
    figures = setup.measure(tmp_path, case(tmp_path), vdd=VDD)
    assert figures["bits_ok"] == 32
    assert figures["wl_unselected_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_late_address_reads_previous_row(tmp_path):
    # 0x9966 against 0x7788: twelve bits differ
    figures = setup.measure(tmp_path, case(tmp_path, late_read=True), vdd=VDD)
    assert figures["bits_ok"] == 32 - 12


def test_missing_table_fails(tmp_path):
    path = case(tmp_path)
    (tmp_path / "setup.txt").unlink()
    with pytest.raises(WaveError):
        setup.measure(tmp_path, path, vdd=VDD)
