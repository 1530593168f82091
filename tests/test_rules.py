import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
SPEC = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

KIT = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# a tied NMOS and a Metal1 pad far from every case, so that no case is an empty layout
BACKGROUND = [
    ("Activ", (-500, -500, -499, -499)),
    ("Activ", (-500, -498, -499, -497)),
    ("pSD", (-500.2, -498.2, -498.8, -496.8)),
    ("Metal1", (-500, -490, -499, -489)),
]


def write(path, shapes, top="vref_core", background=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in (BACKGROUND if background else []) + shapes:
        cell.shapes(layout.layer(*KIT[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# each helper keeps the layout referenced, since its cells die with it

def spacing(tmp_path, shapes):
    layout, cell = rules.load(write(tmp_path / "case.gds", shapes))
    return rules.wide_spacing(cell)


def latchup(tmp_path, shapes):
    layout, cell = rules.load(write(tmp_path / "case.gds", shapes))
    return rules.latchup(cell)


def well_latchup(tmp_path, shapes):
    layout, cell = rules.load(write(tmp_path / "case.gds", shapes))
    return rules.well_latchup(cell)


def pair(layer, width, space, run, neighbour=0.2, length=20.0):
    # wide line along x from 0, neighbour above it starting at 0 with the given run
    return [
        (layer, (0, 0, length, width)),
        (layer, (0, width + space, run, width + space + neighbour)),
    ]


# kit layers

def test_layer_numbers_match_the_kit():
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    sources = dict(re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+/\d+)</source>", lyp.read_text()))
    for name, (layer, datatype) in rules.LAYERS.items():
        assert sources[name] == f"{layer}/{datatype}"
    assert rules.LAYERS == KIT


# Metal1, 0.22 um beside a line wider than 0.3 um over a run above 1 um

@pytest.mark.parametrize("space, count", [(0.215, 1), (0.22, 0)])
def test_metal1_space(tmp_path, space, count):
    found = spacing(tmp_path, pair("Metal1", 0.5, space, 5.0))
    assert len(found) == count


@pytest.mark.parametrize("width, count", [(0.3, 0), (0.305, 1)])
def test_metal1_width(tmp_path, width, count):
    assert len(spacing(tmp_path, pair("Metal1", width, 0.2, 5.0))) == count


@pytest.mark.parametrize("run, count", [(1.0, 0), (1.005, 1)])
def test_metal1_run(tmp_path, run, count):
    assert len(spacing(tmp_path, pair("Metal1", 0.5, 0.2, run))) == count


# Metal2 to Metal5, 0.24 um beside a line wider than 0.39 um over a run above 1 um

@pytest.mark.parametrize("layer", ["Metal2", "Metal5"])
@pytest.mark.parametrize("space, count", [(0.235, 1), (0.24, 0)])
def test_metal_n_space(tmp_path, layer, space, count):
    assert len(spacing(tmp_path, pair(layer, 0.5, space, 5.0))) == count


@pytest.mark.parametrize("layer", ["Metal2", "Metal5"])
@pytest.mark.parametrize("width, count", [(0.39, 0), (0.395, 1)])
def test_metal_n_width(tmp_path, layer, width, count):
    assert len(spacing(tmp_path, pair(layer, width, 0.23, 5.0))) == count


@pytest.mark.parametrize("layer", ["Metal2", "Metal5"])
@pytest.mark.parametrize("run, count", [(1.0, 0), (1.005, 1)])
def test_metal_n_run(tmp_path, layer, run, count):
    assert len(spacing(tmp_path, pair(layer, 0.5, 0.23, run))) == count


def test_metal1_width_of_metal_n_is_wide(tmp_path):
    assert len(spacing(tmp_path, pair("Metal1", 0.35, 0.21, 5.0))) == 1
    assert spacing(tmp_path, pair("Metal2", 0.35, 0.21, 5.0)) == []


# 0.6 um where width and run both pass 10 um

@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal5"])
@pytest.mark.parametrize("space, count", [(0.595, 1), (0.6, 0)])
def test_ten_micron_space(tmp_path, layer, space, count):
    assert len(spacing(tmp_path, pair(layer, 12.0, space, 12.0))) == count


@pytest.mark.parametrize("layer", ["Metal1", "Metal4"])
@pytest.mark.parametrize("width, count", [(10.0, 0), (10.05, 1)])
def test_ten_micron_width(tmp_path, layer, width, count):
    assert len(spacing(tmp_path, pair(layer, width, 0.5, 12.0))) == count


@pytest.mark.parametrize("layer", ["Metal1", "Metal4"])
@pytest.mark.parametrize("run, count", [(10.0, 0), (10.05, 1)])
def test_ten_micron_run(tmp_path, layer, run, count):
    assert len(spacing(tmp_path, pair(layer, 12.0, 0.5, run))) == count


def test_ten_micron_tier_needs_both(tmp_path):
    assert spacing(tmp_path, pair("Metal3", 12.0, 0.5, 9.0)) == []
    assert spacing(tmp_path, pair("Metal3", 9.0, 0.5, 12.0)) == []


def test_ten_micron_tier_is_on_top_of_the_narrow_one(tmp_path):
    found = spacing(tmp_path, pair("Metal2", 12.0, 0.2, 12.0))
    assert sorted(item.tier.space for item in found) == [0.24, 0.6]


# TopMetal2, 5 um beside a line wider than 5 um over a run above 50 um

@pytest.mark.parametrize("space, count", [(4.95, 1), (5.0, 0)])
def test_top_metal2_space(tmp_path, space, count):
    shapes = pair("TopMetal2", 6.0, space, 60.0, neighbour=3.0, length=70.0)
    assert len(spacing(tmp_path, shapes)) == count


@pytest.mark.parametrize("width, count", [(5.0, 0), (5.05, 1)])
def test_top_metal2_width(tmp_path, width, count):
    shapes = pair("TopMetal2", width, 4.0, 60.0, neighbour=3.0, length=70.0)
    assert len(spacing(tmp_path, shapes)) == count


@pytest.mark.parametrize("run, count", [(50.0, 0), (50.05, 1)])
def test_top_metal2_run(tmp_path, run, count):
    shapes = pair("TopMetal2", 6.0, 4.0, run, neighbour=3.0, length=70.0)
    assert len(spacing(tmp_path, shapes)) == count


def test_top_metal2_takes_no_thin_metal_tier(tmp_path):
    shapes = pair("TopMetal2", 12.0, 2.0, 20.0, neighbour=3.0, length=30.0)
    assert spacing(tmp_path, shapes) == []


def test_thin_metal_takes_no_top_metal2_tier(tmp_path):
    shapes = pair("Metal5", 6.0, 4.0, 60.0, neighbour=3.0, length=70.0)
    assert spacing(tmp_path, shapes) == []


# which lines the rule applies to

def test_narrow_line_beside_wide_line(tmp_path):
    found = spacing(tmp_path, pair("Metal1", 1.0, 0.2, 5.0))
    assert len(found) == 1
    assert found[0].layer == "Metal1"
    assert found[0].space == pytest.approx(0.2)
    assert found[0].run == pytest.approx(5.0)
    assert (found[0].box.left, found[0].box.bottom) == pytest.approx((0.0, 1.0))
    assert (found[0].box.right, found[0].box.top) == pytest.approx((5.0, 1.2))


def test_two_narrow_lines(tmp_path):
    assert spacing(tmp_path, pair("Metal1", 0.25, 0.2, 5.0, neighbour=0.25)) == []


def test_two_wide_lines_give_one_violation(tmp_path):
    assert len(spacing(tmp_path, pair("Metal2", 1.0, 0.2, 5.0, neighbour=1.0))) == 1


def test_short_wide_pad_on_a_narrow_line(tmp_path):
    shapes = [
        ("Metal1", (0, 0, 20, 0.2)),
        ("Metal1", (0, 0, 0.8, 0.6)),
        ("Metal1", (0, 0.8, 20, 1.0)),
    ]
    assert spacing(tmp_path, shapes) == []


def test_notch_beside_wide_arm(tmp_path):
    shapes = [
        ("Metal1", (0, 0, 10, 0.5)),
        ("Metal1", (9.8, 0, 10, 1.0)),
        ("Metal1", (0, 0.7, 10, 1.0)),
    ]
    found = spacing(tmp_path, shapes)
    assert len(found) == 1
    assert found[0].space == pytest.approx(0.2)


def test_lines_in_placed_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vref_core")
    for name, box, offset in [("wide", (0, 0, 10, 0.5), 3.0), ("narrow", (0, 0, 10, 0.2), 3.71)]:
        child = layout.create_cell(name)
        child.shapes(layout.layer(*KIT["Metal3"])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, offset))))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    layout, cell = rules.load(path)
    found = rules.wide_spacing(cell)
    assert len(found) == 1
    assert found[0].space == pytest.approx(0.21)
    assert found[0].box.bottom == pytest.approx(3.5)


# LU.b, every part of N+ outside a well within 20 um of a substrate tie

TIE = [("Activ", (-2, 0, 0, 2)), ("pSD", (-2.2, -0.2, 0.2, 2.2))]


def strip(start, end):
    return [("Activ", (start, 0.5, end, 1.5))]


def assert_far_end(found):
    """one finding, the part of a 5 to 45 um strip beyond 20 um of the tie"""
    assert len(found) == 1
    box = found[0].box
    assert box.left == pytest.approx(20.0, abs=0.002)
    assert box.right == pytest.approx(45.0)
    assert (box.bottom, box.top) == pytest.approx((0.5, 1.5))
    assert found[0].area == pytest.approx(25.0, abs=0.01)


def test_strip_with_far_end_beyond_reach(tmp_path):
    found = latchup(tmp_path, TIE + strip(5, 45))
    assert_far_end(found)


def test_strip_within_reach(tmp_path):
    assert latchup(tmp_path, TIE + strip(5, 15)) == []


@pytest.mark.parametrize("end, count", [(19.9, 0), (20.1, 1)])
def test_strip_end_at_reach(tmp_path, end, count):
    assert len(latchup(tmp_path, TIE + strip(5, end))) == count


@pytest.mark.parametrize("corner, count", [(14.0, 0), (14.5, 1)])
def test_reach_is_euclidean(tmp_path, corner, count):
    # corner offsets of 14 and 14.5 um lie 19.8 and 20.5 um from the corner of the tie
    shapes = TIE + [("Activ", (corner - 0.5, 2 + corner - 0.5, corner, 2 + corner))]
    assert len(latchup(tmp_path, shapes)) == count


def test_nplus_in_nwell_is_exempt(tmp_path):
    shapes = TIE + strip(5, 45) + [("NWell", (4, -1, 46, 3))]
    assert latchup(tmp_path, shapes) == []


def test_tie_in_nwell_does_not_count(tmp_path):
    shapes = TIE + strip(5, 10) + [("NWell", (-3, -1, 1, 3))]
    assert len(latchup(tmp_path, shapes)) == 1


def test_tie_needs_activ(tmp_path):
    shapes = [("pSD", (-2.2, -0.2, 0.2, 2.2))] + strip(5, 10)
    assert len(latchup(tmp_path, shapes)) == 1


def test_nplus_partly_in_nwell(tmp_path):
    shapes = TIE + strip(5, 45) + [("NWell", (30, -1, 46, 3))]
    found = latchup(tmp_path, shapes)
    assert len(found) == 1
    assert (found[0].box.left, found[0].box.right) == pytest.approx((20.0, 30.0), abs=0.002)


# LU.a, every part of P+ inside NWell within 20 um of a tie in the same well

WELL = [("NWell", (-3, -1, 50, 3))]
WELL_TIE = [("Activ", (-2, 0, 0, 2))]


def pplus(start, end, y=0.0):
    return [("Activ", (start, y + 0.5, end, y + 1.5)), ("pSD", (start - 0.2, y + 0.3, end + 0.2, y + 1.7))]


def test_pplus_with_far_end_beyond_reach(tmp_path):
    found = well_latchup(tmp_path, WELL + WELL_TIE + pplus(5, 45))
    assert_far_end(found)
    assert (found[0].well.left, found[0].well.right) == pytest.approx((-3.0, 50.0))


def test_pplus_within_reach(tmp_path):
    assert well_latchup(tmp_path, WELL + WELL_TIE + pplus(5, 15)) == []


@pytest.mark.parametrize("end, count", [(19.9, 0), (20.1, 1)])
def test_pplus_end_at_reach(tmp_path, end, count):
    assert len(well_latchup(tmp_path, WELL + WELL_TIE + pplus(5, end))) == count


def test_pplus_outside_nwell_is_exempt(tmp_path):
    shapes = [("NWell", (-3, -1, 1, 3))] + WELL_TIE + pplus(5, 45)
    assert well_latchup(tmp_path, shapes) == []


def test_tie_in_another_well_does_not_count(tmp_path):
    shapes = [("NWell", (-3, -1, 1, 3)), ("NWell", (4, -1, 16, 3))] + WELL_TIE + pplus(5, 15)
    found = well_latchup(tmp_path, shapes)
    assert len(found) == 1
    assert (found[0].box.left, found[0].box.right) == pytest.approx((5.0, 15.0))
    assert (found[0].well.left, found[0].well.right) == pytest.approx((4.0, 16.0))


def test_tie_needs_nplus(tmp_path):
    shapes = WELL + WELL_TIE + [("pSD", (-2.2, -0.2, 0.2, 2.2))] + pplus(5, 10)
    found = well_latchup(tmp_path, shapes)
    assert sorted(item.box.left for item in found) == pytest.approx([-2.0, 5.0])


# layouts that must not pass

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def test_clean_layout_passes(tmp_path):
    path = write(tmp_path / "clean.gds", TIE + strip(5, 15) + pair("Metal2", 0.5, 0.3, 5.0))
    result = run_script(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["LU.a: 0 violations", "LU.b: 0 violations", "wide-metal spacing: 0 violations"]


def test_violations_fail(tmp_path):
    untied = [("NWell", (4, 99, 46, 103))] + pplus(5, 45, y=100.0)
    path = write(tmp_path / "bad.gds", TIE + strip(5, 45) + pair("Metal2", 0.5, 0.2, 5.0) + untied)
    result = run_script(path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert "LU.a: 1 violation" in lines
    assert "LU.b: 1 violation" in lines
    assert "wide-metal spacing: 1 violation" in lines
    assert re.search(r"P\+ beyond 20 um .*x 5\.000 to 45\.000, y 100\.500 to 101\.500", result.stdout)
    assert re.search(r"Metal2 .*space 0\.200 um .*x 0\.000 to 5\.000, y 0\.500 to 0\.700", result.stdout)
    assert "x 20.000 to 45.000" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such layout file" in result.stderr
    assert result.stdout == ""


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result = run_script(path)
    assert result.returncode == 2
    assert "empty" in result.stderr


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03garbled" * 4)
    result = run_script(path)
    assert result.returncode == 2
    assert "cannot be read" in result.stderr


def test_wrong_top_cell_fails(tmp_path):
    path = write(tmp_path / "other.gds", TIE + strip(5, 15), top="nokit_core")
    result = run_script(path)
    assert result.returncode == 2
    assert "no cell vref_core" in result.stderr
    assert "nokit_core" in result.stderr


def test_cell_without_shapes_fails(tmp_path):
    path = write(tmp_path / "blank.gds", [], background=False)
    result = run_script(path)
    assert result.returncode == 2
    assert "holds no shapes" in result.stderr


def test_layout_without_activ_fails(tmp_path):
    path = write(tmp_path / "metal.gds", pair("Metal1", 0.5, 0.3, 5.0), background=False)
    result = run_script(path)
    assert result.returncode == 2
    assert "LU.a: not measured" in result.stdout
    assert "LU.b: not measured" in result.stdout
    assert "wide-metal spacing: 0 violations" in result.stdout
