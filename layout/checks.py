"""LU.b, wide-metal spacing and common-centroid checks of an SG13G2 layout."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# Layer names as the kit's layer properties spell them
LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd": "nSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell": "PWell.drawing",
    "pwell_block": "PWell.block",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
    "ind": "IND.drawing",
}

# IHP SG13G2 Open Source Layout Rules, section 7.2.2 Additional Rules for Substrate and NWell Ties
TIE_DISTANCE = 20.0

# Same document, sections 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25 TopMetal2:
# rule, layer, lines wider than (um), parallel run above (um), minimum space (um)
SPACING_RULES = [
    ("M1.e", "metal1", 0.3, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    SPACING_RULES += [
        (f"M{number}.e", f"metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("TM2.bR", "topmetal2", 5.0, 50.0, 5.0))

MARKERS_SHOWN = 10

# Capacitor groups of each array, by the cell that places their units, and the
# bare unit that places dummies and the ring
GROUPS = {"unit_p9": "p9", "unit_p8": "p8", "unit_p7": "p7", "unit_p6": "p6", "unit_p5": "p5",
          "unit_p4": "p4", "unit_p3": "p3", "unit_p2": "p2", "unit_p1": "p1",
          "unit_b": "B", "unit_c": "C", "unit_v1": "V1"}
BARE_UNIT = "unit"

# Centroid bound in unit pitches, in each direction, for a single unit and for a group
SINGLE_BOUND = 1.0
GROUP_BOUND = 0.5


class CheckError(Exception):
    pass


def kit_layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the layer map {path}: {error}") from error

    # Name to layer and datatype
    numbers = {}
    for properties in tree.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").split("@")[0].strip()
        layer, _, datatype = source.partition("/")
        if name and layer.isdigit() and datatype.isdigit():
            numbers.setdefault(name, (int(layer), int(datatype)))

    missing = [name for name in LAYERS.values() if name not in numbers]
    if missing:
        raise CheckError(f"the layer map {path} has no {', '.join(missing)}")
    return {key: numbers[name] for key, name in LAYERS.items()}


def read_top_cell(path, top_name):
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error

    # Top cell
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise CheckError(f"{path} has top cells {names}; name one with --top")
        cell = tops[0]

    if cell.bbox().empty():
        raise CheckError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def load_regions(layout, cell, numbers):
    regions = {}
    for key, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        regions[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if all(region.is_empty() for region in regions.values()):
        raise CheckError(f"cell {cell.name} has no shape on any layer these checks read")
    return regions


def circle(radius, points=256):
    # We take the inscribed polygon, which falls short of a 20 um radius by at most
    # 1.5 nm, so a point that close to the limit is flagged rather than passed.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                 round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def tie_distance(regions, extent, dbu):
    # Derived layers as in section 4.2 Special Layer Configuration
    chip = db.Region(extent)
    pwell = (chip - (regions["nwell"] + regions["pwell_block"])) + regions["pwell"]
    nsd = (chip - (regions["psd"] + regions["nsd_block"])) + regions["nsd"]
    n_active = regions["activ"] & nsd & pwell
    p_active = regions["activ"] & regions["psd"]

    # Substrate ties
    # We also require a contact, which the definition leaves out: an uncontacted p+
    # island ties nothing.
    ties = p_active.inside(pwell).interacting(regions["cont"])

    # N+ beyond the tie radius
    # We subtract the reach instead of selecting whole polygons, so that an N+ strip
    # only partly in reach still fails.
    reach = ties.minkowski_sum(circle(round(TIE_DISTANCE / dbu)))
    far = (n_active - reach).merged()
    summary = f"{n_active.count()} N+ areas in PWell, {ties.count()} substrate ties"
    return far, summary


def wide_spacing(metal, width, run, space, dbu, exempt=None):
    # Wide parts of the lines
    lines = metal if exempt is None else metal - exempt
    half = round(width / dbu / 2)
    wide = lines.sized(-half).sized(half)

    # Shielding stays off. The wide lines are a copy of the metal, and with shielding on
    # a line's own metal edge hides its copy, so two wide lines too close would pass; the
    # kit's DRC deck misses them that way.
    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Metrics.Euclidian, None,
        round(run / dbu) + 1, None, False)

    # Markers
    # A pair of wide lines comes back twice, so we count merged markers.
    markers = pairs.polygons(1).merged()
    return markers, f"{wide.count()} wide lines"


def location(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f})")


def report(rule, markers, meaning, summary, dbu, inset=0):
    count = markers.count()
    noun = "violation" if count == 1 else "violations"
    print(f"{rule:<7}{count:>6} {noun:<11} {meaning} ({summary})")
    for polygon in list(markers.each())[:MARKERS_SHOWN]:
        print(f"{'':>14}at {location(polygon.bbox().enlarged(-inset, -inset), dbu)}")
    return count


def unit_instances(cell):
    found = []
    for instance in cell.each_inst():
        name = instance.cell.name
        if name == BARE_UNIT or name in GROUPS:
            found.append((name, instance.dbbox().center()))
    if not any(name in GROUPS for name, _ in found):
        raise CheckError(f"cell {cell.name} places no unit of any group "
                         f"({', '.join(sorted(GROUPS))})")
    if not any(name == BARE_UNIT for name, _ in found):
        raise CheckError(f"cell {cell.name} places no {BARE_UNIT} cell, so the arrays cannot be found")
    return found


def smallest_step(values):
    steps = [b - a for a, b in zip(values, values[1:]) if b - a > 1e-3]
    if not steps:
        raise CheckError("the units stand in one line, so the pitch cannot be found")
    return min(steps)


def arrays_of(instances):
    # Pitches from the placements, arrays split where the columns break off
    xs = sorted({round(point.x, 3) for _, point in instances})
    ys = sorted({round(point.y, 3) for _, point in instances})
    pitch_x, pitch_y = smallest_step(xs), smallest_step(ys)
    edges = [xs[0]] + [b for a, b in zip(xs, xs[1:]) if b - a > 1.5 * pitch_x]
    arrays = [[] for _ in edges]
    for name, point in instances:
        index = max(number for number, edge in enumerate(edges) if round(point.x, 3) >= edge)
        arrays[index].append((name, point))
    return arrays, pitch_x, pitch_y


def centroids(cell):
    arrays, pitch_x, pitch_y = arrays_of(unit_instances(cell))
    rows = []
    for number, members in enumerate(arrays, start=1):
        # The ring makes the array's outline symmetric about its centre
        xs = [point.x for _, point in members]
        ys = [point.y for _, point in members]
        centre_x, centre_y = (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
        for cell_name, group in GROUPS.items():
            points = [point for name, point in members if name == cell_name]
            if not points:
                raise CheckError(f"array {number} has no units of group {group} ({cell_name})")
            across = (sum(point.x for point in points) / len(points) - centre_x) / pitch_x
            up = (sum(point.y for point in points) / len(points) - centre_y) / pitch_y
            bound = SINGLE_BOUND if len(points) == 1 else GROUP_BOUND
            rows.append((number, group, len(points), across, up, bound))
    return rows, (pitch_x, pitch_y, len(arrays))


def report_centroids(rows, pitch_x, pitch_y, count):
    print(f"centroids in unit pitches ({pitch_x:g} um across, {pitch_y:g} um up) "
          f"from the centre of each of {count} arrays")
    misses = 0
    for number, group, units, across, up, bound in rows:
        # A hair of tolerance, so that a group exactly on its bound passes
        off = max(abs(across), abs(up)) > bound + 1e-6
        misses += off
        # Adding zero turns a rounded -0.00 into +0.00
        across, up = round(across, 2) + 0.0, round(up, 2) + 0.0
        print(f"  array {number} {group:<3}{units:>5} unit{'' if units == 1 else 's'}  "
              f"across {across:+6.2f}  up {up:+6.2f}  bound {bound:.1f}  {'OFF' if off else 'ok'}")
    noun = "violation" if misses == 1 else "violations"
    print(f"{'CC':<7}{misses:>6} {noun:<11} group centroid past its bound "
          f"({len(rows)} groups in {count} arrays)")
    return misses


def run_checks(layout, cell, regions):
    dbu = layout.dbu
    counts = {}

    margin = round(1 / dbu)
    far, summary = tie_distance(regions, cell.bbox().enlarged(margin, margin), dbu)
    meaning = f"N+Activ in PWell over {TIE_DISTANCE:g} um from a substrate tie"
    counts["LU.b"] = report("LU.b", far, meaning, summary, dbu)

    # Wide-line spacing
    for rule, key, width, run, space in SPACING_RULES:
        # Wide TopMetal2 lines inside IND regions are exempt (note 1 of section 5.25)
        exempt = regions["ind"] if key == "topmetal2" else None
        markers, summary = wide_spacing(regions[key], width, run, space, dbu, exempt)
        name = LAYERS[key].split(".")[0]
        meaning = (f"{name} space under {space:g} um beside lines wider than {width:g} um, "
                   f"run over {run:g} um")
        counts[rule] = report(rule, markers, meaning, summary, dbu, inset=1)

    return {rule: count for rule, count in counts.items() if count}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="cell to check; the only top cell if omitted")
    parser.add_argument("--centroid", action="store_true",
                        help="also check that every capacitor group is centred on its array")
    parser.add_argument("--layer-map", type=Path,
                        help="KLayout layer properties; the kit's sg13g2.lyp if omitted")
    args = parser.parse_args()

    try:
        numbers = read_layer_map(args.layer_map or kit_layer_properties())
        layout, cell = read_top_cell(args.gds, args.top)
        regions = load_regions(layout, cell, numbers)
        # groups read first, so that a drawing without them prints no rule at all
        groups = centroids(cell) if args.centroid else None
        print(f"layout checks of {cell.name} in {args.gds}")
        failed = run_checks(layout, cell, regions)
        rules = 1 + len(SPACING_RULES)
        if groups:
            rules += 1
            rows, (pitch_x, pitch_y, count) = groups
            misses = report_centroids(rows, pitch_x, pitch_y, count)
            if misses:
                failed["CC"] = misses
    except CheckError as error:
        print(f"layout checks not run: {error}", file=sys.stderr)
        print("verdict: ERROR, checks not run")
        return 2

    if failed:
        listed = ", ".join(f"{rule} {count}" for rule, count in failed.items())
        print(f"verdict: FAIL, {sum(failed.values())} violations ({listed})")
        return 1
    print(f"verdict: PASS, {rules} rules, no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
