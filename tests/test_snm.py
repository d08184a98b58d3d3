import re
from pathlib import Path

import numpy as np
import pytest

from vhr import snm
from vhr.waves import WaveError, main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
VDD = 1.08
LOW = 0.37


def point(stored, start, noise, flipped, tile=0.7, vgnd=LOW, converged=1):
    """One row as the bench writes it: the copy holds its stored state unless flipped."""
    q = VDD if (stored == 1) != flipped else vgnd
    qb = vgnd if q == VDD else VDD
    return [stored, start, noise, converged, q, qb, vgnd, tile, VDD]


def bisection(stored, margin, lost_first_try=True, resolution=0.001):
    """The bench's search on a cell that withstands exactly margin volts of noise.

    A flipped point is solved twice when lost_first_try: the first try from the stored state scatters the tile."""
    rows = []
    low, high, trial, count = 0.0, 0.6, 0.0, 0
    while count < 14:
        if count == 1:
            trial = high
        if count > 1:
            trial = round((low + high) / 2, 6)
        flipped = trial > margin
        if flipped and lost_first_try:
            rows.append(point(stored, stored, trial, True, tile=-0.7))
            rows.append(point(stored, 1 - stored, trial, True))
        else:
            rows.append(point(stored, stored, trial, flipped, vgnd=LOW + 0.1 * trial))
        if flipped:
            high = trial
        else:
            low = trial
        if high - low < resolution:
            break
        count += 1
    return rows


def table(rows):
    columns = [list(column) for column in zip(*rows)]
    return {name: np.array(values, dtype=float) for name, values in zip(snm.COLUMNS, columns)}


def write(path, rows):
    text = " ".join(snm.COLUMNS) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows)
    path.write_text(text + "\n")


def test_known_margins():
    figures = snm.snm(table(bisection(0, 0.240) + bisection(1, 0.180)))
    assert figures["snm_q0_mv"] == pytest.approx(240, abs=1)
    assert figures["snm_q1_mv"] == pytest.approx(180, abs=1)
    assert figures["snm_deep_mv"] == figures["snm_q1_mv"]


def test_half_the_margin_reads_half():
    full = snm.snm(table(bisection(0, 0.200) + bisection(1, 0.300)))["snm_deep_mv"]
    half = snm.snm(table(bisection(0, 0.100) + bisection(1, 0.300)))["snm_deep_mv"]
    assert full == pytest.approx(200, abs=1)
    assert half == pytest.approx(100, abs=1)


@pytest.mark.parametrize("q0, q1, smaller", [(0.15, 0.25, "snm_q0_mv"), (0.25, 0.15, "snm_q1_mv")])
@pytest.mark.parametrize("first", [0, 1])
def test_smaller_state_in_both_orders(q0, q1, smaller, first):
    searches = {0: bisection(0, q0), 1: bisection(1, q1)}
    figures = snm.snm(table(searches[first] + searches[1 - first]))
    assert figures["snm_deep_mv"] == pytest.approx(150, abs=1)
    assert figures[smaller] == figures["snm_deep_mv"]


def test_vgnd_at_hold_and_at_the_last_held_point():
    figures = snm.snm(table(bisection(0, 0.2) + bisection(1, 0.3)))
    assert figures["vgnd_hold_mv"] == pytest.approx(1000 * LOW)
    assert figures["vgnd_held_mv"] == pytest.approx(1000 * (LOW + 0.1 * 0.2), abs=0.5)


def test_point_left_with_the_tile_scattered_fails():
    rows = bisection(0, 0.2, lost_first_try=True)
    last_flip = max(index for index, row in enumerate(rows) if row[1] == 1)
    del rows[last_flip]
    with pytest.raises(WaveError, match="lost its data"):
        snm.snm(table(rows + bisection(1, 0.3)))


def test_point_that_did_not_converge_fails():
    rows = bisection(0, 0.2)
    rows[4] = point(0, 0, rows[4][2], False, converged=0)
    with pytest.raises(WaveError, match="did not converge"):
        snm.snm(table(rows + bisection(1, 0.3)))


def test_held_above_a_flip_fails():
    rows = bisection(0, 0.2, lost_first_try=False)
    rows.append(point(0, 0, 0.45, False))
    with pytest.raises(WaveError, match="held at"):
        snm.snm(table(rows + bisection(1, 0.3)))


def test_coarse_search_fails():
    with pytest.raises(WaveError, match="lies between"):
        snm.snm(table(bisection(0, 0.2, resolution=0.01) + bisection(1, 0.3)))


def test_no_flip_fails():
    rows = [point(0, 0, 0.0, False), point(0, 0, 0.6, False)]
    with pytest.raises(WaveError, match="no noise"):
        snm.snm(table(rows + bisection(1, 0.3)))


def test_not_held_without_noise_fails():
    rows = [point(0, 0, 0.0, True), point(0, 1, 0.0, True)]
    with pytest.raises(WaveError, match="without noise"):
        snm.snm(table(rows + bisection(1, 0.3)))


def test_missing_state_fails():
    with pytest.raises(WaveError, match="no points"):
        snm.snm(table(bisection(0, 0.2)))


def test_measure_reads_the_points(tmp_path):
    write(tmp_path / snm.POINTS, bisection(0, 0.2) + bisection(1, 0.3))
    assert snm.measure(tmp_path)["snm_deep_mv"] == pytest.approx(200, abs=1)


def test_recorded_run():
    # a run of the bench at tt, 1.08 V, -40 C, first mismatch sample: both states gave margins near 300 mV
    figures = snm.measure(CASES / "snm_tt_cold")
    assert 250 < figures["snm_deep_mv"] < 350
    assert figures["snm_deep_mv"] == min(figures["snm_q0_mv"], figures["snm_q1_mv"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError):
        snm.measure(tmp_path)
    assert main(lambda: snm.measure(tmp_path)) == 1


def test_garbled_table_fails(tmp_path):
    write(tmp_path / snm.POINTS, bisection(0, 0.2) + bisection(1, 0.3))
    text = (tmp_path / snm.POINTS).read_text().split("\n")
    text[5] = text[5].replace(" ", " x", 1)
    (tmp_path / snm.POINTS).write_text("\n".join(text))
    with pytest.raises(WaveError):
        snm.measure(tmp_path)


def test_wrong_header_fails(tmp_path):
    write(tmp_path / snm.POINTS, bisection(0, 0.2) + bisection(1, 0.3))
    text = (tmp_path / snm.POINTS).read_text().replace("vgnd", "vgnd_mv", 1)
    (tmp_path / snm.POINTS).write_text(text)
    with pytest.raises(WaveError, match="columns"):
        snm.measure(tmp_path)


def devices(text):
    """Device lines by name, with their sizes."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv" in line:
            found[words[0]] = (words[1:5], words[5], re.findall(r"\b(?:w|l|ng|ad|as|pd|ps)=\S+", line))
    return found


def test_copy_matches_the_cell():
    cell = devices((ROOT / "cells/vhr_cell8t.sp").read_text())
    bench = (ROOT / "benches/hold.sp").read_text()
    copy = devices(bench[bench.index(".subckt hold_cell_noisy"):bench.index(".ends hold_cell_noisy")])
    assert set(copy) == set(cell)
    gates = {"XPU1": "GA", "XPD1": "GA", "XPU2": "GB", "XPD2": "GB"}
    for name, (nodes, model, sizes) in cell.items():
        expected = [gates[name] if name in gates and index == 1 else node for index, node in enumerate(nodes)]
        assert copy[name] == (expected, model, sizes), name
