"""Bits read back and wordline isolation from the setup bench, whose inputs arrive exactly the setup time early."""

import sys

from vhr.func import access_figures, load
from vhr.waves import main


def measure(folder=None, plan_path="benches/setup.json", vdd=None):
    table, plan = load(folder, plan_path, "setup.txt")
    return access_figures(table, plan, vdd)


if __name__ == "__main__":
    sys.exit(main(measure))
