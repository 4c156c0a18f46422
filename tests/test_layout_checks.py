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


# Common centroid
# Arrays of bare units with group units at chosen slots, 4.0 um across and 4.4 um up,
# so that a pitch taken the wrong way round shows as a factor of 1.1
PITCH = (4.0, 4.4)
GROUP_CELLS = {"p9": "unit_p9", "p8": "unit_p8", "p7": "unit_p7", "p6": "unit_p6",
               "p5": "unit_p5", "p4": "unit_p4", "p3": "unit_p3", "p2": "unit_p2",
               "p1": "unit_p1", "B": "unit_b", "C": "unit_c", "V1": "unit_v1"}

# Every group centred on slot (5, 4) of an 11 x 9 array, the single units and V1 round it
CENTRED = {"p1": [(5, 4)], "B": [(4, 4)], "C": [(6, 4)], "V1": [(5, 3), (5, 5)],
           "p9": [(3, 4), (7, 4)], "p8": [(5, 2), (5, 6)], "p7": [(3, 3), (7, 5)],
           "p6": [(3, 5), (7, 3)], "p5": [(2, 4), (8, 4)], "p4": [(4, 2), (6, 6)],
           "p3": [(6, 2), (4, 6)], "p2": [(2, 3), (8, 5)]}


def write_arrays(path, arrays, columns=11, rows=9, unit="unit", top="cdac"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    bare = layout.create_cell(unit)
    bare.shapes(layout.layer(*GDS["metal5"])).insert(db.DBox(0, 0, 3.2, 3.2))
    wrappers = {}
    for group, name in GROUP_CELLS.items():
        wrappers[group] = layout.create_cell(name)
        wrappers[group].insert(db.DCellInstArray(bare.cell_index(), db.DTrans(0, 0)))
    x0 = 0.0
    for placements in arrays:
        taken = {slot: group for group, slots in placements.items() for slot in slots}
        # ring included
        for column in range(-1, columns + 1):
            for row in range(-1, rows + 1):
                group = taken.get((column, row))
                index = wrappers[group].cell_index() if group else bare.cell_index()
                where = db.DTrans(x0 + column * PITCH[0], row * PITCH[1])
                cell.insert(db.DCellInstArray(index, where))
        x0 += (columns + 5) * PITCH[0]
    layout.write(str(path))
    return path


def centroid_rows(result):
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s+array (\d+) (\S+)\s+(\d+) units?\s+across\s+(\S+)\s+up\s+(\S+)\s+"
                         r"bound (\S+)\s+(ok|OFF)$", line)
        if match:
            number, group, units, across, up, bound, verdict = match.groups()
            found[(int(number), group)] = (int(units), float(across), float(up), float(bound), verdict)
    return found


def moved(group, slots):
    placements = dict(CENTRED)
    placements[group] = slots
    return placements


def test_centred_groups_pass(tmp_path):
    path = write_arrays(tmp_path / "cc.gds", [CENTRED, CENTRED])
    result = run_checks(path, "--centroid")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = centroid_rows(result)
    assert len(rows) == 24
    expected = {"B": (-1.0, 0.0), "C": (1.0, 0.0)}
    for (number, group), row in rows.items():
        assert row[1:3] == expected.get(group, (0.0, 0.0)) and row[4] == "ok"
    assert rows[(1, "p1")][0] == 1 and rows[(1, "p1")][3] == 1.0
    assert rows[(2, "p9")][0] == 2 and rows[(2, "p9")][3] == 0.5
    assert "CC          0 violations" in result.stdout


# p5 1.5 pitches across and 0.5 up, and the mirror image
@pytest.mark.parametrize("slots, across, up", [
    ([(6, 1), (7, 8)], 1.5, 0.5),
    ([(4, 7), (3, 0)], -1.5, -0.5),
])
def test_group_off_across(tmp_path, slots, across, up):
    path = write_arrays(tmp_path / "cc.gds", [CENTRED, moved("p5", slots)])
    result = run_checks(path, "--centroid")
    assert result.returncode == 1
    assert centroid_rows(result)[(2, "p5")] == (2, across, up, 0.5, "OFF")
    assert centroid_rows(result)[(1, "p5")][4] == "ok"
    assert "CC          1 violation " in result.stdout
    assert result.stdout.splitlines()[-1] == "verdict: FAIL, 1 violations (CC 1)"


