"""The kit's latch-up rule LU.b and its wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) measured on a
drawn layout, its top cell flattened. Distances are the specification's, in um; places are boxes in um."""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B = 20.0
DISK_POINTS = 256  # reach short of 20 um by under 2 nm

# rule, layer, line wider than, parallel run above, least space
WIDE_SPACE = (
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *((f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    pass


class Violation(NamedTuple):
    rule: str
    box: db.DBox

    def __str__(self):
        box = self.box
        return f"{self.rule} at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


class Drawn:
    """A layout's top cell, its drawing layers as merged flat regions."""

    def __init__(self, source, cell=None):
        if isinstance(source, db.Layout):
            self.layout = source
        else:
            path = Path(source)
            if not path.is_file():
                raise RuleError(f"{path}: no such layout")
            self.layout = db.Layout()
            try:
                self.layout.read(str(path))
            except RuntimeError as error:
                raise RuleError(f"{path}: unreadable: {error}") from None
        if cell:
            self.top = self.layout.cell(cell)
            if self.top is None:
                raise RuleError(f"no cell {cell} in the layout")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = " ".join(top.name for top in tops) or "none"
                raise RuleError(f"the layout's top cell is not one (top cells: {names}); name it with --cell")
            self.top = tops[0]
        self.dbu = self.layout.dbu
        self.regions = {}

    def __getitem__(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def units(self, um):
        """A length in database units, failing when it is off the layout's grid."""
        count = um / self.dbu
        if abs(count - round(count)) > 1e-6:
            raise RuleError(f"{um} um is not a whole number of {self.dbu} um database units")
        return round(count)

    def place(self, rule, box):
        return Violation(rule, box.to_dtype(self.dbu))


def drawn(source, cell=None):
    return source if isinstance(source, Drawn) else Drawn(source, cell)


def wells(layers):
    return layers["NWell"] + layers["PWell.block"]


def n_plus(layers):
    """N+ Activ outside a well: not pSD, not nSD:block, outside NWell and PWell:block."""
    return layers["Activ"] - layers["pSD"] - layers["nSD.block"] - wells(layers)


def substrate_ties(layers):
    """p+ Activ in the substrate with a contact."""
    return ((layers["Activ"] & layers["pSD"]) - wells(layers)).merged().overlapping(layers["Cont"])


def lu_b_violations(source, cell=None):
    """LU.b: the parts of N+ area outside a well that lie farther than 20 um from every substrate tie."""
    layers = drawn(source, cell)
    radius = layers.units(LU_B)
    disk = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), DISK_POINTS)
    reach = substrate_ties(layers).minkowski_sum(disk).merged()
    return [layers.place("LU.b", part.bbox()) for part in (n_plus(layers) - reach).each()]


def wide_lines(layers, layer, width):
    """The parts of a layer's lines wider than width."""
    half = layers.units(width / 2)
    lines = layers[layer] - layers["IND"] if layer == "TopMetal2" else layers[layer]
    return lines.sized(-half).sized(half) & lines


def wide_space_violations(source, cell=None):
    """M1.e, M1.f, Mn.e, Mn.f, TM2.bR: gaps narrower than the rule beside a wide line over a long parallel run."""
    layers = drawn(source, cell)
    found = []
    for rule, layer, width, run, space in WIDE_SPACE:
        wide = wide_lines(layers, layer, width)
        # unshielded, as a wide line's edges, being the layer's own, would shield every gap; a gap seen through
        # another line keeps only its open part on the wide line
        pairs = layers[layer].separation_check(wide, layers.units(space), metrics=db.Metrics.Projection,
                                               min_projection=layers.units(run) + 1, shielded=False)
        gaps = (pairs.polygons() - layers[layer]).merged().interacting(wide)
        found += [layers.place(rule, gap.bbox()) for gap in gaps.each()]
    return found


def notes(layers):
    """Rules that pass trivially, having nothing to measure."""
    said = []
    if n_plus(layers).is_empty():
        said.append("rules.lu_b: no N+ area outside a well, nothing to measure")
    if all(wide_lines(layers, layer, width).is_empty() for _, layer, width, _, _ in WIDE_SPACE):
        said.append("rules.wide_space: no wide metal line, nothing to measure")
    return said


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vhr.rules", description=__doc__)
    parser.add_argument("layout")
    parser.add_argument("--cell", help="top cell, when the layout has more than one")
    options = parser.parse_args(argv)
    try:
        layers = Drawn(options.layout, options.cell)
        results = {"lu_b": lu_b_violations(layers), "wide_space": wide_space_violations(layers)}
        said = notes(layers)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"rules.cell = {layers.top.name}")
    for line in said:
        print(line)
    for name, violations in results.items():
        print(f"rules.{name}_violations = {len(violations)}")
        for violation in violations:
            print(f"  {violation}")
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
