import klayout.db as db
import pytest

from vhr import rules
from vhr.rules import RuleError, lu_b_violations, wide_space_violations

TIE = {"Activ": [(-0.5, -0.5, 0.5, 0.5)], "pSD": [(-0.6, -0.6, 0.6, 0.6)], "Cont": [(-0.08, -0.08, 0.08, 0.08)]}


def layout(shapes, top="vhr_test"):
    """A layout of one cell holding boxes in um, by the kit's layer name."""
    result = db.Layout()
    result.dbu = 0.001
    cell = result.create_cell(top)
    for name, boxes in shapes.items():
        index = result.layer(*rules.LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    return result


def with_tie(**more):
    shapes = {name: list(boxes) for name, boxes in TIE.items()}
    for name, boxes in more.items():
        shapes.setdefault(name.replace("_", "."), []).extend(boxes)
    return layout(shapes)


def places(violations):
    return [(violation.rule, tuple(round(value, 3) for value in
                                   (violation.box.left, violation.box.bottom, violation.box.right, violation.box.top)))
            for violation in violations]


def mirrored(box, side):
    """A box right of the tie or a line, mirrored to its left, or across the diagonal to its top or bottom."""
    x1, y1, x2, y2 = box
    return {
        "right": (x1, y1, x2, y2),
        "left": (-x2, y1, -x1, y2),
        "top": (y1, x1, y2, x2),
        "bottom": (y1, -x2, y2, -x1),
    }[side]


@pytest.mark.parametrize("side", ["right", "left", "top", "bottom"])
def test_lu_b_far_edge(side):
    # the tie's edge at 0.5; the N+ area's far edge 19.5 or 20.5 um beyond it
    near = with_tie(Activ=[mirrored((10.5, -0.5, 20, 0.5), side)])
    assert lu_b_violations(near) == []
    far = with_tie(Activ=[mirrored((10.5, -0.5, 21, 0.5), side)])
    assert places(lu_b_violations(far)) == [("LU.b", mirrored((20.5, -0.5, 21, 0.5), side))]


def test_lu_b_diagonal_is_euclidean():
    # corner to corner: 14 * sqrt(2) = 19.80 um, 14.5 * sqrt(2) = 20.51 um
    assert lu_b_violations(with_tie(Activ=[(13.5, 13.5, 14.5, 14.5)])) == []
    found = lu_b_violations(with_tie(Activ=[(13.5, 13.5, 15, 15)]))
    assert len(found) == 1
    # beyond the circle from (0.5, 0.5) through (15, 15): x > 0.5 + sqrt(400 - 14.5 ** 2) on the top edge
    assert found[0].box.left == pytest.approx(14.275, abs=0.003) and found[0].box.right == pytest.approx(15)


def second_tie(x):
    return {"Activ": [(x - 0.5, -0.5, x + 0.5, 0.5)], "pSD": [(x - 0.6, -0.6, x + 0.6, 0.6)],
            "Cont": [(x - 0.08, -0.08, x + 0.08, 0.08)]}


def test_lu_b_any_portion_between_two_ties():
    # each end within 20 um of a tie, the middle of the longer strip farther than both
    covered = second_tie(41)
    covered["Activ"].append((1, -0.5, 40, 0.5))
    assert lu_b_violations(with_tie(**covered)) == []
    gap = second_tie(43.5)
    gap["Activ"].append((1, -0.5, 42.5, 0.5))
    assert places(lu_b_violations(with_tie(**gap))) == [("LU.b", (20.5, -0.5, 23, 0.5))]


def test_lu_b_what_counts():
    far = (30, -0.5, 31, 0.5)
    well = (29, -1, 32, 1)
    assert len(lu_b_violations(with_tie(Activ=[far]))) == 1
    # not N+: p+ under pSD, N+ under nSD:block, N+ in NWell, N+ in PWell:block
    assert lu_b_violations(with_tie(Activ=[far], pSD=[far])) == []
    assert lu_b_violations(with_tie(Activ=[far], nSD_block=[far])) == []
    assert lu_b_violations(with_tie(Activ=[far], NWell=[well])) == []
    assert lu_b_violations(with_tie(Activ=[far], PWell_block=[well])) == []
    # not a tie: no contact, or in an NWell
    near = (2, -0.5, 3, 0.5)
    assert lu_b_violations(with_tie(Activ=[near])) == []
    bare = layout({"Activ": TIE["Activ"] + [near], "pSD": TIE["pSD"]})
    assert len(lu_b_violations(bare)) == 1
    assert len(lu_b_violations(with_tie(Activ=[near], NWell=[(-1, -1, 1, 1)]))) == 1


def lines(layer, width, space, run, length=None, side="right", neighbor=0.16):
    """A wide line along y at x = 0 and a neighbor beside it, facing it over run um."""
    length = length or run + 4
    wide = (-width, 0, 0, length)
    other = (space, 2, space + neighbor, 2 + run)
    return layout({layer: [mirrored(wide, side), mirrored(other, side)]})


@pytest.mark.parametrize("side", ["right", "left", "top", "bottom"])
def test_metal1_wide_space(side):
    assert wide_space_violations(lines("Metal1", 0.5, 0.22, 2)) == []
    found = wide_space_violations(lines("Metal1", 0.5, 0.21, 2, side=side))
    assert places(found) == [("M1.e", mirrored((0, 2, 0.21, 4), side))]


def test_metal1_wide_and_run():
    assert wide_space_violations(lines("Metal1", 0.29, 0.21, 2, neighbor=0.29)) == []
    assert wide_space_violations(lines("Metal1", 0.30, 0.21, 2)) == []
    assert len(wide_space_violations(lines("Metal1", 0.31, 0.21, 2))) == 1
    assert wide_space_violations(lines("Metal1", 0.5, 0.21, 0.9)) == []
    assert wide_space_violations(lines("Metal1", 0.5, 0.21, 1.0)) == []
    assert len(wide_space_violations(lines("Metal1", 0.5, 0.21, 1.1))) == 1
    # the narrow line wide instead
    assert len(wide_space_violations(lines("Metal1", 0.16, 0.21, 2, neighbor=0.5))) == 1


def test_two_wide_lines_one_gap():
    assert places(wide_space_violations(lines("Metal1", 0.5, 0.21, 2, neighbor=0.5))) == [("M1.e", (0, 2, 0.21, 4))]


def test_shielded_neighbor():
    # a line behind a nearer one is no second gap, unless it shows past its ends
    behind = layout({"Metal1": [(-0.5, 0, 0, 6), (0.05, 0.5, 0.1, 5.5), (0.16, 1, 0.32, 5)]})
    assert places(wide_space_violations(behind)) == [("M1.e", (0, 0.5, 0.05, 5.5))]
    past = layout({"Metal1": [(-0.5, 0, 0, 6), (0.05, 2, 0.1, 4), (0.16, 1, 0.32, 5)]})
    assert places(wide_space_violations(past)) == [("M1.e", (0, 1, 0.16, 5))]


def test_wide_notch_in_one_line():
    # a U: a wide arm and a narrow arm 0.21 apart, joined at the bottom
    u = layout({"Metal1": [(-0.5, 0, 0, 4), (-0.5, -0.5, 0.37, 0), (0.21, 0, 0.37, 4)]})
    assert places(wide_space_violations(u)) == [("M1.e", (0, 0, 0.21, 4))]


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_metaln_wide_space(layer):
    n = layer[-1]
    assert wide_space_violations(lines(layer, 0.4, 0.24, 2)) == []
    assert places(wide_space_violations(lines(layer, 0.4, 0.23, 2))) == [(f"M{n}.e", (0, 2, 0.23, 4))]
    assert wide_space_violations(lines(layer, 0.39, 0.23, 2)) == []
    assert wide_space_violations(lines(layer, 0.4, 0.23, 0.9)) == []


def test_metal1_and_metal2_differ():
    assert wide_space_violations(lines("Metal1", 0.35, 0.23, 2)) == []
    assert wide_space_violations(lines("Metal2", 0.35, 0.23, 2)) == []
    assert len(wide_space_violations(lines("Metal2", 0.5, 0.23, 2))) == 1
    assert wide_space_violations(lines("Metal1", 0.5, 0.23, 2)) == []


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
def test_very_wide_space(layer, rule):
    assert wide_space_violations(lines(layer, 10.5, 0.6, 11)) == []
    assert places(wide_space_violations(lines(layer, 10.5, 0.59, 11))) == [(rule, (0, 2, 0.59, 13))]
    assert wide_space_violations(lines(layer, 10.5, 0.59, 9.9)) == []
    assert wide_space_violations(lines(layer, 9.9, 0.59, 11)) == []
    assert wide_space_violations(lines(layer, 10.5, 0.59, 11, neighbor=10.5)) != []


def test_topmetal2_wide_space():
    assert wide_space_violations(lines("TopMetal2", 5.5, 5.0, 51, neighbor=2)) == []
    found = wide_space_violations(lines("TopMetal2", 5.5, 4.9, 51, neighbor=2))
    assert places(found) == [("TM2.bR", (0, 2, 4.9, 53))]
    assert wide_space_violations(lines("TopMetal2", 5.5, 4.9, 49, neighbor=2)) == []
    assert wide_space_violations(lines("TopMetal2", 4.9, 4.9, 51, neighbor=2)) == []
    # not checked within IND
    inductor = lines("TopMetal2", 5.5, 4.9, 51, neighbor=2)
    inductor.top_cell().shapes(inductor.layer(*rules.LAYERS["IND"])).insert(db.DBox(-6, -1, 8, 56))
    assert wide_space_violations(inductor) == []
    # no rule for the lower metals at such a space
    assert wide_space_violations(lines("Metal5", 5.5, 4.9, 51, neighbor=2)) == []


def write(tmp_path, drawn, name="case.gds"):
    path = tmp_path / name
    drawn.write(str(path))
    return path


def test_command_line(tmp_path, capsys):
    good = write(tmp_path, with_tie(Activ=[(10.5, -0.5, 20, 0.5)], Metal2=[(-0.4, 0, 0, 6), (0.24, 2, 0.4, 4)]))
    assert rules.main([str(good)]) == 0
    out = capsys.readouterr().out
    assert "rules.lu_b_violations = 0" in out and "rules.wide_space_violations = 0" in out
    bad = write(tmp_path, with_tie(Activ=[(10.5, -0.5, 21, 0.5)], Metal2=[(-0.4, 0, 0, 6), (0.23, 2, 0.39, 4)]))
    assert rules.main([str(bad), "--cell", "vhr_test"]) == 1
    out = capsys.readouterr().out
    assert "rules.lu_b_violations = 1" in out and "LU.b at (20.500, -0.500; 21.000, 0.500) um" in out
    assert "rules.wide_space_violations = 1" in out and "M2.e at (0.000, 2.000; 0.230, 4.000) um" in out


def test_nothing_to_measure_says_so(tmp_path, capsys):
    assert rules.main([str(write(tmp_path, layout({"Metal1": [(0, 0, 0.2, 5)]})))]) == 0
    out = capsys.readouterr().out
    assert "no N+ area" in out and "no wide metal" in out
    assert "rules.lu_b_violations = 0" in out


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError):
        lu_b_violations(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) != 0


def test_garbled_file_fails(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream" * 40)
    with pytest.raises(RuleError):
        wide_space_violations(garbage)
    assert rules.main([str(garbage)]) != 0
    whole = write(tmp_path, with_tie(Activ=[(10.5, -0.5, 21, 0.5)]))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:300])
    assert rules.main([str(cut)]) != 0


def test_top_cell_must_be_found(tmp_path):
    path = write(tmp_path, with_tie(Activ=[(10.5, -0.5, 21, 0.5)]))
    assert rules.main([str(path), "--cell", "absent"]) != 0
    with pytest.raises(RuleError):
        lu_b_violations(path, "absent")
    two = layout({"Metal1": [(0, 0, 1, 1)]})
    two.create_cell("another")
    assert rules.main([str(write(tmp_path, two, "two.gds"))]) != 0
    assert rules.main([str(write(tmp_path, db.Layout(), "empty.gds"))]) != 0
