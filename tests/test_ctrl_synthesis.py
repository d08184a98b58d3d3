"""The controller's synthesis (make ctrl) from a copy of the tree at a long path, with TERM unset and a long TMPDIR,
as signoff's copy for a planted fault runs it. With ABC's temporary folder inside such a copy, Yosys's ABC waited
for good; the recipe must finish in seconds wherever the tree lies."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_ctrl_synthesis_from_a_long_path_without_term(tmp_path):
    copy = tmp_path / "a-copy-of-the-tree-under-a-long-folder-name" / "main"
    (copy / "rtl").mkdir(parents=True)
    (copy / "scripts").mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copy(ROOT / "rtl" / "vhr_ctrl.sv", copy / "rtl")
    shutil.copy(ROOT / "scripts" / "netlist_to_spice.py", copy / "scripts")
    long_tmp = tmp_path / "a-temporary-folder-with-a-long-name-as-well"
    long_tmp.mkdir()
    # 36 characters of TMPDIR were enough to hang the old recipe; this copy's own build folder is far longer
    assert len(str(copy / "build" / "tmp")) > 60
    environment = {key: value for key, value in os.environ.items() if key != "TERM"}
    environment["TMPDIR"] = str(long_tmp)
    done = subprocess.run(["make", "build/ctrl/vhr_ctrl.json"], cwd=copy, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = (copy / "build" / "ctrl" / "vhr_ctrl.v").read_text()
    assert netlist.count("sg13g2_dfrbpq_1 ") == 9  # the controller's nine flops, as synthesised
