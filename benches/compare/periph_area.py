#!/usr/bin/env python3
"""Estimate of the periphery's area: the periphery is not drawn, so this is an estimate, not a measured layout.

The macro top (macro/vhr_sram16x16.sp) places, around the array:
- hand-drawn transistor blocks (row decoder, write drivers, read columns, always-on block, header): each device at the footprint of the kit's
  SG13_dev PCell (the bounding box of its Activ), summed and divided by the packing that the drawn tile achieves,
  which is the same footprint sum over the tile's netlists divided by the tile's drawn area;
- kit standard cells (the sleep controller's output buffers): their LEF size;
- the sleep controller: the placed standard-cell area that the OpenROAD flow reports for it (flow/run.py), without
  the fill cells; the LEF area of the cells of the synthesised netlist that the benches simulate is printed beside it.
The array is the drawn tile's area times the tiles in macro/vhr_array.sp.

Prints "name = value" lines; exits non-zero when an input is missing or cannot be read.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LEF = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

TOP = ROOT / "macro/vhr_sram16x16.sp"
TOP_CELL = "vhr_sram16x16_core"
BLOCKS = [ROOT / "cells/vhr_rowdec.sp", ROOT / "cells/vhr_wdrv.sp", ROOT / "cells/vhr_rdsense.sp", ROOT / "cells/vhr_aon.sp",
          ROOT / "cells/vhr_psw.sp"]
ARRAY = ROOT / "macro/vhr_array.sp"
TILE_NETLISTS = [ROOT / "macro/vhr_tile4x4.sp", ROOT / "cells/vhr_cell8t.sp", ROOT / "cells/vhr_gate.sp"]
TILE = "vhr_tile4x4"
BIT_CELL = "vhr_cell8t"
TILE_GDS = ROOT / "build/layout/vhr_tile4x4.gds"
CTRL = "vhr_ctrl"
CTRL_NETLIST = ROOT / "build/ctrl/vhr_ctrl.sp"
CTRL_FLOW_REPORT = ROOT / "build/flow/logs/ihp-sg13g2/vhr_ctrl/base/6_report.json"
CTRL_FLOW_AREA = "finish__design__instance__area__stdcell"
LATCH = "sg13g2_dlhq_1"

# the kit's SG13_dev PCell (KLayout, ihp-sg13g2), Activ bounding box of a device of ng fingers, each W/ng wide:
# along the channel ng*L + 2*END + (ng - 1)*INNER, across it max(W/ng, 0.3 um); a finger under 0.3 um gets 0.3 um
# contact pads and longer ends. Read from the PCell: lv nmos 0.3/0.13 0.81 x 0.3, 0.15/0.13 0.87 x 0.3, ng=2 0.6/0.13
# 1.32 x 0.3, ng=2 0.3/0.13 1.44 x 0.3, ng=4 2.4/0.18 2.54 x 0.6; hv nmos 0.4/0.45 1.13 x 0.4.
CONTACT_WIDTH_UM = 0.3
END_UM = {"wide": 0.34, "narrow": 0.37}
INNER_UM = {"wide": 0.38, "narrow": 0.44}
# the models' range per finger (kit manual): W 0.15 to 10 um; L from 0.13 um (lv) or 0.45 um (hv nmos), 0.4 um
# (hv pmos), to 10 um
MODELS = {
    "sg13_lv_nmos": 0.13,
    "sg13_lv_pmos": 0.13,
    "sg13_hv_nmos": 0.45,
    "sg13_hv_pmos": 0.40,
}
W_RANGE_UM = (0.15, 10.0)
L_MAX_UM = 10.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class AreaError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    return path.read_text()


def value(text, where):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise AreaError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined, lower case (SPICE ignores case)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise AreaError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def parse(text, source="netlist"):
    """{subcircuit: [(instance, cell or model, {parameter: text})]}, from .subckt ... .ends blocks."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise AreaError(f"{source}: .subckt {tokens[1] if len(tokens) > 1 else ''} opens inside {current}")
            if len(tokens) < 2:
                raise AreaError(f"{source}: .subckt without a name")
            current = tokens[1]
            if current in subckts:
                raise AreaError(f"{source}: subcircuit {current} defined twice")
            subckts[current] = []
        elif tokens[0] == ".ends":
            if current is None:
                raise AreaError(f"{source}: .ends outside a subcircuit")
            current = None
        elif current is None:
            continue
        elif tokens[0].startswith("x"):
            words = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            if not words:
                raise AreaError(f"{source}: instance {tokens[0]} names no cell")
            subckts[current].append((tokens[0], words[-1], params))
        elif tokens[0].startswith("c"):
            continue  # estimated wire loads: no devices
        elif tokens[0].startswith("."):
            continue
        else:
            raise AreaError(f"{source}: element {tokens[0]} in {current} is neither a device nor a capacitor")
    if current is not None:
        raise AreaError(f"{source}: subcircuit {current} has no .ends")
    if not subckts:
        raise AreaError(f"{source}: no subcircuit")
    return subckts


