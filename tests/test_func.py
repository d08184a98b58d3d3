import json

import numpy as np
import pytest

from tables import step, write_table
from vhr import func
from vhr.waves import WaveError, main

VDD = 1.2


WRITE = (42.0, 5, 47.0, 47.3)


def case(tmp_path, flips=(), glitch=0.0, vgnd=(0.30, 0.25), bumps=(), writes=(WRITE,), wstb=True):
    """Two reads of 0x00ff then 0xff00 at 20 and 30 ns; flips lists (read, bit) pairs that read wrong.
    A write of row 5 at 42 ns reaches tiles 1_0 to 1_3; bumps lists (tile row, tile column, time, level) pulses.
    writes lists (edge, row, wordline fall, WSTB fall) in ns, None for a line that stays high."""
    time = np.linspace(0, 70e-9, 7001)
    words = [0x00FF, 0xFF00]
    columns = {}
    for bit in range(16):
        levels = []
        for index, word in enumerate(words):
            value = bool((word >> bit) & 1) ^ ((index, bit) in flips)
            levels.append(VDD if value else 0.0)
        wave = step(time, 21e-9, 0.0, levels[0]) + step(time, 31e-9, 0.0, levels[1] - levels[0])
        columns[f"v(q{bit})"] = wave
    for line in ("wwl", "rwl"):
        for row in range(16):
            columns[f"v(xdut.xcore.{line}{row})"] = np.zeros_like(time)
    columns["v(xdut.xcore.rwl0)"] = step(time, 20.5e-9, 0.0, VDD) - step(time, 25e-9, 0.0, VDD)
    columns["v(xdut.xcore.rwl1)"] = step(time, 30.5e-9, 0.0, VDD) - step(time, 35e-9, 0.0, VDD)
    columns["v(xdut.xcore.wwl5)"] = step(time, 21e-9, 0.0, glitch) - step(time, 22e-9, 0.0, glitch)
    strobe = np.zeros_like(time)
    for edge, row, wordline_fall, strobe_fall in writes:
        for fall in (wordline_fall, strobe_fall):
            if fall is not None:
                assert fall < edge + 10.0
        wordline = step(time, (edge + 0.5) * 1e-9, 0.0, VDD)
        if wordline_fall is not None:
            wordline = wordline - step(time, wordline_fall * 1e-9, 0.0, VDD)
        columns[f"v(xdut.xcore.wwl{row})"] = columns[f"v(xdut.xcore.wwl{row})"] + wordline
        strobe = strobe + step(time, (edge + 0.6) * 1e-9, 0.0, VDD)
        if strobe_fall is not None:
            strobe = strobe - step(time, strobe_fall * 1e-9, 0.0, VDD)
    if wstb:
        columns["v(xdut.xcore.wstb)"] = strobe
    for row in range(4):
        for column in range(4):
            wave = step(time, 2e-9, 0.0, vgnd[0]) - step(time, 10e-9, 0.0, vgnd[0]) + step(time, 56e-9, 0.0, vgnd[1])
            for bump in bumps:
                if bump[:2] == (row, column):
                    wave = wave + step(time, bump[2], 0.0, bump[3]) - step(time, bump[2] + 1e-9, 0.0, bump[3])
            columns[f"v(xdut.xcore.xarray.xt{row}_{column}.vgnd)"] = wave
    write_table(tmp_path / "func.txt", time, columns)
    plan = {"period_ns": 10.0, "writes": [{"edge_ns": edge, "row": row} for edge, row, _, _ in writes],
            "reads": [{"edge_ns": 20.0, "row": 0, "word": words[0]}, {"edge_ns": 30.0, "row": 1, "word": words[1]}],
            "holds": [{"mode": "deep", "start_ns": 1.0, "end_ns": 9.0}, {"mode": "light", "start_ns": 56.0, "end_ns": 59.0}]}
    path = tmp_path / "func.json"
    path.write_text(json.dumps(plan))
    return path


