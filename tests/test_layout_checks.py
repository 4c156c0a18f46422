import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "checks.py"

# GDS numbers from the layer table of the layout rules, not from the kit's map the script reads
GDS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
         "M5.e", "M5.f", "TM2.bR"]


def write_layout(path, shapes, top="cdac"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for key, left, bottom, right, upper in shapes:
        layer = layout.layer(*GDS[key])
        cell.shapes(layer).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def run_checks(path, *options, top="cdac"):
    # The kit's Python when set, else the one running the tests, which has klayout
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(SCRIPT), str(path)]
    if top:
        command += ["--top", top]
    return subprocess.run(command + list(options), capture_output=True, text=True, timeout=120)


def counts(result):
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(\S+)\s+(\d+) violations? ", line)
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


def assert_fails_only(result, rule):
    assert result.returncode == 1, result.stdout + result.stderr
    expected = {name: 0 for name in RULES}
    expected[rule] = 1
    assert counts(result) == expected
    assert result.stdout.splitlines()[-1].startswith("verdict: FAIL")


def assert_passes(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts(result) == {name: 0 for name in RULES}
    assert result.stdout.splitlines()[-1].startswith("verdict: PASS")


def assert_not_run(result, reason):
    assert result.returncode == 2
    assert reason in result.stderr
    assert counts(result) == {}
    assert "PASS" not in result.stdout
    assert result.stdout.splitlines()[-1].startswith("verdict: ERROR")


# Substrate tie
# A contacted p+ island whose right edge is at x = 1 and which spans y = 0 to 4
def tie(x=0.0, y=0.0):
    return [("activ", x, y, x + 1, y + 4), ("psd", x - 0.2, y - 0.2, x + 1.2, y + 4.2),
            ("cont", x + 0.42, y + 1.92, x + 0.58, y + 2.08)]


@pytest.mark.parametrize("far_edge, failing", [(21.005, True), (21.0, False)])
def test_tie_distance_straight(tmp_path, far_edge, failing):
    path = write_layout(tmp_path / "lu.gds", tie() + [("activ", 10, 1, far_edge, 3)])
    result = run_checks(path)
    if failing:
        assert_fails_only(result, "LU.b")
    else:
        assert_passes(result)


# The far corner sits diagonally off the tie's corner, so a square reach would pass it
@pytest.mark.parametrize("offset, failing", [(14.15, True), (14.135, False)])
def test_tie_distance_diagonal(tmp_path, offset, failing):
    active = ("activ", 1 + offset - 2, 4 + offset - 2, 1 + offset, 4 + offset)
    result = run_checks(write_layout(tmp_path / "lu.gds", tie() + [active]))
    if failing:
        assert_fails_only(result, "LU.b")
    else:
        assert_passes(result)


def test_tie_nearby_clears_far_active(tmp_path):
    shapes = tie() + [("activ", 10, 1, 21.005, 3)] + tie(x=25)
    assert_passes(run_checks(write_layout(tmp_path / "lu.gds", shapes)))


def test_tie_needs_contact(tmp_path):
    shapes = [shape for shape in tie() if shape[0] != "cont"] + [("activ", 3, 1, 5, 3)]
    assert_fails_only(run_checks(write_layout(tmp_path / "lu.gds", shapes)), "LU.b")


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie() + [("nwell", -1, -1, 2, 5), ("activ", 4, 1, 6, 3)]
    assert_fails_only(run_checks(write_layout(tmp_path / "lu.gds", shapes)), "LU.b")


def test_nwell_tie_needs_no_substrate_tie(tmp_path):
    shapes = [("nwell", 0, 0, 40, 40), ("activ", 5, 5, 35, 35)]
    assert_passes(run_checks(write_layout(tmp_path / "lu.gds", shapes)))


# Wide line
# The wide line runs from x = 0, the neighbour from x = 1 over the run, above the wide line
def pair(layer, width, space, run, neighbour=0.2):
    return [(layer, 0, 0, run + 2, width),
            (layer, 1, width + space, 1 + run, width + space + neighbour)]


@pytest.mark.parametrize("width, space, run, rule", [
    (0.305, 0.215, 1.005, "M1.e"),
    (0.305, 0.22, 1.005, None),
    (0.3, 0.215, 1.005, None),
    (0.305, 0.215, 1.0, None),
])
def test_metal1_wide_spacing(tmp_path, width, space, run, rule):
    result = run_checks(write_layout(tmp_path / "m1.gds", pair("metal1", width, space, run)))
    if rule:
        assert_fails_only(result, rule)
    else:
        assert_passes(result)


def test_metal1_two_wide_lines(tmp_path):
    shapes = pair("metal1", 0.5, 0.215, 3, neighbour=0.5)
    assert_fails_only(run_checks(write_layout(tmp_path / "m1.gds", shapes)), "M1.e")


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metal_wide_spacing(tmp_path, number):
    shapes = pair(f"metal{number}", 0.395, 0.235, 1.005)
    assert_fails_only(run_checks(write_layout(tmp_path / "mn.gds", shapes)), f"M{number}.e")


@pytest.mark.parametrize("width, space, run", [
    (0.395, 0.24, 1.005),
    (0.39, 0.235, 1.005),
    (0.395, 0.235, 1.0),
    (0.35, 0.215, 5),
])
def test_upper_metal_legal_spacing(tmp_path, width, space, run):
    assert_passes(run_checks(write_layout(tmp_path / "mn.gds", pair("metal2", width, space, run))))


@pytest.mark.parametrize("layer, width, space, run, rule", [
    ("metal1", 10.005, 0.595, 10.005, "M1.f"),
    ("metal1", 10.005, 0.6, 10.005, None),
    ("metal1", 10.0, 0.595, 20, None),
    ("metal1", 10.005, 0.595, 10.0, None),
    ("metal4", 10.005, 0.595, 10.005, "M4.f"),
    ("metal4", 10.005, 0.6, 10.005, None),
    ("metal4", 10.0, 0.595, 20, None),
    ("metal4", 10.005, 0.595, 10.0, None),
])
def test_ten_micron_spacing(tmp_path, layer, width, space, run, rule):
    result = run_checks(write_layout(tmp_path / "wide.gds", pair(layer, width, space, run)))
    if rule:
        assert_fails_only(result, rule)
    else:
        assert_passes(result)


@pytest.mark.parametrize("width, space, run, rule", [
    (5.005, 4.995, 50.005, "TM2.bR"),
    (5.005, 5.0, 50.005, None),
    (5.0, 4.995, 60, None),
    (5.005, 4.995, 50.0, None),
])
def test_topmetal2_wide_spacing(tmp_path, width, space, run, rule):
    shapes = pair("topmetal2", width, space, run, neighbour=2)
    result = run_checks(write_layout(tmp_path / "tm2.gds", shapes))
    if rule:
        assert_fails_only(result, rule)
    else:
        assert_passes(result)


def test_topmetal2_inside_inductor_is_exempt(tmp_path):
    shapes = pair("topmetal2", 5.005, 4.995, 50.005, neighbour=2) + [("ind", -1, -1, 53, 7)]
    assert_passes(run_checks(write_layout(tmp_path / "tm2.gds", shapes)))


def test_clean_layout_passes(tmp_path):
    shapes = tie() + [("activ", 3, 1, 20, 3), ("nwell", 30, 0, 40, 10), ("activ", 32, 2, 38, 8)]
    shapes += [(layer, x, y + 20, x2, y2 + 20) for layer, x, y, x2, y2 in pair("metal1", 12, 0.6, 12)]
    for number in range(2, 6):
        shapes += pair(f"metal{number}", 0.5, 0.24, 4)
    shapes += [(layer, x, y + 40, x2, y2 + 40)
               for layer, x, y, x2, y2 in pair("topmetal2", 8, 5, 60, neighbour=2)]
    result = run_checks(write_layout(tmp_path / "clean.gds", shapes))
    assert_passes(result)
    assert "no violation" in result.stdout


def test_missing_file_fails(tmp_path):
    assert_not_run(run_checks(tmp_path / "absent.gds"), "no such file")


def test_garbage_file_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"this is no stream file\n" * 40)
    assert_not_run(run_checks(path), "cannot read")


def test_missing_top_cell_fails(tmp_path):
    path = write_layout(tmp_path / "other.gds", tie(), top="comparator")
    assert_not_run(run_checks(path), "no cell cdac")


def test_empty_layout_fails(tmp_path):
    assert_not_run(run_checks(write_layout(tmp_path / "empty.gds", [])), "is empty")


def test_layout_without_checked_layers_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("cdac")
    cell.shapes(layout.layer(36, 0)).insert(db.DBox(0, 0, 10, 10))
    path = tmp_path / "mim.gds"
    layout.write(str(path))
    assert_not_run(run_checks(path), "no shape on any layer")


def test_layer_absent_from_map_fails(tmp_path):
    layer_map = tmp_path / "partial.lyp"
    layer_map.write_text("<layer-properties>\n <properties>\n  <name>Activ.drawing</name>\n"
                         "  <source>1/0</source>\n </properties>\n</layer-properties>\n")
    path = write_layout(tmp_path / "lu.gds", tie())
    assert_not_run(run_checks(path, "--layer-map", str(layer_map)), "TopMetal2.drawing")
