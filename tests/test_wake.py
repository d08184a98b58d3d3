import json

import numpy as np
import pytest

from tables import step, write_table
from vhr import wake
from vhr.waves import WaveError

VDD = 1.2
WORD = 0x5555


def mode(release_ns, first_edges, reads):
    return {"release_ns": release_ns, "first_edges_ns": first_edges, "first_word": WORD,
            "reads": [{"edge_ns": edge, "row": 0, "word": WORD} for edge in reads]}


def write_case(tmp_path, arrivals):
    """Q of each mode starts at the complement of WORD and each bit reaches WORD at its arrival time."""
    time = np.linspace(0, 200e-9, 20001)
    columns = {}
    for name, times in arrivals.items():
        for bit in range(16):
            high = bool((WORD >> bit) & 1)
            start, end = (0.0, VDD) if high else (VDD, 0.0)
            moved = times[bit] if times[bit] is not None else 1.0
            columns[f"v(q{bit}_{name})"] = step(time, moved, start, end)
    write_table(tmp_path / "wake.txt", time, columns)
    plan = {"period_ns": 10.0, "modes": {
        "deep": mode(10.1, [40.0, 50.0, 60.0, 70.0], [80.0, 90.0]),
        "light": mode(10.1, [30.0, 40.0, 50.0, 60.0], [80.0, 90.0])}}
    path = tmp_path / "wake.json"
    path.write_text(json.dumps(plan))
    return path


def test_last_bit_sets_the_time(tmp_path):
    deep = [43e-9] * 15 + [44e-9]
    light = [33e-9] * 16
    figures = wake.measure(tmp_path, write_case(tmp_path, {"deep": deep, "light": light}), vdd=VDD)
    assert figures["t_first_read_deep_ns"] == pytest.approx(44.025 - 10.1, abs=0.01)
    assert figures["t_first_read_light_ns"] == pytest.approx(33.025 - 10.1, abs=0.01)
    assert figures["t_first_read_ns"] == pytest.approx(figures["t_first_read_deep_ns"])
    assert figures["bits_ok_settled"] == 64


def test_slower_mode_wins_in_either_order(tmp_path):
    figures = wake.measure(tmp_path, write_case(tmp_path, {"deep": [33e-9] * 16, "light": [53e-9] * 16}), vdd=VDD)
    assert figures["t_first_read_ns"] == pytest.approx(53.025 - 10.1, abs=0.01)


def test_late_bit_waits_for_the_next_fall(tmp_path):
    deep = [43e-9] * 15 + [46e-9]
    figures = wake.measure(tmp_path, write_case(tmp_path, {"deep": deep, "light": [33e-9] * 16}), vdd=VDD)
    assert figures["t_first_read_deep_ns"] == pytest.approx(46.025 - 10.1, abs=0.01)


def test_bit_that_never_arrives_fails(tmp_path):
    deep = [43e-9] * 15 + [None]
    with pytest.raises(WaveError):
        wake.measure(tmp_path, write_case(tmp_path, {"deep": deep, "light": [33e-9] * 16}), vdd=VDD)


def test_missing_table_fails(tmp_path):
    path = write_case(tmp_path, {"deep": [43e-9] * 16, "light": [33e-9] * 16})
    (tmp_path / "wake.txt").unlink()
    with pytest.raises(WaveError):
        wake.measure(tmp_path, path, vdd=VDD)
