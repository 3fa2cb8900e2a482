import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jacora import rules

ROOT = Path(__file__).parent.parent
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


def draw(path, shapes, cell="top"):
    """Writes a GDS of one cell from {layer name: [(x0, y0, x1, y1) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        index = layout.layer(*rules.LAYERS[layer])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    """A contacted substrate tie, 1 um square, with its lower left corner at (x, y)."""
    return {"Activ": [(x, y, x + 1, y + 1)], "pSD": [(x - 0.2, y - 0.2, x + 1.2, y + 1.2)],
            "Cont": [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)], "Metal1": [(x + 0.35, y + 0.35, x + 0.65, y + 0.65)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


# Required layers with nothing to flag: a tie, an N+ area beside it, an N-well far off.
BASE = merge(tie(0, 0), {"Activ": [(2, 0, 3, 1)], "NWell": [(-40, -40, -30, -30)]})


def run(shapes, tmp_path):
    dbu, found = rules.read_cell(draw(tmp_path / "case.gds", shapes), "top")
    return rules.latchup(dbu, found), rules.wide_space(dbu, found)


def latchup(shapes, tmp_path):
    return run(shapes, tmp_path)[0]


def spaces(shapes, tmp_path):
    return run(merge(BASE, shapes), tmp_path)[1]


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "jacora.rules", *map(str, arguments)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


# LU.B
def nplus(x, y, width=1.0, height=1.0):
    return {"Activ": [(x, y, x + width, y + height)]}


@pytest.mark.parametrize("gap, violations", [(19.99, 0), (20.01, 1)])
def test_tie_reach_along_an_axis(tmp_path, gap, violations):
    # The far edge of the N+ area is the gap from the tie's edge.
    found, worst = latchup(merge(BASE, nplus(gap, 0)), tmp_path)
    assert found == violations
    assert worst == pytest.approx(gap, abs=0.002)


@pytest.mark.parametrize("dy, violations", [(15.9, 0), (16.1, 1)])
def test_tie_reach_is_euclidean(tmp_path, dy, violations):
    # The far corner of the N+ area lies 12 um across and dy up from the tie's corner.
    found, worst = latchup(merge(BASE, nplus(12, dy)), tmp_path)
    assert found == violations
    assert worst == pytest.approx((12 ** 2 + dy ** 2) ** 0.5, abs=0.003)


def test_every_part_of_an_area_is_reached(tmp_path):
    # A strip that starts 4 um from the tie but ends 24 um from it.
    found, worst = latchup(merge(BASE, nplus(5, 0, width=20, height=0.5)), tmp_path)
    assert found == 1
    assert worst == pytest.approx(24.0, abs=0.002)


@pytest.mark.parametrize("left, right", [(5, 15), (15, 5)])
def test_worst_is_the_farthest_area(tmp_path, left, right):
    # N+ areas on both sides of the tie, their far edges left and right um from it.
    found, worst = latchup(merge(BASE, nplus(-left, 0), nplus(right, 0)), tmp_path)
    assert found == 0
    assert worst == pytest.approx(max(left, right), abs=0.002)


@pytest.mark.parametrize("left, right", [(3, 8), (8, 3)])
def test_distance_is_to_the_nearest_tie(tmp_path, left, right):
    # An N+ area 1 um wide with ties left and right um from its two sides, so its farthest
    # part lies 1 um beyond the nearer gap.
    shapes = merge(tie(-left - 1, 30), tie(1 + right, 30), nplus(0, 30),
                   {"NWell": [(-40, -40, -30, -30)]})
    found, worst = latchup(shapes, tmp_path)
    assert found == 0
    assert worst == pytest.approx(min(left, right) + 1, abs=0.002)


def test_butted_tie(tmp_path):
    # One active, its right 1 um under pSD and contacted, its left 2.5 um an N+ area.
    shapes = {"Activ": [(0, 0, 3.5, 1)], "pSD": [(2.5, -0.2, 3.7, 1.2)], "Cont": [(2.92, 0.42, 3.08, 0.58)],
              "Metal1": [(2.85, 0.35, 3.15, 0.65)], "NWell": [(-40, -40, -30, -30)]}
    found, worst = latchup(shapes, tmp_path)
    assert found == 0
    assert worst == pytest.approx(2.5, abs=0.002)


def test_uncontacted_tie_does_not_count(tmp_path):
    shapes = merge(BASE, nplus(30, 0), {"Activ": [(32, 0, 33, 1)], "pSD": [(31.8, -0.2, 33.2, 1.2)]})
    found, worst = latchup(shapes, tmp_path)
    assert found == 1
    assert worst == pytest.approx(30.0, abs=0.002)


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = merge(BASE, nplus(30, 0), tie(32, 0), {"NWell": [(31.5, -0.5, 33.5, 1.5)]})
    found, worst = latchup(shapes, tmp_path)
    assert found == 1
    assert worst == pytest.approx(30.0, abs=0.002)


def test_areas_in_nwell_and_under_psd_are_not_nplus(tmp_path):
    # An N-well tie and a P+ area, both 30 um from the substrate tie.
    shapes = merge(BASE, {"Activ": [(30, 0, 31, 1), (30, 5, 31, 6)], "NWell": [(29.5, -0.5, 31.5, 1.5)],
                          "pSD": [(29.8, 4.8, 31.2, 6.2)]})
    found, worst = latchup(shapes, tmp_path)
    assert found == 0
    assert worst == pytest.approx(2.0, abs=0.002)


def test_no_tie_fails(tmp_path):
    shapes = {"Activ": [(0, 0, 1, 1)], "pSD": [(5, 5, 6, 6)], "Cont": [(0.4, 0.4, 0.6, 0.6)],
              "Metal1": [(0.3, 0.3, 0.7, 0.7)], "NWell": [(-40, -40, -30, -30)]}
    with pytest.raises(rules.RuleError, match="no contacted substrate tie"):
        latchup(shapes, tmp_path)


# WIDE-METAL SPACE
def pair(layer, width, run, space, neighbour=None, x=100.0):
    """A line of the given width and a narrow neighbour above it, side by side over the run."""
    if neighbour is None:
        neighbour = 2.0 if layer == "TopMetal2" else 0.2
    length = run + 4
    return {layer: [(x, 0, x + length, width), (x + 2, width + space, x + 2 + run, width + space + neighbour)]}


def flagged(found):
    return {layer: count for layer, count in found.items() if count}


CLASSES = [("Metal1", 0.5, 2, 0.22)]
CLASSES += [(f"Metal{number}", 0.5, 2, 0.24) for number in range(2, 6)]
CLASSES += [(f"Metal{number}", 11, 12, 0.6) for number in range(1, 6)]
CLASSES += [("TopMetal2", 6, 60, 5.0)]


@pytest.mark.parametrize("layer, width, run, space", CLASSES)
def test_space_at_the_limit_passes(tmp_path, layer, width, run, space):
    assert flagged(spaces(pair(layer, width, run, space), tmp_path)) == {}


@pytest.mark.parametrize("layer, width, run, space", CLASSES)
def test_space_10_nm_closer_fails(tmp_path, layer, width, run, space):
    assert flagged(spaces(pair(layer, width, run, space - 0.01), tmp_path)) == {layer: 1}


@pytest.mark.parametrize("layer, width, space", [("Metal1", 0.3, 0.18), ("Metal2", 0.39, 0.21),
                                                 ("Metal5", 0.39, 0.21), ("Metal2", 0.35, 0.21)])
def test_narrow_line_at_narrow_space_is_not_flagged(tmp_path, layer, width, space):
    assert flagged(spaces(pair(layer, width, 5, space, neighbour=width), tmp_path)) == {}


def test_line_wide_on_metal1_only(tmp_path):
    # 0.35 um is wide on Metal1 and narrow on Metal2.
    shapes = merge(pair("Metal1", 0.35, 5, 0.21, neighbour=0.35), pair("Metal2", 0.35, 5, 0.21, neighbour=0.35))
    assert flagged(spaces(shapes, tmp_path)) == {"Metal1": 1}


@pytest.mark.parametrize("layer, width, run, space", [("Metal1", 0.5, 0.9, 0.2), ("Metal1", 0.5, 1.0, 0.2),
                                                      ("Metal3", 0.5, 0.9, 0.2),
                                                      ("Metal2", 11, 9.9, 0.5), ("TopMetal2", 6, 49, 4.0)])
def test_run_below_the_limit_is_not_flagged(tmp_path, layer, width, run, space):
    assert flagged(spaces(pair(layer, width, run, space), tmp_path)) == {}


@pytest.mark.parametrize("layer, width, run, space", [("Metal1", 0.5, 1.1, 0.2), ("Metal3", 0.5, 1.1, 0.2),
                                                      ("Metal2", 11, 10.1, 0.5), ("TopMetal2", 6, 51, 4.0)])
def test_run_above_the_limit_is_flagged(tmp_path, layer, width, run, space):
    assert flagged(spaces(pair(layer, width, run, space), tmp_path)) == {layer: 1}


@pytest.mark.parametrize("layer, width, space", [("Metal4", 9.9, 0.5), ("TopMetal2", 4.9, 4.0)])
def test_width_below_the_limit_is_not_flagged(tmp_path, layer, width, space):
    assert flagged(spaces(pair(layer, width, 60, space), tmp_path)) == {}


def test_two_wide_lines_are_one_violation(tmp_path):
    assert flagged(spaces(pair("Metal1", 0.5, 3, 0.21, neighbour=0.5), tmp_path)) == {"Metal1": 1}


def test_notch_of_one_line_is_flagged(tmp_path):
    # A U of 0.5 um arms 0.2 um apart over 3 um.
    shapes = {"Metal2": [(100, 0, 101.2, 0.5), (100, 0.5, 100.5, 3.5), (100.7, 0.5, 101.2, 3.5)]}
    assert flagged(spaces(shapes, tmp_path)) == {"Metal2": 1}


# COMMAND
def test_command_prints_every_figure(tmp_path):
    gds = draw(tmp_path / "case.gds", merge(BASE, nplus(10, 0), pair("Metal3", 0.5, 2, 0.2)))
    result = command(gds, "top")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["lub_violations", "lub_worst_distance_um", "wide_space_violations",
                             *[f"wide_space_violations_{metal}" for metal in METALS]]
    assert figures["lub_violations"] == "0"
    assert float(figures["lub_worst_distance_um"]) == pytest.approx(10.0, abs=0.002)
    assert figures["wide_space_violations"] == "1"
    assert figures["wide_space_violations_metal3"] == "1"


def test_missing_file_fails(tmp_path):
    result = command(tmp_path / "absent.gds", "top")
    assert result.returncode != 0
    assert "no file" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    result = command(garbled, "top")
    assert result.returncode != 0
    assert "not a readable layout" in result.stderr


def test_missing_cell_fails(tmp_path):
    result = command(draw(tmp_path / "case.gds", BASE), "jacora_array")
    assert result.returncode != 0
    assert "no cell jacora_array" in result.stderr


@pytest.mark.parametrize("layer", ["Activ", "pSD", "NWell", "Metal1", "Cont"])
def test_missing_layer_fails(tmp_path, layer):
    shapes = {name: boxes for name, boxes in BASE.items() if name != layer}
    result = command(draw(tmp_path / "case.gds", shapes), "top")
    assert result.returncode != 0
    assert f"nothing on {layer}" in result.stderr
    assert result.stdout == ""
