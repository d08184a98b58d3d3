import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("periph_area", ROOT / "benches" / "compare" / "periph_area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)


def footprint(line):
    tokens = line.lower().split()
    return area.device_footprint(tokens[5], dict(token.split("=") for token in tokens[6:]))


def tile_gds(path, width_um, height_um):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vhr_tile4x4")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width_um, height_um))
    layout.write(str(path))
    return path


def files(tmp_path, **changes):
    paths = {
        "top": CASES / "periph_area_top.sp",
        "blocks": [CASES / "periph_area_blocks.sp"],
        "array": CASES / "periph_area_array.sp",
        "tile_netlists": [CASES / "periph_area_tile.sp"],
        # the case tile's devices cover 2.658 um^2: a tile of 26.58 um^2 packs them at 0.1
        "tile_gds": tile_gds(tmp_path / "tile.gds", 5.316, 5.0),
        "lef": CASES / "periph_area_cells.lef",
        "ctrl_netlist": CASES / "periph_area_ctrl.sp",
        "ctrl_report": CASES / "periph_area_flow.json",
    }
    paths.update(changes)
    return paths


def test_device_footprint_is_the_pcell_activ_box():
    # 0.6 um wide, 0.2 um long: (0.2 + 2 x 0.34) x 0.6; with W and L swapped it would be (0.6 + 0.74) x 0.3
    assert footprint("XM d g s b sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1") == pytest.approx(0.528, abs=1e-9)
    # a finger under 0.3 um gets 0.3 um contact pads: (2 + 2 x 0.37) x 0.3, not 0.15 x (2 + 0.68)
    assert footprint("XM d g s b sg13_lv_pmos w=0.15u l=2u ng=1") == pytest.approx(0.822, abs=1e-9)
    # two 0.3 um fingers share a diffusion: 2 x 0.13 + 2 x 0.34 + 0.38 long, as the kit's PCell draws it
    assert footprint("XM d g s b sg13_lv_nmos w=0.6u l=0.13u ng=2") == pytest.approx(0.396, abs=1e-9)
    assert footprint("XM d g s b sg13_lv_nmos w=1e-06 l=1.3e-07 m=2") == pytest.approx(2 * 0.81, abs=1e-9)


def test_device_outside_the_model_range_fails():
    with pytest.raises(area.AreaError):
        footprint("XM d g s b sg13_lv_nmos w=0.13u l=0.6u")
    with pytest.raises(area.AreaError):
        footprint("XM d g s b sg13_hv_nmos w=0.6u l=0.13u")
    with pytest.raises(area.AreaError):
        footprint("XM d g s b sg13_lv_nmos w=0.6u")
    with pytest.raises(area.AreaError):
        footprint("XM d g s b sg13_lv_nmos w=0.6x l=0.13u")


def test_estimate_of_a_known_netlist(tmp_path):
    result = area.estimate_files(**files(tmp_path))
    assert result["tile_footprint"] == pytest.approx(2.658)
    assert result["tile_area"] == pytest.approx(26.58)
    assert result["packing"] == pytest.approx(0.1)
    parts = result["parts"]
    assert parts["rowdec"]["area"] == pytest.approx(2.43)
    assert parts["wdrv"]["count"] == 2
    assert parts["wdrv"]["area"] == pytest.approx(16.2)
    assert parts["rdsense"]["area"] == pytest.approx(3.96)
    assert parts["aon"]["area"] == pytest.approx(2.61)
    assert parts["psw"]["area"] == pytest.approx(15.24)
    assert parts["buffers"]["area"] == pytest.approx(2.88 * 3.78)
    assert parts["ctrl"]["area"] == pytest.approx(20.0)
    assert result["ctrl_cells"] == pytest.approx(2 * 1.44 * 3.78)
    assert result["periphery"] == pytest.approx(71.3264)
    assert result["bits"] == 4
    assert result["array"] == pytest.approx(53.16)
    assert result["latch"] == pytest.approx(8.16 * 3.78)
    text = area.report(result)
    assert "macro_bit_um2 = 31.12" in text
    assert "array_bit_um2 = 13.29" in text
    assert "periphery_um2 = 71.3" in text


def test_garbled_netlists_fail(tmp_path):
    text = (CASES / "periph_area_blocks.sp").read_text()
    cases = {
        "no_ends.sp": text.replace(".ends vhr_wdrv", ""),
        "resistor.sp": text.replace("CW A VSS 2f", "RW A VSS 2k"),
        "unknown_cell.sp": text.replace("sg13_lv_nmos w=1u", "sg13_xx_nmos w=1u"),
        "empty.sp": "* nothing\n",
    }
    for name, garbled in cases.items():
        path = tmp_path / name
        path.write_text(garbled)
        with pytest.raises(area.AreaError):
            area.estimate_files(**files(tmp_path, blocks=[path]))


def test_missing_inputs_fail(tmp_path):
    for key in ("top", "array", "lef", "ctrl_netlist", "ctrl_report", "tile_gds"):
        with pytest.raises(area.AreaError):
            area.estimate_files(**files(tmp_path, **{key: tmp_path / "missing"}))
    report = tmp_path / "report.json"
    report.write_text('{"finish__design__instance__count__stdcell": 5}')
    with pytest.raises(area.AreaError):
        area.estimate_files(**files(tmp_path, ctrl_report=report))
    report.write_text('{"finish__design__instance__area__stdcell": 20.0')
    with pytest.raises(area.AreaError):
        area.estimate_files(**files(tmp_path, ctrl_report=report))
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    with pytest.raises(area.AreaError):
        area.estimate_files(**files(tmp_path, tile_gds=gds))
    lef = tmp_path / "garbled.lef"
    lef.write_text((CASES / "periph_area_cells.lef").read_text().replace("SIZE 2.88 BY 3.78", "SIZE 2.88 3.78"))
    with pytest.raises(area.AreaError):
        area.estimate_files(**files(tmp_path, lef=lef))
    assert area.main(["--ctrl-report", str(tmp_path / "missing")]) == 1


def test_top_without_always_on_block_or_header_fails(tmp_path):
    text = (CASES / "periph_area_top.sp").read_text()
    for line in ("XAON A B VDD VSS vhr_aon\n", "XPSW A B VDD VSS vhr_psw\n"):
        top = tmp_path / "top.sp"
        top.write_text(text.replace(line, ""))
        with pytest.raises(area.AreaError):
            area.estimate_files(**files(tmp_path, top=top))
