import os
import pya

# um throughout; cells mirror in pairs, so every rail on a cell edge is shared
W = 4.78
H = 4.56
ROWS = COLUMNS = 4
GATE_X = 8.0
OUT = os.environ.get("TILE_GDS", "build/layout/vhr_tile4x4.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
LAYERS = {name: layout.layer(number, kind) for name, (number, kind) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m1label": (8, 25), "m2label": (10, 25), "m3label": (30, 25)}.items()}


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYERS[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via1(cell, x, y, m2=0.0):
    square(cell, "via1", x, y, 0.19)
    if m2:
        square(cell, "m2", x, y, m2)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.19)


def label(cell, layer, text, x, y):
    cell.shapes(LAYERS[layer + "label"]).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


DEVICES = {}


def device(kind, w, l):
    key = (kind, w, l)
    if key not in DEVICES:
        params = {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": 1}
        DEVICES[key] = layout.create_cell(kind, "SG13_dev", params)
    return DEVICES[key]


def place(cell, kind, w, l, x, y, turn):
    """x, y is the lower left corner of the source pad; turn 0: source left, 90: source below, 270: source above."""
    pcell = device(kind, w, l)
    rotation = {0: pya.Trans.R0, 90: pya.Trans.R90, 270: pya.Trans.R270}[turn]
    dx = {0: 0.0, 90: 0.3, 270: 0.0}[turn]
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(nm(x + dx), nm(y)) * rotation))


def bit_cell():
    cell = layout.create_cell("vhr_cell8t")
    xa = 0.50
    xb = xa + 0.69
    xb2 = W - xb - 0.3
    s = xb + 0.51

    def mirrored(layer, x1, y1, x2, y2):
        box(cell, layer, x1, y1, x2, y2)
        box(cell, layer, W - x1, y1, W - x2, y2)

    # access and pull-down pairs, symmetric about the cell's middle
    for x0 in (xa, W - xa - 0.3):
        place(cell, "nmos", 0.15, 0.2, x0, 0.41, 90)
    for x0 in (xb, xb2):
        place(cell, "nmos", 0.15, 0.13, x0, 0.48, 90)
        place(cell, "pmos", 0.15, 2, x0, 4.71, 270)

    # gate strips: pull-down gate up to the pull-up gate, contact in the gap between them
    mirrored("poly", xb + 0.37, 0.85, xb + 0.50, 2.45)
    mirrored("poly", xb + 0.20, 2.34, xb + 0.50, 2.60)
    mirrored("poly", xb + 0.37, 1.52, xb + 0.75, 1.82)
    mirrored("cont", xb + 0.52, 1.59, xb + 0.68, 1.75)
    mirrored("m1", xb + 0.52, 1.54, xb + 0.68, 1.80)

    # write wordline contacts on the cell's outer edges
    mirrored("poly", xa - 0.41, 0.73, xa - 0.105, 1.03)
    mirrored("cont", xa - 0.34, 0.80, xa - 0.18, 0.96)
    mirrored("m1", xa - 0.34, 0.75, xa - 0.18, 2.11)
    mirrored("m1", xa - 0.365, 1.81, xa - 0.155, 2.11)
    via1(cell, xa - 0.26, 1.96)
    via1(cell, W - xa + 0.26, 1.96)

    # storage nodes: access drain, pull-down drain and pull-up drain
    mirrored("m1", xa + 0.02, 1.12, xb + 0.28, 1.28)
    mirrored("m1", xb + 0.07, 1.12, xb + 0.23, 2.20)

    # write bitlines: via stack to the vertical Metal3 lines
    for x in (xa + 0.15, W - xa - 0.15):
        box(cell, "m1", x - 0.13, 0.36, x + 0.13, 0.76)
        via1(cell, x, 0.56, 0.40)
        via2(cell, x, 0.56)
        box(cell, "m3", x - 0.1, 0, x + 0.1, H)

    # virtual ground: pull-down sources down to the Metal2 strap on the cell's lower edge
    for x in (xb + 0.15, xb2 + 0.15):
        box(cell, "m1", x - 0.13, 0.43, x + 0.13, 0.83)
        via1(cell, x, 0.63)
        box(cell, "m2", x - 0.1, -0.13, x + 0.1, 0.775)
    box(cell, "m2", 0, -0.13, W, 0.13)

    # cross-coupling: Q over to the right gate strip on Metal2, QB back to the left one on Metal1
    box(cell, "m1", xb + 0.045, 1.20, xb + 0.255, 1.695)
    via1(cell, xb + 0.15, 1.55)
    box(cell, "m1", xb2 - 0.405, 1.405, xb2 - 0.195, 1.85)
    via1(cell, xb2 - 0.30, 1.55)
    box(cell, "m2", xb + 0.005, 1.45, xb2 - 0.155, 1.65)
    box(cell, "m1", xb + 0.52, 2.04, xb2 + 0.28, 2.20)
    box(cell, "m1", xb + 0.52, 1.54, xb + 0.68, 2.20)

    # read port: RD from VSS, RA to the read bitline, in one row along the cell's lower edge
    place(cell, "nmos", 0.15, 0.13, s, 0.48, 0)
    place(cell, "nmos", 0.3, 0.13, s + 0.57, 0.48, 0)
    box(cell, "poly", xb + 0.37, 0.85, s + 0.50, 0.98)
    box(cell, "m1", s + 0.07, 0, s + 0.23, 0.76)
    box(cell, "m1", s + 0.56, 0.48, s + 0.88, 0.78)
    box(cell, "poly", s + 0.825, 0.90, s + 1.125, 1.20)
    box(cell, "cont", s + 0.895, 0.97, s + 1.055, 1.13)
    box(cell, "m1", s + 0.845, 0.97, s + 1.105, 1.13)
    box(cell, "m1", s + 0.70, 0.995, s + 1.12, 1.205)
    via1(cell, s + 0.975, 1.10)
    box(cell, "m1", s + 1.10, 0.43, s + 1.36, 0.78)
    via1(cell, s + 1.23, 0.58, 0.40)
    via2(cell, s + 1.23, 0.58)
    box(cell, "m3", s + 1.13, 0, s + 1.33, H)

    # wordline tracks
    box(cell, "m2", 0, 1.00, W, 1.20)
    box(cell, "m2", 0, 1.86, W, 2.06)

    # substrate tie and VSS rail on the lower edge, well tie and VDD rail on the upper
    box(cell, "activ", 0, -0.15, W, 0.15)
    box(cell, "psd", -0.03, -0.18, W + 0.03, 0.18)
    box(cell, "m1", 0, -0.15, W, 0.15)
    for x in (W / 2 - 1.5, W / 2 - 0.5, W / 2 + 0.5, W / 2 + 1.5):
        square(cell, "cont", x, 0, 0.16)
    box(cell, "nwell", 0, 1.66, W, H)
    box(cell, "activ", W / 2 - 0.3, H - 0.15, W / 2 + 0.3, H + 0.15)
    square(cell, "cont", W / 2, H, 0.16)
    box(cell, "m1", 0, H - 0.15, W, H + 0.15)
    return cell


def gate_block(top, gx):
    # footer driver: DN over DP with one gate, FG from both drains
    place(top, "nmos", 0.15, 0.13, gx, -0.86, 0)
    place(top, "pmos", 0.15, 1, gx, -2.10, 0)
    box(top, "poly", gx + 0.37, -1.70, gx + 0.50, -0.96)
    box(top, "poly", gx + 0.33, -1.49, gx + 0.63, -1.19)
    box(top, "cont", gx + 0.40, -1.42, gx + 0.56, -1.26)
    box(top, "m1", gx + 0.40, -1.50, gx + 0.72, -1.18)
    label(top, "m1", "SLP", gx + 0.56, -1.34)
    box(top, "m1", gx + 0.07, -0.84, gx + 0.23, 0)
    box(top, "m1", gx + 0.07, -3.49, gx + 0.23, -1.82)
    box(top, "m1", gx + 0.64, -0.84, gx + 1.67, -0.68)
    box(top, "m1", gx + 1.51, -2.08, gx + 1.67, -0.68)

    # footer: long device on VGND over the minimum-length foot, one gate bar
    place(top, "nmos", 0.3, 0.13, gx + 1.9, -0.86, 0)
    place(top, "nmos", 0.3, 1, gx + 2.41, -0.86, 0)
    box(top, "m1", gx + 1.97, -0.86, gx + 2.13, 0)
    box(top, "m1", gx + 2.40, -0.86, gx + 2.72, -0.56)
    box(top, "poly", gx + 2.24, -1.34, gx + 3.75, -1.00)
    box(top, "cont", gx + 3.0, -1.27, gx + 3.16, -1.11)
    box(top, "m1", gx + 1.51, -1.27, gx + 3.21, -1.11)
    box(top, "m1", gx + 3.78, -0.87, gx + 4.10, -0.55)
    via1(top, gx + 3.94, -0.705)
    box(top, "m2", gx + 3.84, -0.85, gx + 4.04, 0)

    # light clamp, turned so that its 3 um run along the strip
    dx = gx + 7.6
    place(top, "pmos", 3, 0.5, dx - 0.3, -2.98, 90)
    box(top, "poly", dx, -2.64, dx + 0.37, -2.14)
    box(top, "cont", dx + 0.14, -2.47, dx + 0.30, -2.31)
    box(top, "m1", dx + 0.14, -2.55, dx + 0.44, -2.23)
    label(top, "m1", "LIGHT_N", dx + 0.29, -2.39)
    box(top, "m1", dx - 1.6, -2.03, dx - 1.4, 0)
    box(top, "m1", dx - 0.61, -2.975, dx - 0.40, -2.685)
    via1(top, dx - 0.505, -2.83)
    box(top, "m2", dx - 0.605, -2.98, dx - 0.405, 0)

    # deep clamp, gate and source on VSS
    x5 = dx + 0.8
    place(top, "pmos", 0.15, 0.5, x5, -2.10, 0)
    box(top, "poly", x5 + 0.47, -1.73, x5 + 0.77, -1.43)
    box(top, "cont", x5 + 0.54, -1.66, x5 + 0.70, -1.50)
    box(top, "m1", x5 + 0.07, -1.66, x5 + 0.75, -1.50)
    box(top, "m1", x5 + 0.07, -2.08, x5 + 0.23, 0)
    box(top, "m1", x5 + 0.94, -2.10, x5 + 1.24, -1.78)
    via1(top, x5 + 1.09, -1.955)
    box(top, "m2", x5 + 0.99, -2.10, x5 + 1.19, 0)

    # well and its tie strip on the VDD rail below the clamps
    right = x5 + 1.55
    box(top, "nwell", gx - 0.31, -3.80, right, -1.49)
    box(top, "activ", gx, -3.49, right - 0.3, -3.19)
    x = gx + 0.3
    while x < right - 0.5:
        square(top, "cont", x, -3.34, 0.16)
        x += 1.0
    box(top, "m1", gx, -3.49, COLUMNS * W + 2.3, -3.19)


def stack(top, x, y, m1=True):
    if m1:
        via1(top, x, y, 0.40)
    via2(top, x, y)


def tile():
    top = layout.create_cell("vhr_tile4x4")
    cell = bit_cell()
    for row in range(ROWS):
        for column in range(COLUMNS):
            flip_x, flip_y = column % 2, row % 2
            rotation = [[pya.Trans.R0, pya.Trans.M90], [pya.Trans.M0, pya.Trans.R180]][flip_y][flip_x]
            x, y = (column + flip_x) * W, (row + flip_y) * H
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y)) * rotation))
    right = COLUMNS * W
    gate_block(top, GATE_X)

    # supply and VGND columns on the right edge join the rails of all rows and the gate strip
    box(top, "m3", right + 0.3, -0.2, right + 0.7, ROWS * H + 0.2)
    box(top, "m3", right + 1.0, -0.2, right + 1.4, ROWS * H + 0.2)
    box(top, "m3", right + 1.7, -3.55, right + 2.1, (ROWS - 1) * H + 0.2)
    for y in range(0, ROWS + 1, 2):
        y = y * H
        box(top, "m2", right, y - 0.13, right + 0.75, y + 0.13)
        via2(top, right + 0.5, y)
        box(top, "m1", right, y - 0.15, right + 2.3, y + 0.15)
        stack(top, right + 1.2, y)
    for y in (H, 3 * H, -3.34):
        box(top, "m1", right, y - 0.15, right + 2.3, y + 0.15)
        stack(top, right + 1.9, y)
    label(top, "m3", "VGND", right + 0.5, 2 * H)
    label(top, "m3", "VSS", right + 1.2, 2 * H)
    label(top, "m3", "VDD", right + 1.9, 2 * H)

    # port labels: wordlines at the left end, bitlines at the top
    for row in range(ROWS):
        def at(y):
            return (row + 1) * H - y if row % 2 else row * H + y
        label(top, "m2", f"RWL{row}", 0.3, at(1.10))
        label(top, "m2", f"WWL{row}", 0.3, at(1.96))
    xa, s = 0.50, 0.50 + 0.69 + 0.51
    for column in range(COLUMNS):
        def at(x):
            return (column + 1) * W - x if column % 2 else column * W + x
        y = ROWS * H - 0.5
        label(top, "m3", f"WBL{column}", at(xa + 0.15), y)
        label(top, "m3", f"WBLB{column}", at(W - xa - 0.15), y)
        label(top, "m3", f"RBL{column}", at(s + 1.23), y)
    return top


top = tile()
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
