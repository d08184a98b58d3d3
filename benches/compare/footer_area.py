#!/usr/bin/env python3
"""Footprint of the footer, from the kit's own PCells: the long-channel sg13_lv stack as the tile places it, against
one sg13_hv device with the thick-oxide island that the kit's rules put round it. The hv tile is not drawn, so its
figure is this estimate. Run by KLayout with KLAYOUT_PATH at the kit's klayout folder, which registers the kit's
PCells (make compare)."""

import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

ACTIV = (1, 0)
THICK_OXIDE = (44, 0)
# lv Activ keeps 0.27 um from the thick-oxide island (the kit's rule TGO.b)
TGO_SPACE_UM = 0.27
# the tile places the stack's long device 0.51 um to the right of its foot (layout/vhr_tile4x4.py, gate_block)
STACK_PITCH_UM = 0.51


def device(layout, name, model, w, l):
    return layout.create_cell(name, "SG13_dev", {"model": model, "w": f"{w}u", "l": f"{l}u", "ng": 1})


def bbox_um(cells, layer_index, offsets_um, grow_um=0.0):
    """Bounding box, in um, of one layer over cells placed at x offsets, grown on every side; (width, height)."""
    total = db.DBox()
    for cell, dx in zip(cells, offsets_um):
        box = cell.dbbox_per_layer(layer_index)
        if box.empty():
            raise ValueError(f"cell {cell.name} has nothing on layer index {layer_index}")
        total += box.moved(dx, 0)
    if total.empty():
        raise ValueError("no shapes")
    return (total.width() + 2 * grow_um, total.height() + 2 * grow_um)


def footprints():
    layout = db.Layout()
    layout.dbu = 0.001
    activ = layout.layer(*ACTIV)
    oxide = layout.layer(*THICK_OXIDE)
    foot = device(layout, "nmos", "sg13_lv_nmos", 0.3, 0.13)
    long = device(layout, "nmos", "sg13_lv_nmos", 0.3, 1)
    hv = device(layout, "nmosHV", "sg13_hv_nmos", 0.4, 0.45)
    if None in (foot, long, hv):
        raise ValueError("the kit's PCell library SG13_dev is not registered")
    lv_size = bbox_um([foot, long], activ, [0.0, STACK_PITCH_UM])
    hv_activ = bbox_um([hv], activ, [0.0])
    hv_size = bbox_um([hv], oxide, [0.0], grow_um=TGO_SPACE_UM)
    return {"lv_activ": lv_size, "hv_activ": hv_activ, "hv_island": hv_size}


def main():
    try:
        sizes = footprints()
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, (width, height) in sizes.items():
        print(f"footer_{name}_um = {width:.3f} x {height:.3f}")
        print(f"footer_{name}_area_um2 = {width * height:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