def parse_files(paths):
    subckts = {}
    for path in paths:
        for name, body in parse(read(path), str(path)).items():
            if name in subckts:
                raise AreaError(f"subcircuit {name} defined in two files")
            subckts[name] = body
    return subckts


def device_footprint(model, params, where="device"):
    """Footprint in um^2 of one kit MOS device (all m copies), the Activ bounding box of the kit's PCell."""
    if model not in MODELS:
        raise AreaError(f"{where}: {model} is not a kit MOS model")
    for key in ("w", "l"):
        if key not in params:
            raise AreaError(f"{where}: no {key}=")
    w = value(params["w"], where) * 1e6
    l = value(params["l"], where) * 1e6
    ng = int(round(value(params.get("ng", "1"), where)))
    m = int(round(value(params.get("m", "1"), where)))
    if ng < 1 or m < 1:
        raise AreaError(f"{where}: ng={ng}, m={m}")
    finger = w / ng
    if not W_RANGE_UM[0] - 1e-9 <= finger <= W_RANGE_UM[1] + 1e-9:
        raise AreaError(f"{where}: finger width {finger:.3f} um outside the model's {W_RANGE_UM} um")
    if not MODELS[model] - 1e-9 <= l <= L_MAX_UM + 1e-9:
        raise AreaError(f"{where}: length {l:.3f} um outside the model's ({MODELS[model]}, {L_MAX_UM}) um")
    kind = "wide" if finger >= CONTACT_WIDTH_UM - 1e-9 else "narrow"
    length = ng * l + 2 * END_UM[kind] + (ng - 1) * INNER_UM[kind]
    return m * length * max(finger, CONTACT_WIDTH_UM)


def lef_sizes(text):
    """{cell: (width, height)} in um from the LEF's MACRO ... SIZE lines."""
    sizes = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "MACRO" and not line[0].isspace():
            current = words[1].lower()
        elif current and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+(\d+\.?\d*)\s+BY\s+(\d+\.?\d*)\s*;", line.strip())
            if not match:
                raise AreaError(f"LEF macro {current}: unreadable '{line.strip()}'")
            if current in sizes:
                raise AreaError(f"LEF macro {current}: two sizes")
            sizes[current] = (float(match.group(1)), float(match.group(2)))
        elif current and len(words) == 2 and words[0] == "END" and words[1].lower() == current:
            current = None
    if not sizes:
        raise AreaError("the LEF has no MACRO with a SIZE")
    return sizes


