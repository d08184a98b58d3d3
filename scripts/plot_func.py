#!/usr/bin/env python3
"""Plots a func run for the datasheet: clock and controls, the periphery's supply, two outputs, the wordlines and the
tiles' VGND."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from vhr.waves import read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the func run folder, holding func.txt")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    table = read_table(Path(args.run) / "func.txt")
    time = table["time"] * 1e9
    figure, axes = plt.subplots(5, 1, figsize=(9, 8.5), sharex=True)
    axes[0].plot(time, table["v(clk)"], lw=0.3, color="0.6", label="CLK")
    axes[0].plot(time, table["v(rdy)"], label="RDY")
    axes[0].plot(time, table["v(xdut.xcore.slp)"], label="SLP")
    axes[1].plot(time, table["v(xdut.xcore.vddp)"], label="VDDP")
    axes[1].plot(time, table["v(xdut.xcore.iso)"], label="ISO")
    axes[2].plot(time, table["v(q0)"], label="Q0")
    axes[2].plot(time, table["v(q1)"] + 1.5, label="Q1 + 1.5 V")
    for row in range(16):
        axes[3].plot(time, table[f"v(xdut.xcore.wwl{row})"], lw=0.5, color="tab:red")
        axes[3].plot(time, table[f"v(xdut.xcore.rwl{row})"], lw=0.5, color="tab:blue")
    for tile in range(4):
        axes[4].plot(time, 1e3 * table[f"v(xdut.xcore.xarray.xt{tile}_{tile}.vgnd)"], lw=0.7, label=f"tile {tile}_{tile}")
    axes[0].set_ylabel("V")
    axes[1].set_ylabel("V")
    axes[2].set_ylabel("V")
    axes[3].set_ylabel("WWL red, RWL blue (V)")
    axes[4].set_ylabel("VGND (mV)")
    axes[4].set_xlabel("time (ns)")
    for axis in axes:
        axis.legend(loc="upper right", fontsize=7) if axis.get_legend_handles_labels()[0] else None
    axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
