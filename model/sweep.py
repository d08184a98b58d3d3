#!/usr/bin/env python3
"""The real-number model alone over temperature and supply: sleep currents per bit (deep, light), of the periphery and
of the whole macro in deep sleep over -40..85 C and 1.08..1.32 V, and its access, CLK-to-Q and wake times over supply,
from the parameters that the model bench wrote at one corner (model_params.svh in its run folder, e.g.
build/signoff/.../model/ff_hot/model_params.svh). Runs model/sweep_tb.sv in Icarus and writes a CSV.

    python3 model/sweep.py PARAMS.svh [-o build/model/sweep_CORNER.csv]
"""

import argparse
import csv
import io
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETER = re.compile(r"^\s*defparam\s+u\.\w+\s*=\s*[-+0-9.eE]+\s*;\s*$")
COLUMNS = ["temp_c", "vdd_v", "i_deep_bit_pa", "i_light_bit_pa", "i_periph_sleep_pa", "i_deep_macro_pa", "t_access_ns",
           "t_clk_q_ns", "t_wake_deep_ns", "t_wake_light_ns"]


def check_parameters(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or any(not PARAMETER.match(line) for line in lines):
        raise ValueError("not a parameter file of the model bench (defparam u.NAME = number; lines)")


def sweep(params):
    text = Path(params).read_text()
    check_parameters(text)
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        shutil.copy(params, folder / "model_params.svh")
        binary = folder / "sweep.vvp"
        subprocess.run(["iverilog", "-g2012", "-DMODEL_PARAMS", f"-I{folder}", "-o", str(binary),
                        str(ROOT / "rtl" / "vhr_ctrl.sv"), str(ROOT / "model" / "vhr_sram_model.sv"),
                        str(ROOT / "model" / "sweep_tb.sv")], check=True)
        result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=300)
    rows = [line for line in result.stdout.splitlines() if "," in line]
    table = list(csv.DictReader(io.StringIO("\n".join(rows))))
    if not table or list(table[0]) != COLUMNS:
        raise ValueError("the sweep printed no table")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("params")
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "model" / "sweep.csv"))
    arguments = parser.parse_args()
    try:
        rows = sweep(arguments.params)
    except (ValueError, OSError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(rows) + "\n")
    print(f"{len(rows) - 1} points written to {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
