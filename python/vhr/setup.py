"""Bits read back and wordline isolation from the setup bench, whose inputs arrive exactly the setup time early."""

import json
import sys
from pathlib import Path

from vhr.func import bits_ok, unselected_wordline
from vhr.waves import main, read_table, run_dir, supply


def measure(folder=None, plan_path="benches/setup.json", vdd=None):
    folder = Path(folder) if folder else run_dir()
    plan = json.loads(Path(plan_path).read_text())
    table = read_table(folder / "setup.txt")
    vdd = supply() if vdd is None else vdd
    return {
        "bits_ok": bits_ok(table, plan, vdd),
        "wl_unselected_max_mv": 1e3 * unselected_wordline(table, plan),
    }


if __name__ == "__main__":
    sys.exit(main(measure))
