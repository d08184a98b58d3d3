import importlib.util
import sys
from pathlib import Path

import pytest

from vhr.waves import WaveError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("wake_run", BENCHES / "wake_run.py")
wake_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake_run)

VDD = 1.2
DECK = """wake test
.include macro/vhr_tile4x4.sp
.include macro/vhr_array.sp
.ic v(xdeep.xcore.xarray.xt0_0.xc0_0.q)=0 v(xdeep.xcore.xrs0.ln)=0
"""


def compose(tmp_path, netlist_text):
    (tmp_path / "deck.sp").write_text(DECK)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    run = tmp_path / "run"
    run.mkdir()
    return wake_run.compose(tmp_path / "deck.sp", run, tmp_path / "header.spice", netlist).read_text()


def test_compose_takes_the_extracted_tile(tmp_path):
    text = compose(tmp_path, ".subckt vhr_tile4x4 WWL0 VDD VSS\nX0 xc0_0_q xc0_0_qb VSS VSS sg13_lv_nmos\n.ends\n")
    assert "macro/vhr_tile4x4.sp" not in text
    assert "macro/vhr_array.sp" in text
    assert "v(xdeep.xcore.xarray.xt0_0.xc0_0_q)=0" in text
    assert "v(xdeep.xcore.xrs0.ln)=0" in text


def test_compose_keeps_the_schematic_tile(tmp_path):
    text = compose(tmp_path, ".subckt vhr_cell8t WWL WBL\n.ends\n")
    assert "macro/vhr_tile4x4.sp" in text
    assert "v(xdeep.xcore.xarray.xt0_0.xc0_0.q)=0" in text


def asleep(word=0x5555):
    values = {"xlight.xcore.slp": VDD, "xlight.xcore.park": VDD, "rdy_light": 0.0, "xlight.xcore.light_n": 0.0,
              "xlight.xcore.xarray.xt0_0.vgnd": 0.0, "xlight.xcore.xdec.w0n": VDD, "clk_src_light": 0.0,
              "xdeep.xcore.slp": VDD, "vdd": VDD}
    values.update({f"q{bit}_light": VDD * ((word >> bit) & 1) for bit in range(16)})
    return values


def test_entry_state_keeps_the_light_macro_only_and_leaves_out_its_tiles():
    found = wake_run.entry_state(asleep(), VDD)
    assert "xlight.xcore.xarray.xt0_0.vgnd" not in found
    assert found["xlight.xcore.xdec.w0n"] == VDD
    assert found["clk_src_light"] == 0.0
    assert "xdeep.xcore.slp" not in found and "vdd" not in found


def test_entry_state_refuses_a_macro_awake_or_a_wrong_word():
    awake = asleep()
    awake["xlight.xcore.slp"] = 0.0
    with pytest.raises(WaveError):
        wake_run.entry_state(awake, VDD)
    with pytest.raises(WaveError):
        wake_run.entry_state(asleep(word=0x5557), VDD)
    deep = asleep()
    deep["xlight.xcore.light_n"] = VDD
    with pytest.raises(WaveError):
        wake_run.entry_state(deep, VDD)


def settled_deep(lost=(), iso=VDD):
    """The deep macro's operating point: every cell on the checkerboard, the always-on block in deep sleep."""
    values = {"xdeep.xcore.ds": VDD, "xdeep.xcore.iso": iso, "xdeep.xcore.slp": VDD, "xdeep.xcore.park": VDD,
              "xdeep.xcore.vddp": 0.004, "@n.xdeep.xcore.x1[id]": 1e-9}
    for tile_row in range(4):
        for tile_column in range(4):
            for row in range(4):
                for column in range(4):
                    word_row = 4 * tile_row + row
                    bit = (word_row + 4 * tile_column + column) % 2 ^ ((tile_row, tile_column, row, column) in lost)
                    cell = f"xdeep.xcore.xarray.xt{tile_row}_{tile_column}.xc{row}_{column}"
                    values[f"{cell}_q"] = VDD if bit else 0.3
                    values[f"{cell}_qb"] = 0.3 if bit else VDD
    return values


def test_deep_state_keeps_every_node():
    found = wake_run.deep_state(settled_deep(), VDD)
    assert found["xdeep.xcore.vddp"] == 0.004
    assert found["xdeep.xcore.xarray.xt3_3.xc3_3_q"] in (VDD, 0.3)
    assert not any(name.startswith("@") for name in found)


def test_deep_state_refuses_a_lost_cell_or_an_awake_block():
    with pytest.raises(WaveError):
        wake_run.deep_state(settled_deep(lost=[(2, 1, 0, 3)]), VDD)
    with pytest.raises(WaveError):
        wake_run.deep_state(settled_deep(iso=0.0), VDD)


def sleeping_tile(lost=()):
    values = {"xt.vgnd": 0.3, "xl.vgnd": 0.24}
    for tile in ("xt", "xl"):
        for row in range(4):
            for column in range(4):
                bit = (row + column) % 2 ^ ((tile, row, column) in lost)
                values[f"{tile}.xc{row}_{column}_q"] = VDD if bit else 0.3
                values[f"{tile}.xc{row}_{column}_qb"] = 0.3 if bit else VDD
    return values


def test_tile_state_fills_every_tile_of_the_light_macro():
    found = wake_run.tile_state(sleeping_tile(), VDD)
    assert found["xlight.xcore.xarray.xt0_1.vgnd"] == 0.24
    assert found["xlight.xcore.xarray.xt2_2.xc0_1_q"] == VDD
    assert not any(name.startswith("xdeep") for name in found)
    assert len(found) == 16 * 33


def test_tile_state_refuses_a_lost_cell():
    with pytest.raises(WaveError):
        wake_run.tile_state(sleeping_tile(lost=[("xl", 2, 3)]), VDD)


def test_supply_current_is_the_last_sweep_point(tmp_path):
    table = tmp_path / "wake_deep.txt"
    table.write_text("temp-sweep vdd#branch v(x)\n27 -3e-9 1.2\n-40 -2.5e-10 1.1\n")
    assert wake_run.supply_current_na(table) == pytest.approx(0.25)
    table.write_text("temp-sweep vdd#branch v(x)\n27 -2.5e-10 1.2\n-40 -3e-9 1.1\n")
    assert wake_run.supply_current_na(table) == pytest.approx(3.0)


def test_supply_current_without_its_branch_fails(tmp_path):
    table = tmp_path / "wake_deep.txt"
    table.write_text("temp-sweep vbench#branch v(x)\n27 -3e-9 1.2\n-40 -2.5e-10 1.1\n")
    with pytest.raises(WaveError):
        wake_run.supply_current_na(table)