def flatten(subckts, name, cells, path=()):
    """(device count, footprint um^2, standard-cell um^2) of one subcircuit, walking its hierarchy."""
    if name in path:
        raise AreaError(f"subcircuit {name} instantiates itself")
    devices, footprint, standard = 0, 0.0, 0.0
    for instance, cell, params in subckts[name]:
        where = f"{'.'.join(path + (name, instance))}"
        if cell in MODELS:
            devices += 1
            footprint += device_footprint(cell, params, where)
        elif cell in subckts:
            if "m" in params:
                raise AreaError(f"{where}: m= on a subcircuit instance")
            sub = flatten(subckts, cell, cells, path + (name,))
            devices, footprint, standard = devices + sub[0], footprint + sub[1], standard + sub[2]
        elif cell in cells:
            width, height = cells[cell]
            standard += width * height
        else:
            raise AreaError(f"{where}: cell {cell} is neither a subcircuit, a kit device nor a kit standard cell")
    return devices, footprint, standard


def gds_area(path):
    """Area in um^2 of the bounding box of the GDS's single top cell."""
    if not Path(path).is_file():
        raise AreaError(f"{path} is missing (make layout)")
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise AreaError(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty() or box.area() <= 0:
        raise AreaError(f"{path}: empty top cell")
    return box.area()


def flow_area(path):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise AreaError(f"{path} is not JSON: {error}") from None
    area = metrics.get(CTRL_FLOW_AREA) if isinstance(metrics, dict) else None
    if not isinstance(area, (int, float)) or area <= 0:
        raise AreaError(f"{path} has no {CTRL_FLOW_AREA}")
    return float(area)


def estimate(top_text, block_paths, array_text, tile_paths, tile_area, lef_text, ctrl_netlist_text, ctrl_placed):
    """The periphery's parts and the macro's area; all in um^2."""
    cells = lef_sizes(lef_text)
    tile_subckts = parse_files(tile_paths)
    if TILE not in tile_subckts:
        raise AreaError(f"no subcircuit {TILE} in the tile's netlists")
    tile_devices, tile_footprint, tile_standard = flatten(tile_subckts, TILE, cells)
    if tile_standard:
        raise AreaError(f"the tile holds standard cells ({tile_standard:.2f} um^2)")
    bits_per_tile = sum(1 for _, cell, _ in tile_subckts[TILE] if cell == BIT_CELL)
    packing = tile_footprint / tile_area
    if not 0 < packing < 1:
        raise AreaError(f"the tile's devices fill {packing:.3f} of its area")

    array = parse(array_text, "array")
    if "vhr_array" not in array:
        raise AreaError("no subcircuit vhr_array")
    tiles = sum(1 for _, cell, _ in array["vhr_array"] if cell == TILE)
    if tiles == 0 or bits_per_tile == 0:
        raise AreaError(f"{tiles} tiles of {bits_per_tile} bits in the array")

    top = parse(top_text, "top")
    if TOP_CELL not in top:
        raise AreaError(f"no subcircuit {TOP_CELL} in the top netlist")
    blocks = parse_files(block_paths)
    ctrl_cells = parse(ctrl_netlist_text, "controller")
    if CTRL not in ctrl_cells:
        raise AreaError(f"no subcircuit {CTRL} in the controller's netlist")
    ctrl_devices, ctrl_footprint, ctrl_cell_area = flatten(ctrl_cells, CTRL, cells)
    if ctrl_devices or ctrl_cell_area <= 0:
        raise AreaError(f"the controller's netlist holds {ctrl_devices} transistors and {ctrl_cell_area} um^2 of cells")

    parts = {}
    seen = {"vhr_array": 0, CTRL: 0}
    for instance, cell, params in top[TOP_CELL]:
        if cell == "vhr_array":
            seen[cell] += 1
            continue
        if cell == CTRL:
            seen[cell] += 1
            parts.setdefault("ctrl", {"count": 0, "devices": 0, "footprint": 0.0, "area": 0.0})
            parts["ctrl"]["count"] += 1
            parts["ctrl"]["area"] += ctrl_placed
            continue
        if cell in blocks:
            devices, footprint, standard = flatten(blocks, cell, cells)
            part = parts.setdefault(cell.removeprefix("vhr_"), {"count": 0, "devices": 0, "footprint": 0.0, "area": 0.0})
            part["count"] += 1
            part["devices"] += devices
            part["footprint"] += footprint
            part["area"] += footprint / packing + standard
        elif cell in cells:
            part = parts.setdefault("buffers", {"count": 0, "devices": 0, "footprint": 0.0, "area": 0.0})
            part["count"] += 1
            width, height = cells[cell]
            part["area"] += width * height
        else:
            raise AreaError(f"{TOP_CELL}.{instance}: cell {cell} is neither a block, the controller nor a kit cell")
    if seen["vhr_array"] != 1 or seen[CTRL] != 1:
        raise AreaError(f"the top places {seen['vhr_array']} arrays and {seen[CTRL]} controllers")
    for name in ("rowdec", "wdrv", "rdsense", "aon", "psw"):
        if name not in parts:
            raise AreaError(f"the top places no {name}")
    if LATCH not in cells:
        raise AreaError(f"the LEF has no {LATCH}")

    bits = tiles * bits_per_tile
    periphery = sum(part["area"] for part in parts.values())
    array_area = tiles * tile_area
    return {
        "parts": parts,
        "tile_devices": tile_devices,
        "tile_footprint": tile_footprint,
        "tile_area": tile_area,
        "packing": packing,
        "ctrl_cells": ctrl_cell_area,
        "periphery": periphery,
        "bits": bits,
        "array": array_area,
        "latch": cells[LATCH][0] * cells[LATCH][1],
    }


def report(result):
    lines = []
    for name, part in result["parts"].items():
        lines.append(f"{name}_count = {part['count']}")
        if part["devices"]:
            lines.append(f"{name}_devices = {part['devices']}")
            lines.append(f"{name}_footprint_um2 = {part['footprint']:.2f}")
        lines.append(f"{name}_um2 = {part['area']:.2f}")
    bits = result["bits"]
    lines += [
        f"ctrl_cells_um2 = {result['ctrl_cells']:.2f}",
        f"tile_devices = {result['tile_devices']}",
        f"tile_footprint_um2 = {result['tile_footprint']:.2f}",
        f"tile_um2 = {result['tile_area']:.2f}",
        f"tile_packing = {result['packing']:.4f}",
        f"periphery_um2 = {result['periphery']:.1f}",
        f"bits = {bits}",
        f"array_um2 = {result['array']:.1f}",
        f"macro_um2 = {result['array'] + result['periphery']:.1f}",
        f"array_bit_um2 = {result['array'] / bits:.2f}",
        f"macro_bit_um2 = {(result['array'] + result['periphery']) / bits:.2f}",
        f"latch_bit_um2 = {result['latch']:.2f}",
    ]
    return "\n".join(lines)


def estimate_files(top=TOP, blocks=BLOCKS, array=ARRAY, tile_netlists=TILE_NETLISTS, tile_gds=TILE_GDS, lef=LEF,
                   ctrl_netlist=CTRL_NETLIST, ctrl_report=CTRL_FLOW_REPORT):
    return estimate(read(top), blocks, read(array), tile_netlists, gds_area(tile_gds), read(lef), read(ctrl_netlist),
                    flow_area(ctrl_report))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ctrl-report", default=str(CTRL_FLOW_REPORT),
                        help="the flow's final metrics (JSON) holding the controller's placed cell area")
    parser.add_argument("--tile-gds", default=str(TILE_GDS))
    parser.add_argument("--lef", default=str(LEF))
    args = parser.parse_args(argv)
    try:
        result = estimate_files(tile_gds=args.tile_gds, lef=args.lef, ctrl_report=args.ctrl_report)
    except AreaError as error:
        print(f"periph_area: {error}", file=sys.stderr)
        return 1
    print("periph_area: an estimate, the periphery is not drawn", file=sys.stderr)
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
