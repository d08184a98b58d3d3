#!/usr/bin/env python3
"""Types out the regular levels of the array: macro/vhr_tile4x4.sp and macro/vhr_array.sp."""

from pathlib import Path

# estimated until the tile is drawn, under logic rules
# the two 2 um pull-up channels run along the bitlines and set the cell's height
CELL_WIDTH_UM = 4.2
CELL_HEIGHT_UM = 4.8
# footer, clamps and driver in a strip across the bottom of each tile, crossed by the bitlines
GATE_STRIP_UM = 3.0
WIRE_FF_PER_UM = 0.2

HERE = Path(__file__).resolve().parent


def names(stem, count, base=0):
    return [f"{stem}{base + index}" for index in range(count)]


def tile():
    ports = (names("WWL", 4) + names("RWL", 4) + names("WBL", 4) + names("WBLB", 4) + names("RBL", 4)
             + ["SLP", "LIGHT_N", "VDD", "VSS"])
    vgnd_ff = (4 * 4 * CELL_WIDTH_UM + 4 * CELL_HEIGHT_UM) * WIRE_FF_PER_UM
    lines = [
        "* vhr_tile4x4: 16 cells on one virtual ground with their own gate block",
        "* typed out by macro/gen_netlists.py, edit the generator and not this file",
        "",
        ".subckt vhr_tile4x4 " + " ".join(ports),
        "",
    ]
    for row in range(4):
        for column in range(4):
            lines.append(f"XC{row}_{column} WWL{row} WBL{column} WBLB{column} RWL{row} RBL{column} VGND VDD VSS vhr_cell8t")
    lines += [
        "",
        "XG VGND SLP LIGHT_N VDD VSS vhr_gate",
        "",
        "* virtual ground, estimated: one strap a row and a spine down to the gate strip",
        f"CVGND VGND VSS {vgnd_ff:.2f}f",
        "",
        ".ends vhr_tile4x4",
    ]
    return "\n".join(lines) + "\n"


def array():
    ports = (names("WWL", 16) + names("RWL", 16) + names("WBL", 16) + names("WBLB", 16) + names("RBL", 16)
             + ["SLP", "LIGHT_N", "VDD", "VSS"])
    wordline_ff = 4 * CELL_WIDTH_UM * WIRE_FF_PER_UM
    bitline_ff = (4 * CELL_HEIGHT_UM + GATE_STRIP_UM) * WIRE_FF_PER_UM
    lines = [
        "* vhr_array: 4 x 4 tiles with estimated wire loads",
        "* typed out by macro/gen_netlists.py, edit the generator and not this file",
        "",
        ".subckt vhr_array " + " ".join(ports),
        "",
    ]
    for tile_row in range(4):
        for tile_column in range(4):
            rows = list(range(4 * tile_row, 4 * tile_row + 4))
            columns = list(range(4 * tile_column, 4 * tile_column + 4))
            pins = ([f"WWL{r}" for r in rows] + [f"RWL{r}" for r in rows] + [f"WBL{c}" for c in columns]
                    + [f"WBLB{c}" for c in columns] + [f"RBL{c}" for c in columns] + ["SLP", "LIGHT_N", "VDD", "VSS"])
            lines.append(f"XT{tile_row}_{tile_column} " + " ".join(pins) + " vhr_tile4x4")
    lines += ["", f"* estimated wire per tile crossed: wordlines {wordline_ff:.2f} fF, bitlines {bitline_ff:.2f} fF"]
    for stem in ("WWL", "RWL"):
        for row in range(16):
            lines.append(f"C{stem}{row} {stem}{row} VSS {4 * wordline_ff:.2f}f")
    for stem in ("WBL", "WBLB", "RBL"):
        for column in range(16):
            lines.append(f"C{stem}{column} {stem}{column} VSS {4 * bitline_ff:.2f}f")
    lines += ["", ".ends vhr_array"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "vhr_tile4x4.sp").write_text(tile())
    (HERE / "vhr_array.sp").write_text(array())
