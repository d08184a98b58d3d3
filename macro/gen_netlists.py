#!/usr/bin/env python3
"""Types out the regular levels of the array: macro/vhr_tile4x4.sp and macro/vhr_array.sp."""

from pathlib import Path

# the drawn tile's lines stop short of its edges: bitlines at the cells' top and bottom, not through the gate strip,
# wordlines at the cells' right edge, not past the strap column; its extraction takes the tile's place in every bench
TILE_DRAWN = True

# the crossing segments between abutted tiles, an estimate until the array is drawn: the gap a tile of 21.45 x 22.24 um
# leaves beside its 4 x 4 cells of 4.78 x 4.56 um, at each line's own extracted wire per um of the drawn tile
# (Magic, capacitance only, fF a tile over 19.12 um of wordline and 18.24 um of bitline)
CROSSING_UM = {"row": 21.45 - 4 * 4.78, "column": 22.24 - 4 * 4.56}
DRAWN_UM = {"row": 4 * 4.78, "column": 4 * 4.56}
EXTRACTED_FF = {"WWL": 5.97, "RWL": 5.75, "WBL": 2.83, "WBLB": 3.34, "RBL": 3.48}

# the estimate that stood before the tile was drawn: cells of 4.2 x 4.8 um, a 3 um gate strip, 0.2 fF/um
CELL_WIDTH_UM = 4.2
CELL_HEIGHT_UM = 4.8
GATE_STRIP_UM = 3.0
WIRE_FF_PER_UM = 0.2

HERE = Path(__file__).resolve().parent


def names(stem, count, base=0):
    return [f"{stem}{base + index}" for index in range(count)]


def tile(name="vhr_tile4x4", gate="vhr_gate", note="16 cells on one virtual ground with their own gate block, devices only",
         generator="macro/gen_netlists.py"):
    ports = (names("WWL", 4) + names("RWL", 4) + names("WBL", 4) + names("WBLB", 4) + names("RBL", 4)
             + ["SLP", "LIGHT_N", "VDD", "VSS"])
    lines = [
        f"* {name}: {note}",
        f"* typed out by {generator}, edit the generator and not this file",
        "",
        f".subckt {name} " + " ".join(ports),
        "",
    ]
    for row in range(4):
        for column in range(4):
            lines.append(f"XC{row}_{column} WWL{row} WBL{column} WBLB{column} RWL{row} RBL{column} VGND VDD VSS vhr_cell8t")
    lines += [
        "",
        f"XG VGND SLP LIGHT_N VDD VSS {gate}",
        "",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


LINES = {"WWL": "row", "RWL": "row", "WBL": "column", "WBLB": "column", "RBL": "column"}


def array_ports():
    return [f"{stem}{index}" for stem in LINES for index in range(16)] + ["SLP", "LIGHT_N", "VDD", "VSS"]


def crossing_ff(stem):
    """Wire between the four tiles a line crosses, at the drawn line's extracted fF per um."""
    direction = LINES[stem]
    return 4 * CROSSING_UM[direction] * EXTRACTED_FF[stem] / DRAWN_UM[direction]


def wires():
    """Estimated wire of every word- and bitline across the four tiles it crosses; the read bench uses it too."""
    ports = [f"{stem}{index}" for stem in LINES for index in range(16)] + ["VSS"]
    if TILE_DRAWN:
        lines = [".subckt vhr_array_wires " + " ".join(ports),
                 "* crossing segments between abutted tiles, estimated until the array is drawn: per tile crossed "
                 + ", ".join(f"{stem} {crossing_ff(stem) / 4:.2f} fF" for stem in LINES)]
        for stem in LINES:
            for index in range(16):
                lines.append(f"C{stem}{index} {stem}{index} VSS {crossing_ff(stem):.2f}f")
        lines.append(".ends vhr_array_wires")
        return lines, ports
    per_tile = {"row": 4 * CELL_WIDTH_UM * WIRE_FF_PER_UM,
                "column": (4 * CELL_HEIGHT_UM + GATE_STRIP_UM) * WIRE_FF_PER_UM}
    lines = [".subckt vhr_array_wires " + " ".join(ports),
             f"* per tile crossed: wordlines {per_tile['row']:.2f} fF, bitlines {per_tile['column']:.2f} fF"]
    for stem, direction in LINES.items():
        for index in range(16):
            lines.append(f"C{stem}{index} {stem}{index} VSS {4 * per_tile[direction]:.2f}f")
    lines.append(".ends vhr_array_wires")
    return lines, ports


def array():
    wire_lines, wire_ports = wires()
    lines = [
        "* vhr_array: 4 x 4 tiles with estimated wire " + ("between them" if TILE_DRAWN else "loads"),
        "* typed out by macro/gen_netlists.py, edit the generator and not this file",
        "",
        ".subckt vhr_array " + " ".join(array_ports()),
        "",
    ]
    for tile_row in range(4):
        for tile_column in range(4):
            rows = list(range(4 * tile_row, 4 * tile_row + 4))
            columns = list(range(4 * tile_column, 4 * tile_column + 4))
            pins = ([f"WWL{r}" for r in rows] + [f"RWL{r}" for r in rows] + [f"WBL{c}" for c in columns]
                    + [f"WBLB{c}" for c in columns] + [f"RBL{c}" for c in columns] + ["SLP", "LIGHT_N", "VDD", "VSS"])
            lines.append(f"XT{tile_row}_{tile_column} " + " ".join(pins) + " vhr_tile4x4")
    lines += ["", "XW " + " ".join(wire_ports) + " vhr_array_wires", "", ".ends vhr_array", "", *wire_lines]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "vhr_tile4x4.sp").write_text(tile())
    (HERE / "vhr_array.sp").write_text(array())