# V1 one pitch up, 4.4 um, and one pitch down
@pytest.mark.parametrize("slots, up", [([(0, 5), (10, 5)], 1.0), ([(0, 3), (10, 3)], -1.0)])
def test_group_off_up(tmp_path, slots, up):
    result = run_checks(write_arrays(tmp_path / "cc.gds", [moved("V1", slots)]), "--centroid")
    assert result.returncode == 1
    assert centroid_rows(result)[(1, "V1")] == (2, 0.0, up, 0.5, "OFF")


# A group on its bound passes and one past it fails
@pytest.mark.parametrize("group, slots, verdict", [
    ("p2", [(0, 4), (10, 5)], "ok"),
    ("p2", [(0, 4), (10, 6)], "OFF"),
    ("p1", [(4, 3)], "ok"),
    ("p1", [(7, 6)], "OFF"),
    ("B", [(6, 5)], "ok"),
    ("B", [(3, 2)], "OFF"),
])
def test_bounds(tmp_path, group, slots, verdict):
    result = run_checks(write_arrays(tmp_path / "cc.gds", [moved(group, slots)]), "--centroid")
    assert centroid_rows(result)[(1, group)][4] == verdict
    assert result.returncode == (0 if verdict == "ok" else 1), result.stdout


def test_missing_group_fails(tmp_path):
    placements = {group: slots for group, slots in CENTRED.items() if group != "p3"}
    result = run_checks(write_arrays(tmp_path / "cc.gds", [CENTRED, placements]), "--centroid")
    assert_not_run(result, "array 2 has no units of group p3")


def test_layout_without_group_cells_fails(tmp_path):
    result = run_checks(write_layout(tmp_path / "lu.gds", tie()), "--centroid")
    assert_not_run(result, "places no unit of any group")


def test_layout_without_bare_units_fails(tmp_path):
    result = run_checks(write_arrays(tmp_path / "cc.gds", [CENTRED], unit="capacitor"), "--centroid")
    assert_not_run(result, "places no unit cell")


# The drawing itself, built from the script, and from a copy with one p2 unit two rows up
ROOT = SCRIPT.parents[1]


def build_cdac(tmp_path, patch=None):
    work = tmp_path / "work"
    (work / "layout").mkdir(parents=True)
    for name in ("cdac.tcl", "row_cells.tcl"):
        (work / "layout" / name).write_text((ROOT / "layout" / name).read_text())
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=work, check=True,
                       capture_output=True, timeout=60)
    rc = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/cdac.tcl", "cdac.gds"],
                   cwd=work, stdin=subprocess.DEVNULL, capture_output=True, timeout=300)
    gds = work / "cdac.gds"
    assert gds.is_file() and gds.stat().st_size > 0, "magic wrote no GDS"
    return gds


def test_drawn_cdac_is_centred(tmp_path):
    result = run_checks(build_cdac(tmp_path), "--centroid")
    rows = centroid_rows(result)
    assert len(rows) == 24
    assert all(row[4] == "ok" for row in rows.values()), result.stdout
    assert rows[(1, "p9")][0] == 256 and rows[(2, "C")][0] == 1


def test_drawn_cdac_with_a_moved_unit_fails(tmp_path):
    gds = build_cdac(tmp_path, "tests/cases/cdac_p2_unit_moved.patch")
    result = run_checks(gds, "--centroid")
    assert result.returncode == 1
    rows = centroid_rows(result)
    assert rows[(1, "p2")] == (2, 0.0, 1.0, 0.5, "OFF")
    assert [key for key, row in rows.items() if row[4] == "OFF"] == [(1, "p2"), (2, "p2")]