def test_all_bits_right(tmp_path):
    figures = func.measure(tmp_path, case(tmp_path), vdd=VDD)
    assert figures["bits_ok"] == 32
    assert figures["wl_unselected_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_wrong_bits_counted(tmp_path):
    figures = func.measure(tmp_path, case(tmp_path, flips=[(0, 3), (1, 15), (1, 0)]), vdd=VDD)
    assert figures["bits_ok"] == 29


def test_unselected_wordline_glitch(tmp_path):
    figures = func.measure(tmp_path, case(tmp_path, glitch=0.25), vdd=VDD)
    assert figures["wl_unselected_max_mv"] == pytest.approx(250.0, rel=0.01)


def test_hold_vgnd_by_mode(tmp_path):
    figures = func.measure(tmp_path, case(tmp_path, vgnd=(0.31, 0.22)), vdd=VDD)
    assert figures["vgnd_deep_end_mv"] == pytest.approx(310.0, rel=0.01)
    assert figures["vgnd_light_end_mv"] == pytest.approx(220.0, rel=0.01)


def test_write_vgnd_of_written_tiles(tmp_path):
    figures = func.measure(tmp_path, case(tmp_path, bumps=[(1, 2, 44e-9, 0.38), (1, 0, 45e-9, 0.12)]), vdd=VDD)
    assert figures["vgnd_write_peak_mv"] == pytest.approx(380.0, rel=0.01)
    figures = func.measure(tmp_path, case(tmp_path, bumps=[(1, 2, 44e-9, 0.12), (1, 0, 45e-9, 0.38)]), vdd=VDD)
    assert figures["vgnd_write_peak_mv"] == pytest.approx(380.0, rel=0.01)


def test_write_vgnd_ignores_other_tiles_and_times(tmp_path):
    bumps = [(2, 1, 44e-9, 0.5), (1, 3, 54e-9, 0.5), (1, 1, 44e-9, 0.2)]
    figures = func.measure(tmp_path, case(tmp_path, bumps=bumps), vdd=VDD)
    assert figures["vgnd_write_peak_mv"] == pytest.approx(200.0, rel=0.01)


def test_garbled_table_fails(tmp_path):
    path = case(tmp_path)
    (tmp_path / "func.txt").write_text("time v(q0)\n0 0\nzero 1\n")
    with pytest.raises(WaveError):
        func.measure(tmp_path, path, vdd=VDD)


def test_write_strobe_gap_smallest_of_writes(tmp_path):
    for gaps in ((0.30, 0.12), (0.12, 0.30)):
        writes = [(42.0, 5, 47.0, 47.0 + gaps[0]), (52.0, 9, 57.0, 57.0 + gaps[1])]
        figures = func.measure(tmp_path, case(tmp_path, writes=writes), vdd=VDD)
        assert figures["wl_wstb_gap_min_ns"] == pytest.approx(0.12, abs=1e-4)


def test_write_strobe_before_wordline_negative(tmp_path, capsys):
    path = case(tmp_path, writes=[(42.0, 5, 47.0, 46.8), (52.0, 9, 57.0, 57.3)])
    figures = func.measure(tmp_path, path, vdd=VDD)
    assert figures["wl_wstb_gap_min_ns"] == pytest.approx(-0.2, abs=1e-4)
    assert main(lambda: func.measure(tmp_path, path, vdd=VDD)) == 0
    assert "wl_wstb_gap_min_ns = -0.2\n" in capsys.readouterr().out


def test_write_strobe_column_missing_fails(tmp_path):
    path = case(tmp_path, wstb=False)
    with pytest.raises(WaveError, match="wstb"):
        func.measure(tmp_path, path, vdd=VDD)


@pytest.mark.parametrize("write", [(42.0, 5, 47.0, None), (42.0, 5, None, 47.3)])
def test_write_strobe_crossing_missing_fails(tmp_path, write):
    path = case(tmp_path, writes=[write])
    with pytest.raises(WaveError, match="does not fall"):
        func.measure(tmp_path, path, vdd=VDD)


def test_write_strobe_crossing_outside_cycle_fails(tmp_path):
    path = case(tmp_path, writes=[(42.0, 5, 47.0, 47.3), (52.0, 9, 57.0, None)])
    with pytest.raises(WaveError, match="does not fall"):
        func.measure(tmp_path, path, vdd=VDD)


def test_write_strobe_garbled_column_fails(tmp_path):
    path = case(tmp_path)
    lines = (tmp_path / "func.txt").read_text().split("\n")
    names = lines[0].split()
    index = names.index("v(xdut.xcore.wstb)")
    words = lines[4701].split()
    words[index] = "nan"
    lines[4701] = " ".join(words)
    (tmp_path / "func.txt").write_text("\n".join(lines))
    with pytest.raises(WaveError):
        func.measure(tmp_path, path, vdd=VDD)
