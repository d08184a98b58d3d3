"""scripts/plot_datasheet.py: reading signoff's values.csv and table.md, the model bench's logs and the model's sweep,
and the per-corner table; every missing or garbled input fails."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
CONFIG = CASES / "datasheet_config.toml"

spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)
DatasheetError = plot_datasheet.DatasheetError

# samples whose mean -/+ 3 sigma (sample sigma 10 mV) are the pairs in datasheet_values.csv
SAMPLES = {("tt", "-40"): [300.0, 290.0, 280.0], ("tt", "85"): [250.0, 240.0, 230.0],
           ("ss_cold", "-40"): [310.0, 300.0, 290.0], ("ss_cold", "85"): [260.0, 250.0, 240.0]}


def corners():
    return plot_datasheet.read_corners(CONFIG)


def spec_folder(tmp_path, values_text=None):
    folder = tmp_path / "spec"
    folder.mkdir()
    (folder / "values.csv").write_text(values_text or (CASES / "datasheet_values.csv").read_text())
    shutil.copy(CASES / "datasheet_table.md", folder / "table.md")
    for (corner, temp), figures in SAMPLES.items():
        for number, figure in enumerate(figures, start=1):
            run = folder / "hold" / f"{corner}_temp_{temp}_vdd_1.08_sample_{number}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"snm_deep_mv = {figure:g}\nsnm_q0_mv = {figure + 6:g}\n")
    return folder


# ---- values.csv ----

def test_values_known_figures_exactly():
    values = plot_datasheet.read_values(CASES / "datasheet_values.csv", corners())
    rows = plot_datasheet.rows_of(values)
    assert plot_datasheet.row_figure(rows, "read_access", "tt", "case") == 0.488329
    assert plot_datasheet.row_figure(rows, "read_access", "ss_cold", "case") == 0.857346
    assert plot_datasheet.row_figure(rows, "sleep_current", "ff_hot", "case") == 192.762
    assert rows["read_access"]["unit"] == "ns"
    assert plot_datasheet.row_netlist(values, "read_access", "ff_hot", "case") == "extracted"
    assert plot_datasheet.row_netlist(values, "model_access", "ff_hot", "case") == "schematic"


def test_values_sample_groups():
    rows = plot_datasheet.rows_of(plot_datasheet.read_values(CASES / "datasheet_values.csv", corners()))
    groups = rows["hold_snm_deep"]["groups"]
    assert groups == {
        ("tt", (("temp", "-40"), ("vdd", "1.08")), "3sigma", 3): [260.0, 320.0],
        ("tt", (("temp", "85"), ("vdd", "1.08")), "3sigma", 3): [210.0, 270.0],
        ("ss_cold", (("temp", "-40"), ("vdd", "1.08")), "3sigma", 3): [270.0, 330.0],
        ("ss_cold", (("temp", "85"), ("vdd", "1.08")), "3sigma", 3): [220.0, 280.0]}


def test_samples_grouped_by_corner_and_temperature(tmp_path):
    run = plot_datasheet.read_run(spec_folder(tmp_path), CONFIG)
    groups = plot_datasheet.hold_samples(run, run["folder"], "hold_snm_deep")
    assert list(groups) == [("tt", (("temp", "-40"), ("vdd", "1.08"))), ("tt", (("temp", "85"), ("vdd", "1.08"))),
                            ("ss_cold", (("temp", "-40"), ("vdd", "1.08"))),
                            ("ss_cold", (("temp", "85"), ("vdd", "1.08")))]
    assert groups[("ss_cold", (("temp", "85"), ("vdd", "1.08")))]["figures"] == [260.0, 250.0, 240.0]
    assert groups[("tt", (("temp", "-40"), ("vdd", "1.08")))]["low"] == pytest.approx(260.0)


def test_samples_that_do_not_give_the_printed_spread_fail(tmp_path):
    folder = spec_folder(tmp_path)
    # two samples swapped between the temperatures: the groups' spreads no longer match values.csv
    (folder / "hold" / "tt_temp_-40_vdd_1.08_sample_1" / "post.log").write_text("snm_deep_mv = 250\n")
    (folder / "hold" / "tt_temp_85_vdd_1.08_sample_1" / "post.log").write_text("snm_deep_mv = 300\n")
    run = plot_datasheet.read_run(folder, CONFIG)
    with pytest.raises(DatasheetError, match="the samples give"):
        plot_datasheet.hold_samples(run, folder, "hold_snm_deep")


def test_missing_sample_fails(tmp_path):
    folder = spec_folder(tmp_path)
    shutil.rmtree(folder / "hold" / "ss_cold_temp_85_vdd_1.08_sample_3")
    run = plot_datasheet.read_run(folder, CONFIG)
    with pytest.raises(DatasheetError, match="ss_cold_temp_85_vdd_1.08_sample_3"):
        plot_datasheet.hold_samples(run, folder, "hold_snm_deep")


@pytest.mark.parametrize("line", ["read_access,tt,0.4x,ns,extracted", "read_access,tt,0.4,ns",
                                  "read_access,nowhere,0.4,ns,extracted", "read_access,tt,nan,ns,extracted",
                                  'hold_snm_deep,"tt temp=-40 vdd=1.08, 3sigma from 3",260.0,mV,schematic'])
def test_garbled_values_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_values.csv").read_text() + line + "\n")
    with pytest.raises(DatasheetError, match=r"values.csv:17"):
        plot_datasheet.read_values(path, corners())


def test_values_header_and_missing_file_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nread_access,0.4\n")
    with pytest.raises(DatasheetError, match="header"):
        plot_datasheet.read_values(path, corners())
    with pytest.raises(DatasheetError, match="no .*missing.csv"):
        plot_datasheet.read_values(tmp_path / "missing.csv", corners())


# ---- the model bench's logs ----

def test_leak_points_deep_and_light_in_order():
    fit, check = plot_datasheet.read_leak_points(CASES / "datasheet_tile_sleep.log", ((0.0, 1.14), (60.0, 1.26)))
    assert fit[0] == (-40.0, 1.08, 2.18362, 2.731)
    assert fit[-1] == (85.0, 1.32, 34.4408, 44.3304)
    assert len(fit) == 6
    assert check == [(0.0, 1.14, 4.33725, 5.47979), (60.0, 1.26, 15.814, 20.336)]


def test_leak_points_garbled_or_without_check_point_fail(tmp_path):
    text = (CASES / "datasheet_tile_sleep.log").read_text()
    checks = ((0.0, 1.14), (60.0, 1.26))
    path = tmp_path / "tile_sleep.log"
    path.write_text(text.replace("leak_point 85 1.2 28.6381", "leak_point 85 1.2 failed"))
    with pytest.raises(DatasheetError, match="not a number"):
        plot_datasheet.read_leak_points(path, checks)
    path.write_text(text.replace("32 308.062 230.301", "32"))
    with pytest.raises(DatasheetError, match="where 7 were expected"):
        plot_datasheet.read_leak_points(path, checks)
    path.write_text(text.replace("leak_point 60 1.26", "leak_point 65 1.26"))
    with pytest.raises(DatasheetError, match="check points"):
        plot_datasheet.read_leak_points(path, checks)
    path.write_text("t_vgnd_ns 4.19\n")
    with pytest.raises(DatasheetError, match="no leak_point"):
        plot_datasheet.read_leak_points(path, checks)


def test_check_points_from_the_model_bench():
    assert plot_datasheet.check_points() == ((0.0, 1.14), (60.0, 1.26))


def test_bench_figures(tmp_path):
    figures = plot_datasheet.read_figures(CASES / "datasheet_command.log")
    assert figures["t_access_column_ns"] == 0.488329
    assert figures["t_access_model_ns"] == 0.468
    path = tmp_path / "command.log"
    path.write_text((CASES / "datasheet_command.log").read_text() + "error: the tile gave 14 fit points\n")
    with pytest.raises(DatasheetError, match="command.log:7"):
        plot_datasheet.read_figures(path)
    path.write_text("t_access_model_ns = 0.468\n")
    with pytest.raises(DatasheetError, match="prints no t_access_column_ns"):
        plot_datasheet.figure(plot_datasheet.read_figures(path), "t_access_column_ns", path)


# ---- corners and the sweep ----

def test_corner_temperatures_from_the_limits_file():
    table = plot_datasheet.read_corners(ROOT / "signoff" / "sram.limits.toml")
    assert {name: corner["temp"] for name, corner in table.items()} == {
        "tt": 27.0, "ss_cold": -40.0, "ff_hot": 85.0, "sf_cold": -40.0, "fs_hot": 85.0}
    assert table["ff_hot"]["vdd"] == 1.32
    # the case file's own temperatures, through its include
    assert {name: corner["temp"] for name, corner in corners().items()} == {"tt": 31.0, "ss_cold": -35.0,
                                                                             "ff_hot": 101.0}


def test_sweep_at_a_corner_temperature():
    sweep = plot_datasheet.read_sweep(CASES / "datasheet_sweep.csv")
    supplies, access = plot_datasheet.at_temperature(sweep, 27.0, "t_access_ns")
    assert list(supplies) == [1.08, 1.2]
    assert access == pytest.approx([0.54, 0.44])
    _, access = plot_datasheet.at_temperature(sweep, -40.0, "t_access_ns")
    assert access == pytest.approx([0.80, 0.70])
    temps, deep = plot_datasheet.at_supply(sweep, 1.2, "i_deep_bit_pa")
    _, light = plot_datasheet.at_supply(sweep, 1.2, "i_light_bit_pa")
    assert list(temps) == [-40.0, 25.0, 30.0, 85.0]
    assert list(deep) == [4.0, 7.0, 8.0, 28.0]
    assert list(light) == [5.0, 9.0, 10.0, 37.0]
    with pytest.raises(DatasheetError, match="outside"):
        plot_datasheet.at_temperature(sweep, 101.0, "t_access_ns")
    with pytest.raises(DatasheetError, match="no point at 1.32"):
        plot_datasheet.at_supply(sweep, 1.32, "i_deep_bit_pa")


def test_empty_or_broken_sweep_fails(tmp_path):
    header = (CASES / "datasheet_sweep.csv").read_text().splitlines()[0]
    path = tmp_path / "sweep.csv"
    path.write_text(header + "\n")
    with pytest.raises(DatasheetError, match="empty sweep"):
        plot_datasheet.read_sweep(path)
    path.write_text(header.replace("t_access_ns", "t_read_ns") + "\n-40.0,1.080,2,3,4,5,6,7,8,9\n")
    with pytest.raises(DatasheetError, match="no column t_access_ns"):
        plot_datasheet.read_sweep(path)
    path.write_text(header + "\n-40.0,1.080,2,3,4,5,x,7,8,9\n")
    with pytest.raises(DatasheetError, match="t_access_ns"):
        plot_datasheet.read_sweep(path)


def test_corner_without_model_parameters_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no model parameters .*ss_cold"):
        plot_datasheet.run_sweep(tmp_path / "model" / "ss_cold" / "model_params.svh", tmp_path / "sweep.csv")


def test_limits_of_rows():
    specs = plot_datasheet.specs_of(plot_datasheet.read_config(CONFIG))
    assert plot_datasheet.limit_of(specs, "hold_snm_deep") == ("min", 60.0)
    assert plot_datasheet.limit_of(specs, "read_access") == ("max", 4.0)
    with pytest.raises(DatasheetError, match="no spec row write_margin"):
        plot_datasheet.limit_of(specs, "write_margin")


# ---- the per-corner table ----

def table_cells(run):
    return {row["name"]: row for row in plot_datasheet.corner_table(run)}


def test_table_figure_under_its_corner_in_either_order(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text().splitlines()
    runs = []
    for name, lines in (("forward", text), ("reversed", [text[0]] + text[:0:-1])):
        (tmp_path / name).mkdir()
        runs.append(plot_datasheet.read_run(spec_folder(tmp_path / name, "\n".join(lines) + "\n"), CONFIG))
    for run in runs:
        rows = table_cells(run)
        assert rows["read_access"]["cells"] == {"tt": "0.4883", "ss_cold": "0.8573", "ff_hot": "0.3471"}
        assert rows["model_access"]["cells"] == {"tt": "4.163", "ss_cold": "8.788", "ff_hot": "0.2512"}
        assert rows["sleep_current"]["cells"] == {"tt": "-", "ss_cold": "-", "ff_hot": "192.8"}
        assert rows["hold_snm_deep"]["cells"]["ss_cold"] == "-40 C 1.08 V: 270 .. 330; 85 C 1.08 V: 220 .. 280"
        assert rows["hold_snm_deep"]["cells"]["tt"] == "-40 C 1.08 V: 260 .. 320; 85 C 1.08 V: 210 .. 270"
        assert rows["hold_snm_deep"]["cells"]["ff_hot"] == "-"
        assert rows["read_access"]["limit"] == "at most 4"
        assert rows["read_access"]["worst"] == "0.85735"
        assert rows["read_access"]["where"] == "ss_cold"
        assert rows["hold_snm_deep"]["least"] == "210" and rows["hold_snm_deep"]["greatest"] == "330"
        assert rows["read_access"]["netlist"] == "extracted"
        assert rows["hold_snm_deep"]["netlist"] == "schematic"
    text = plot_datasheet.rows_markdown({"corners": runs[0]["corners"],
                                         "table": {"sram": plot_datasheet.corner_table(runs[0]), "tile": []}},
                                        tmp_path / "build")
    assert text.splitlines()[0].startswith(f"Generated by scripts/plot_datasheet.py from the sign-off run in "
                                           f"{tmp_path / 'build'}")
    assert "do not edit" in text.splitlines()[0]
    assert "| read_access | at most 4 | 0.4883 | 0.8573 | 0.3471 | 0.85735 | ss_cold |" in text
    named = plot_datasheet.rows_markdown({"corners": runs[0]["corners"],
                                          "table": {"sram": plot_datasheet.corner_table(runs[0]), "tile": []}},
                                         tmp_path / "build", "the clean-clone .ci/run of abc1234")
    assert named.splitlines()[0].startswith("Generated by scripts/plot_datasheet.py from the clean-clone .ci/run of "
                                            f"abc1234 (its sign-off folder {tmp_path / 'build'}")


def test_table_row_missing_at_a_corner_fails(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text().replace("model_access,ss_cold,8.78828,%,schematic\n", "")
    run = plot_datasheet.read_run(spec_folder(tmp_path, text), CONFIG)
    with pytest.raises(DatasheetError, match="model_access has no figure at ss_cold"):
        plot_datasheet.corner_table(run)


def test_table_row_not_measured_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "datasheet_values.csv").read_text().splitlines()
                     if not line.startswith("sleep_current")) + "\n"
    run = plot_datasheet.read_run(spec_folder(tmp_path, text), CONFIG)
    with pytest.raises(DatasheetError, match="no figure for row sleep_current"):
        plot_datasheet.corner_table(run)


def test_table_row_printed_not_measured_stands_as_such(tmp_path):
    text = "\n".join(line for line in (CASES / "datasheet_values.csv").read_text().splitlines()
                     if not line.startswith("sleep_current")) + "\n"
    folder = spec_folder(tmp_path, text)
    table = (folder / "table.md").read_text().replace(
        "| deep-sleep current per bit | at most 300 | 192.76 | pA | ff_hot | 192.76 | 192.76 | met on the extracted netlist |",
        "| deep-sleep current per bit | at most 300 |  | pA |  |  |  | not measured (stretch) |")
    (folder / "table.md").write_text(table)
    rows = table_cells(plot_datasheet.read_run(folder, CONFIG))
    assert rows["sleep_current"]["cells"] == {"tt": "not measured", "ss_cold": "not measured", "ff_hot": "not measured"}
    assert rows["sleep_current"]["status"] == "not measured (stretch)"
    assert rows["read_access"]["cells"]["ss_cold"] == "0.8573"


def test_run_without_table_fails(tmp_path):
    folder = spec_folder(tmp_path)
    (folder / "table.md").unlink()
    with pytest.raises(DatasheetError, match="table.md"):
        plot_datasheet.read_run(folder, CONFIG)


# ---- the script ----

def test_missing_run_fails_and_writes_nothing(tmp_path):
    (tmp_path / "build" / "sram" / "spec").mkdir(parents=True)
    result = subprocess.run([sys.executable, str(SCRIPT), "--build", str(tmp_path / "build"), "--plots",
                             str(tmp_path / "plots"), "--rows", str(tmp_path / "rows.md"), "--work",
                             str(tmp_path / "work")], capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "values.csv" in result.stderr
    assert not (tmp_path / "plots").exists() and not (tmp_path / "rows.md").exists()


def test_dot_offsets_side_by_side():
    offsets = plot_datasheet.dot_offsets(np.array([100.0, 100.2, 150.0]), bin_width=1.0)
    assert offsets[2] == 0.0
    assert offsets[0] == -offsets[1] != 0.0
