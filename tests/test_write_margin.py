from pathlib import Path

import numpy as np
import pytest

from vhr import write_margin
from vhr.waves import WaveError, main, read_sweep

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.08


def case(pullup, direction):
    """A sweep written by tests/cases/write_margin_cases.sp."""
    cell = {"nominal": "xn", "strong": "xs"}[pullup] + {"down": "d", "up": "u"}[direction]
    level = f"v(wbl{direction})"
    sweep = read_sweep(CASES / f"write_margin_{pullup}_{direction}.txt", (level, f"v({cell}.q)", f"v({cell}.qb)"))
    return sweep[level], sweep[f"v({cell}.q)"], sweep[f"v({cell}.qb)"]


def flipping_at(trip, rising=False):
    level = np.linspace(VDD, 0, 1081)
    if rising:
        level = level[::-1]
    q = np.where(level > trip, VDD, 0.05)
    return level, q, VDD - q


def test_known_flip_level():
    assert write_margin.write_margin(*flipping_at(0.4)) == pytest.approx(0.4, abs=0.0011)


def test_never_flipped_reads_zero():
    level = np.linspace(VDD, 0, 100)
    assert write_margin.write_margin(level, np.full_like(level, VDD), np.zeros_like(level)) == 0.0


def test_sweep_directions_differ():
    # rising from the written branch, DC continuation never leaves it and the figure reads the supply
    down = write_margin.write_margin(*case("nominal", "down"))
    up = write_margin.write_margin(*case("nominal", "up"))
    assert 0.3 < down < 0.9
    assert up > down + 0.3


def test_stronger_pullup_lowers_the_margin():
    nominal = write_margin.write_margin(*case("nominal", "down"))
    strong = write_margin.write_margin(*case("strong", "down"))
    assert strong < nominal - 0.05


def write(path, level, q, qb, vgnd=None, header="v-sweep v(WBL0) v(xt.xc0_0.q) v(xt.xc0_0.qb) v(xt.vgnd)"):
    vgnd = np.full_like(level, 0.02) if vgnd is None else vgnd
    rows = np.column_stack([level, level, q, qb, vgnd])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_measure_in_millivolts(tmp_path):
    level, q, qb = flipping_at(0.25)
    write(tmp_path / "write_sweep.txt", level, q, qb, vgnd=0.1 * level)
    figures = write_margin.measure(tmp_path)
    assert figures["write_margin_mv"] == pytest.approx(250, abs=1.1)
    assert figures["vgnd_write_mv"] == pytest.approx(25, abs=0.5)


def test_extracted_net_names(tmp_path):
    level, q, qb = flipping_at(0.25)
    header = "v-sweep v(WBL0) v(xt.xc0_0_q) v(xt.xc0_0_qb) v(xt.vgnd)"
    write(tmp_path / "write_sweep.txt", level, q, qb, vgnd=0.1 * level, header=header)
    assert write_margin.measure(tmp_path)["write_margin_mv"] == pytest.approx(250, abs=1.1)
    swapped = "v-sweep v(WBL0) v(xt.xc0_0_qb) v(xt.xc0_0_q) v(xt.vgnd)"
    write(tmp_path / "write_sweep.txt", level, q, qb, vgnd=0.1 * level, header=swapped)
    with pytest.raises(WaveError):
        write_margin.measure(tmp_path)


def test_rising_sweep_is_refused(tmp_path):
    write(tmp_path / "write_sweep.txt", *flipping_at(0.4, rising=True))
    with pytest.raises(WaveError):
        write_margin.measure(tmp_path)


def test_cell_already_written_is_refused(tmp_path):
    level, q, qb = flipping_at(0.4)
    write(tmp_path / "write_sweep.txt", level, qb, q)
    with pytest.raises(WaveError):
        write_margin.measure(tmp_path)


def test_missing_or_garbled_sweep_fails(tmp_path):
    assert main(lambda: write_margin.measure(tmp_path)) == 1
    write(tmp_path / "write_sweep.txt", *flipping_at(0.4))
    lines = (tmp_path / "write_sweep.txt").read_text().split("\n")
    lines[3] = lines[3] + " 1.0"
    (tmp_path / "write_sweep.txt").write_text("\n".join(lines))
    with pytest.raises(WaveError):
        write_margin.measure(tmp_path)
