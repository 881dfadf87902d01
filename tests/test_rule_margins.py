# Known answers for the rule margins on small layouts drawn here

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rule_margins  # noqa: E402

LAYERS = rule_margins.kit_layers()


def write(path, shapes):
    """shapes: (layer name, x0, y0, x1, y1) in um, in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for name, x0, y0, x1, y1 in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def tie(x, y, size=1.0):
    return [("Activ", x, y, x + size, y + size), ("pSD", x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1),
            ("Cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1)]


def figures(path):
    return dict(rule_margins.measure(path))


# LU.b

def test_tie_distance_passing_and_failing(tmp_path):
    # farthest N+ point 18.5 um from the tie's edge; its nearest point is 17 um
    near = write(tmp_path / "near.gds", tie(0, 0) + nplus(18.0, 0, 19.5, 1))
    assert figures(near)["LU.b"] == pytest.approx(1.5, abs=0.01)
    far = write(tmp_path / "far.gds", tie(0, 0) + nplus(20.0, 0, 21.2, 1))
    assert figures(far)["LU.b"] == pytest.approx(-0.2, abs=0.01)
    assert rule_margins.main([far]) == 1
    assert rule_margins.main([near]) == 0


def test_tie_distance_is_euclidean(tmp_path):
    # corner (16, 13) against the tie's corner (1, 1): 15 by 12, so 19.21 um
    path = write(tmp_path / "diagonal.gds", tie(0, 0) + nplus(15.0, 12.0, 16.0, 13.0))
    assert figures(path)["LU.b"] == pytest.approx(20 - (15 ** 2 + 12 ** 2) ** 0.5, abs=0.01)


def test_every_part_of_a_long_area_counts(tmp_path):
    # a strip between two ties 38 um apart: its middle is 19 um from both
    path = write(tmp_path / "strip.gds", tie(0, 0) + tie(39.0, 0) + nplus(1.5, 0, 38.5, 1))
    assert figures(path)["LU.b"] == pytest.approx(1.0, abs=0.01)
    alone = write(tmp_path / "alone.gds", tie(0, 0) + nplus(1.5, 0, 38.5, 1))
    assert figures(alone)["LU.b"] == pytest.approx(20 - 37.5, abs=0.01)


def test_only_contacted_substrate_ties_count(tmp_path):
    far = nplus(30.0, 0, 31.0, 1)
    # a well tap's N+ inside the well is not measured
    in_well = write(tmp_path / "in_well.gds",
                    tie(0, 0) + nplus(10.0, 0, 11.0, 1) + nplus(60.0, 0, 61.0, 1)
                    + [("NWell", 59.0, -1.0, 62.0, 2.0)])
    assert figures(in_well)["LU.b"] == pytest.approx(10.0, abs=0.01)
    # P+ inside a well, and P+ with no contact, are no substrate ties
    pmos = [("Activ", 29.0, 3.0, 30.0, 4.0), ("pSD", 28.9, 2.9, 30.1, 4.1),
            ("Cont", 29.4, 3.4, 29.56, 3.56), ("NWell", 27.0, 2.0, 32.0, 6.0)]
    ring = [("Activ", 32.0, 0, 33.0, 1), ("pSD", 31.9, -0.1, 33.1, 1.1)]
    path = write(tmp_path / "false_ties.gds", tie(0, 0) + far + pmos + ring)
    assert figures(path)["LU.b"] == pytest.approx(20 - 30.0, abs=0.01)


def test_worst_area_in_either_order(tmp_path):
    first = nplus(16.0, 0, 17.0, 1)   # margin 4
    second = nplus(0, 18.0, 1, 19.0)  # margin 2
    a = write(tmp_path / "a.gds", tie(0, 0) + first + second)
    b = write(tmp_path / "b.gds", second + first + tie(0, 0))
    assert figures(a)["LU.b"] == pytest.approx(2.0, abs=0.01)
    assert figures(b)["LU.b"] == pytest.approx(2.0, abs=0.01)


def test_no_tie_at_all_fails(tmp_path):
    path = write(tmp_path / "bare.gds", nplus(0, 0, 1, 1))
    assert figures(path)["LU.b"] == float("-inf")
    assert rule_margins.main([path]) == 1


# wide-metal spacing

def test_metal1_wide_line_passing_and_failing(tmp_path):
    bar = [("Metal1", 0, 0, 5.0, 0.5)]
    passing = write(tmp_path / "pass.gds", bar + [("Metal1", 1.0, 0.82, 4.0, 1.02)])
    assert figures(passing)["M1.e"] == pytest.approx(0.10, abs=1e-6)
    failing = write(tmp_path / "fail.gds", bar + [("Metal1", 1.0, 0.67, 4.0, 0.87)])
    assert figures(failing)["M1.e"] == pytest.approx(-0.05, abs=1e-6)
    assert rule_margins.main([failing]) == 1


def test_vertical_lines_and_neighbours_on_both_sides(tmp_path):
    bar = [("Metal3", 0, 0, 0.5, 6.0)]
    left = ("Metal3", -0.5, 1.0, -0.3, 4.0)    # 0.30 away, margin 0.06
    right = ("Metal3", 0.78, 1.0, 0.98, 4.0)   # 0.28 away, margin 0.04
    a = write(tmp_path / "a.gds", bar + [left, right])
    b = write(tmp_path / "b.gds", [right, left] + bar)
    assert figures(a)["M3.e"] == pytest.approx(0.04, abs=1e-6)
    assert figures(b)["M3.e"] == pytest.approx(0.04, abs=1e-6)


def test_width_and_run_thresholds(tmp_path):
    # exactly 0.3 wide, or a run of 0.9, is outside the rule
    narrow = write(tmp_path / "narrow.gds", [("Metal1", 0, 0, 5.0, 0.3), ("Metal1", 1.0, 0.5, 4.0, 0.7)])
    assert figures(narrow)["M1.e"] is None
    short = write(tmp_path / "short.gds", [("Metal1", 0, 0, 5.0, 0.5), ("Metal1", 1.0, 0.7, 1.9, 0.9)])
    assert figures(short)["M1.e"] is None
    wide = write(tmp_path / "wide.gds", [("Metal1", 0, 0, 5.0, 0.31), ("Metal1", 1.0, 0.51, 4.0, 0.71)])
    assert figures(wide)["M1.e"] == pytest.approx(-0.02, abs=1e-6)


def test_ten_micron_rule(tmp_path):
    plate = [("Metal2", 0, 0, 12.0, 12.0)]
    path = write(tmp_path / "plate.gds", plate + [("Metal2", 12.5, 0.5, 12.7, 11.5)])
    result = figures(path)
    assert result["M2.f"] == pytest.approx(-0.1, abs=1e-6)
    assert result["M2.e"] == pytest.approx(0.26, abs=1e-6)
    assert result["M3.f"] is None


def test_topmetal2_rule(tmp_path):
    line = [("TopMetal2", 0, 0, 6.0, 60.0)]
    passing = write(tmp_path / "pass.gds", line + [("TopMetal2", 11.5, 2.0, 13.5, 57.0)])
    assert figures(passing)["TM2.bR"] == pytest.approx(0.5, abs=1e-6)
    failing = write(tmp_path / "fail.gds", line + [("TopMetal2", 10.0, 2.0, 12.0, 57.0)])
    assert figures(failing)["TM2.bR"] == pytest.approx(-1.0, abs=1e-6)


def test_printed_figures(tmp_path, capsys):
    path = write(tmp_path / "print.gds", tie(0, 0) + nplus(18.0, 0, 19.5, 1)
                 + [("Metal1", 0, 3.0, 5.0, 3.5), ("Metal1", 1.0, 3.82, 4.0, 4.02)])
    assert rule_margins.main([path]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "LU.b = 1.500" in out
    assert "M1.e = 0.100" in out
    assert "TM2.bR = none" in out


# inputs that cannot be measured

def test_missing_layout(tmp_path):
    assert rule_margins.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert rule_margins.main([str(path)]) == 2


def test_wrong_cell_and_empty_cell(tmp_path):
    path = write(tmp_path / "cell.gds", tie(0, 0))
    assert rule_margins.main([path, "--cell", "opamp"]) == 2
    empty = db.Layout()
    empty.create_cell("TOP")
    empty.write(str(tmp_path / "empty.gds"))
    assert rule_margins.main([str(tmp_path / "empty.gds")]) == 2


def test_missing_layer_table(tmp_path):
    path = write(tmp_path / "cell.gds", tie(0, 0))
    assert rule_margins.main([path, "--layers", str(tmp_path / "nokit.lyp")]) == 2
