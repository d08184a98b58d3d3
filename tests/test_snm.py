import re
from pathlib import Path

import numpy as np
import pytest

from vhr import snm
from vhr.waves import WaveError, main

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.0


def step(x, trip, low=0.0, high=VDD, width=0.1):
    """An inverter's output, falling linearly from high to low across width about trip (a gain of ten)."""
    return low + (high - low) * np.clip(0.5 - (x - trip) / width, 0, 1)


def sweep(trip_forward, trip_back, rising=True, back_low=0.0, lost_after=None):
    """The opened cell: QB = first inverter of IN, Q = second inverter of QB."""
    level = np.linspace(0, VDD, 2001)
    if not rising:
        level = level[::-1]
    qb = step(level, trip_forward)
    q = step(qb, trip_back, low=back_low)
    tile = np.full_like(level, 0.9)
    if lost_after is not None:
        tile[(level > lost_after) if rising else (level < lost_after)] = 0.0
    return {"v(in)": level, "v(qb)": qb, "v(q)": q, "v(xt.vgnd)": np.full_like(level, 0.3), "tile": tile}


def test_ideal_lobes_have_known_sides():
    # the squares run knee to knee: (0, 0.65) to (0.35, 1) and (0.45, 0) to (1, 0.55)
    data = sweep(0.4, 0.6)
    q0, q1 = snm.lobes((data["v(in)"], data["v(qb)"]), (data["v(q)"], data["v(qb)"]))
    assert q0 == pytest.approx(0.35, abs=0.005)
    assert q1 == pytest.approx(0.55, abs=0.005)


@pytest.mark.parametrize("forward, back, smaller", [(0.4, 0.6, "snm_q0_mv"), (0.6, 0.4, "snm_q1_mv")])
def test_smaller_lobe_in_both_orders(forward, back, smaller):
    figures = snm.snm(sweep(forward, back), sweep(forward, back, rising=False), VDD)
    assert figures["snm_deep_mv"] == pytest.approx(350, abs=5)
    assert figures[smaller] == figures["snm_deep_mv"]
    other = ({"snm_q0_mv", "snm_q1_mv"} - {smaller}).pop()
    assert figures[other] == pytest.approx(550, abs=5)


def test_each_lobe_from_its_own_sweep():
    # narrow lobes, so each square leans on a ramp: corners (0, 3.5 - 11 s) and (s, 3.5 - 10 s) give s = 2.85 / 11,
    # and (0.65, 0) to (0.65 + s, s) on the return ramp 0.65 + s = 3 - 10 s gives s = 2.35 / 11
    figures = snm.snm(sweep(0.3, 0.6), sweep(0.6, 0.25, rising=False), VDD)
    assert figures["snm_q0_mv"] == pytest.approx(1000 * 2.85 / 11, abs=2)
    assert figures["snm_q1_mv"] == pytest.approx(1000 * 2.35 / 11, abs=2)
    assert figures["snm_deep_mv"] == figures["snm_q1_mv"]


def test_points_after_the_tile_lost_its_state_are_dropped():
    good = sweep(0.4, 0.6)
    broken = sweep(0.4, 0.6, lost_after=0.45)
    broken["v(qb)"][broken["tile"] < 0.5] = VDD
    figures = snm.snm(broken, sweep(0.4, 0.6, rising=False), VDD)
    assert figures["snm_q0_mv"] == pytest.approx(snm.snm(good, sweep(0.4, 0.6, rising=False), VDD)["snm_q0_mv"], abs=5)


def test_no_lobe_reads_zero():
    # the second inverter never pulls Q below the first one's trip point: no state with Q = 0
    data = sweep(0.5, 0.5, back_low=0.6)
    q0, q1 = snm.lobes((data["v(in)"], data["v(qb)"]), (data["v(q)"], data["v(qb)"]))
    assert q0 == 0.0
    assert q1 > 0.3


def test_vgnd_at_the_trip_point():
    data = sweep(0.4, 0.6)
    data["v(xt.vgnd)"] = 0.3 + 0.2 * data["v(in)"]
    assert snm.trip_vgnd(data) == pytest.approx(0.3 + 0.2 * 0.4, abs=0.005)


def write(path, data):
    names = ["v-sweep"] + list(snm.COLUMNS)
    rows = np.column_stack([data["v(in)"]] + [data[name] for name in snm.COLUMNS])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))


def test_measure_reads_both_files(tmp_path):
    write(tmp_path / "hold_sweep_up.txt", sweep(0.4, 0.6))
    write(tmp_path / "hold_sweep_down.txt", sweep(0.4, 0.6, rising=False))
    assert snm.measure(tmp_path)["snm_deep_mv"] == pytest.approx(350, abs=5)


def test_missing_sweep_fails(tmp_path):
    write(tmp_path / "hold_sweep_up.txt", sweep(0.4, 0.6))
    with pytest.raises(WaveError):
        snm.measure(tmp_path)
    assert main(lambda: snm.measure(tmp_path)) == 1


def test_garbled_sweep_fails(tmp_path):
    write(tmp_path / "hold_sweep_up.txt", sweep(0.4, 0.6))
    write(tmp_path / "hold_sweep_down.txt", sweep(0.4, 0.6, rising=False))
    text = (tmp_path / "hold_sweep_down.txt").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "hold_sweep_down.txt").write_text("\n".join(text))
    with pytest.raises(WaveError):
        snm.measure(tmp_path)


@pytest.mark.parametrize("rising", [True, False])
def test_sweep_that_stopped_short_fails(rising):
    # an aborted analysis leaves the points up to where it stopped
    short = {name: values[:1200] for name, values in sweep(0.4, 0.6, rising=rising).items()}
    up, down = (short, sweep(0.4, 0.6, rising=False)) if rising else (sweep(0.4, 0.6), short)
    with pytest.raises(WaveError):
        snm.snm(up, down, VDD)


def test_sweep_lost_from_the_start_fails():
    with pytest.raises(WaveError):
        snm.snm(sweep(0.4, 0.6, lost_after=-1), sweep(0.4, 0.6, rising=False), VDD)


def devices(text):
    """Device lines by name, with their sizes."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv" in line:
            found[words[0]] = (words[1:5], words[5], re.findall(r"\b(?:w|l|ng|ad|as|pd|ps)=\S+", line))
    return found


def test_opened_copy_matches_the_cell():
    cell = devices((ROOT / "cells/vhr_cell8t.sp").read_text())
    bench = (ROOT / "benches/hold.sp").read_text()
    copy = devices(bench[bench.index(".subckt hold_cell_open"):bench.index(".ends hold_cell_open")])
    assert set(copy) == set(cell)
    for name, (nodes, model, sizes) in cell.items():
        opened = [("IN" if node == "Q" and name in ("XPU2", "XPD2") and index == 1 else node)
                  for index, node in enumerate(nodes)]
        assert copy[name] == (opened, model, sizes), name
