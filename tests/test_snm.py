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


def sweep(stored, margin, knee=None, lost_at=None, first_flipped=False, span=0.04):
    """Rows as the bench writes them for a cell that holds up to exactly margin volts of noise.

    Below zero the tile is written and settles (noise -vdd/2, then zero); from zero the noise follows the sweep in
    10 mV steps up to the knee, 1 mV steps beyond it. A cell of the tile loses its data from noise lost_at on."""
    if knee is None:
        knee = max(round(margin, 2) - 0.01, 0.0)
    rows = []
    for step in range(-42, round(100 * knee) + round(1000 * span) + 1):
        where = step / 100
        if where < 0:
            noise = -VDD / 2 if where < -0.33 else 0.0
        else:
            noise = min(where, knee) + max(where - knee, 0) / 10
        noise = round(noise, 6)
        flipped = first_flipped or noise > margin + 1e-9
        low = LOW + 0.1 * max(noise, 0)
        q, qb = (VDD, low) if (stored == 1) != flipped else (low, VDD)
        tile = -0.6 if lost_at is not None and noise >= lost_at and where >= 0 else VDD - LOW
        rows.append([where, noise, q, qb, low, tile, VDD])
    return rows


def table(rows):
    return {name: np.array(values, dtype=float) for name, values in zip(snm.COLUMNS, zip(*rows))}


def write(folder, rows0, rows1):
    for stored, rows in ((0, rows0), (1, rows1)):
        text = " ".join(snm.COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
        (folder / snm.SWEEPS[stored]).write_text(text + "\n")


def figures(margin0, margin1, **options):
    return snm.snm({0: table(sweep(0, margin0, **options)), 1: table(sweep(1, margin1, **options))})


def test_known_jump():
    found = figures(0.237, 0.281)
    assert found["snm_q0_mv"] == pytest.approx(237.0, abs=1e-6)
    assert found["snm_q1_mv"] == pytest.approx(281.0, abs=1e-6)
    assert found["snm_deep_mv"] == found["snm_q0_mv"]


@pytest.mark.parametrize("margin0, margin1, smaller", [(0.150, 0.250, "snm_q0_mv"), (0.250, 0.150, "snm_q1_mv")])
def test_smaller_state_in_both_orders(margin0, margin1, smaller):
    found = figures(margin0, margin1)
    assert found["snm_deep_mv"] == pytest.approx(150, abs=1e-6)
    assert found[smaller] == found["snm_deep_mv"]


def test_vgnd_at_zero_noise_and_at_the_trip():
    found = figures(0.2, 0.3)
    assert found["vgnd_hold_mv"] == pytest.approx(1000 * LOW)
    assert found["vgnd_trip_q0_mv"] == pytest.approx(1000 * (LOW + 0.1 * 0.2))
    assert found["vgnd_trip_q1_mv"] == pytest.approx(1000 * (LOW + 0.1 * 0.3))


def test_first_point_flipped_fails():
    with pytest.raises(WaveError, match="without noise"):
        snm.snm({0: table(sweep(0, 0.2, first_flipped=True)), 1: table(sweep(1, 0.3))})


def test_tile_cell_lost_before_the_jump_fails():
    with pytest.raises(WaveError, match="lost its data"):
        snm.snm({0: table(sweep(0, 0.2)), 1: table(sweep(1, 0.3, lost_at=0.25))})


def test_tile_lost_past_the_jump_counts_nothing():
    found = snm.snm({0: table(sweep(0, 0.2, lost_at=0.201)), 1: table(sweep(1, 0.3))})
    assert found["snm_deep_mv"] == pytest.approx(200, abs=1e-6)


def test_sweep_stopped_short_fails():
    with pytest.raises(WaveError, match="without flipping"):
        snm.snm({0: table(sweep(0, 0.2, knee=0.1)), 1: table(sweep(1, 0.3))})


def test_jump_in_the_coarse_steps_fails():
    with pytest.raises(WaveError, match="coarser"):
        snm.snm({0: table(sweep(0, 0.2, knee=0.25)), 1: table(sweep(1, 0.3))})


def test_measure_reads_both_sweeps(tmp_path):
    write(tmp_path, sweep(0, 0.212), sweep(1, 0.305))
    assert snm.measure(tmp_path)["snm_deep_mv"] == pytest.approx(212, abs=1e-6)


def test_missing_sweep_fails(tmp_path):
    write(tmp_path, sweep(0, 0.2), sweep(1, 0.3))
    (tmp_path / snm.SWEEPS[1]).unlink()
    with pytest.raises(WaveError, match="no such table"):
        snm.measure(tmp_path)
    assert main(lambda: snm.measure(tmp_path)) == 1


def test_garbled_sweep_fails(tmp_path):
    write(tmp_path, sweep(0, 0.2), sweep(1, 0.3))
    lines = (tmp_path / snm.SWEEPS[0]).read_text().split("\n")
    lines[30] = lines[30].replace(" ", " x", 1)
    (tmp_path / snm.SWEEPS[0]).write_text("\n".join(lines))
    with pytest.raises(WaveError):
        snm.measure(tmp_path)
    assert main(lambda: snm.measure(tmp_path)) == 1


def test_missing_column_fails(tmp_path):
    write(tmp_path, sweep(0, 0.2), sweep(1, 0.3))
    path = tmp_path / snm.SWEEPS[1]
    path.write_text(path.read_text().replace("tile", "tiles", 1))
    with pytest.raises(WaveError, match="no column tile"):
        snm.measure(tmp_path)


def test_recorded_run():
    # both sweeps of one run of the bench at ff_hot, 1.08 V, -40 C, mismatch sample 2, the tile extracted
    found = snm.measure(CASES / "snm_ff_cold")
    assert found == pytest.approx({"snm_deep_mv": 300.0, "snm_q0_mv": 300.0, "snm_q1_mv": 302.0,
                                   "vgnd_hold_mv": 272.609, "vgnd_trip_q0_mv": 395.161,
                                   "vgnd_trip_q1_mv": 394.368}, abs=0.001)


def devices(text):
    """Device lines by name, with their nodes, model and sizes."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv" in line:
            found[words[0]] = (words[1:5], words[5], re.findall(r"\b(?:w|l|ng|ad|as|pd|ps)=\S+", line))
    return found


def subcircuit(text, name):
    return re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b", text, re.M | re.S)[0]


def test_bench_measures_the_cells_own_core():
    cell = (ROOT / "cells/vhr_cell8t.sp").read_text()
    bench = (ROOT / "benches/hold.sp").read_text()
    assert ".subckt" not in bench
    assert re.search(r"^XM .* vhr_cell8t_core$", bench, re.M)
    closed = subcircuit(cell, "vhr_cell8t")
    assert re.search(r"^XCORE WWL WBL WBLB RWL RBL VGND VDD VSS Q QB QB Q vhr_cell8t_core$", closed, re.M)
    assert not devices(closed)
    assert len(devices(subcircuit(cell, "vhr_cell8t_core"))) == 8
    assert not re.search(r"\bm\s*=", cell)
