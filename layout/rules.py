#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of SG13G2, measured on a built GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layer and datatype, as in the kit's KLayout deck
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# Rule name, line wider than, parallel run above, minimum space (um).
# TopMetal1 has no wide-line rule in the kit, so it is not listed.
WIDE_RULES = {
    "metal1": [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)],
    "metal2": [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6)],
    "metal3": [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6)],
    "metal4": [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6)],
    "metal5": [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6)],
    "topmetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}

# The disk is an inscribed polygon, so it covers slightly less than the true
# circle and the measured distance errs high, by at most 2 nm at 20 um.
DISK_SIDES = 256

DEFAULT_GDS = "build/layout/integrator.gds"


class RuleError(Exception):
    pass


def read_layout(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({str(error).strip()})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(top.name for top in tops)
        raise RuleError(f"{path}: several top cells ({names}), pick one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def convex_hull(points):
    points = sorted(set(points))
    if len(points) < 3:
        return points

    def half(sequence):
        chain = []
        for point in sequence:
            while len(chain) >= 2 and cross(chain[-2], chain[-1], point) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]

    return half(points) + half(reversed(points))


def cross(origin, first, second):
    return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])


def disk(radius):
    """Inscribed polygon of a circle, counter-clockwise, on whole database units."""
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append((round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return convex_hull(points)


def lowest_first(points):
    start = min(range(len(points)), key=lambda index: (points[index][1], points[index][0]))
    return points[start:] + points[:start]


def convex_sum(first, second):
    """Minkowski sum of two convex counter-clockwise polygons, by merging their edges by angle."""
    first = lowest_first(first)
    second = lowest_first(second)
    first_count, second_count = len(first), len(second)
    first = first + first[:2]
    second = second + second[:2]

    result = []
    i = j = 0
    while i < first_count or j < second_count:
        result.append((first[i][0] + second[j][0], first[i][1] + second[j][1]))
        turn = (first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1]) - (
            first[i + 1][1] - first[i][1]
        ) * (second[j + 1][0] - second[j][0])
        if turn >= 0 and i < first_count:
            i += 1
        if turn <= 0 and j < second_count:
            j += 1
    return db.Polygon([db.Point(x, y) for x, y in result])


def convex_pieces(region):
    pieces = []
    for polygon in region.decompose_convex_to_region().each():
        pieces.append(convex_hull([(point.x, point.y) for point in polygon.each_point_hull()]))
    return pieces


def beyond(nplus, tie_pieces, distance):
    """Parts of nplus farther than distance (dbu) from every tie."""
    circle = disk(distance)
    grown = db.Region()
    for piece in tie_pieces:
        grown.insert(convex_sum(piece, circle) if distance else db.Polygon([db.Point(x, y) for x, y in piece]))
    return nplus - grown


def measure_lu_b(layout, cell):
    """Worst distance (um) from any point of N+ active in the p-well to a substrate tie, and where."""
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - flat_region(layout, cell, NWELL) - flat_region(layout, cell, PWELL_BLOCK)

    nplus = (activ - psd - flat_region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd & pwell).interacting(flat_region(layout, cell, CONT))

    # A zero here would read as a pass, so an empty side is an error instead
    if nplus.is_empty():
        raise RuleError("no N+ active outside an n-well, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError("N+ active outside an n-well but no contacted substrate tie (P+ active)")

    # Bisection on whole database units. Every point of N+ counts, where the
    # kit's deck only flags an N+ area that lies wholly beyond the limit.
    # Growing convex pieces of the ties is much faster than klayout's own
    # Minkowski sum of rings.
    box = (nplus + ties).bbox()
    pieces = convex_pieces(ties)
    near = 0
    far = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES)) + 2
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(nplus, pieces, middle).is_empty():
            far = middle
        else:
            near = middle

    # Two far spots can lie apart, so the report names the first one alone
    spot = next(beyond(nplus, pieces, near).each()).bbox().center()
    return far * layout.dbu, (spot.x * layout.dbu, spot.y * layout.dbu)


def find_wide_shortfalls(layout, cell):
    """Count of shortfall places on each metal layer, with (rule, box in um) markers."""
    found = {}
    for name, layer_rules in WIDE_RULES.items():
        metal = flat_region(layout, cell, METALS[name])
        places = db.Region()
        markers = []
        for rule, width, run, space in layer_rules if not metal.is_empty() else []:
            half = round(width / 2 / layout.dbu)
            wide = metal.sized(-half).sized(half)
            # Shielding is off because the wide part lies on its own line's edges
            # and, with shielding on, hides every space between two wide lines.
            # The kit's deck keeps shielding on, so it misses those spaces.
            pairs = metal.separation_check(
                wide,
                round(space / layout.dbu),
                False,
                db.Metrics.Euclidian,
                None,
                round(run / layout.dbu) + 1,
                None,
                False,
            )
            hits = pairs.polygons(1).merged()
            places += hits
            markers += [(rule, hit.bbox().to_dtype(layout.dbu)) for hit in hits.each()]

        # A place counts once, even when both lines are wide or two rules hit it
        found[name] = (places.merged().count(), markers)
    return found


def measure(path, cell_name=None):
    layout, cell = read_layout(path, cell_name)
    for layer in (ACTIV, METALS["metal1"]):
        if flat_region(layout, cell, layer).is_empty():
            raise RuleError(f"{path}: no shapes on layer {layer[0]}/{layer[1]} in {cell.name}")

    worst, spot = measure_lu_b(layout, cell)
    shortfalls = find_wide_shortfalls(layout, cell)
    return {
        "cell": cell.name,
        "lu_b_worst_um": worst,
        "lu_b_worst_at": spot,
        "shortfalls": shortfalls,
        "wide_spacing_shortfalls": sum(count for count, _ in shortfalls.values()),
    }


def check_netlist(netlist, cell_name):
    """The measured cell must be a subcircuit of the netlist that signoff gives the bench."""
    try:
        with open(netlist) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise RuleError(f"{netlist}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            return
    raise RuleError(f"cell {cell_name} of the GDS is not a subcircuit of {netlist}")


def write_report(folder, path, figures):
    lines = [f"{path}, cell {figures['cell']}", ""]
    x, y = figures["lu_b_worst_at"]
    lines.append(f"LU.b worst {figures['lu_b_worst_um']:.3f} um, near ({x:.3f}, {y:.3f})")
    lines.append(f"wide-line spacing shortfalls {figures['wide_spacing_shortfalls']}")
    for name, (count, markers) in figures["shortfalls"].items():
        for rule, box in markers:
            lines.append(f"  {name} {rule} at {box}")
    with open(os.path.join(folder, "rules.txt"), "w") as report:
        report.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--cell", help="cell to measure, if the file has several top cells")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.gds, arguments.cell)
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(os.environ["SIGNOFF_NETLIST"], figures["cell"])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_worst_um = {figures['lu_b_worst_um']:.3f}")
    for name, (count, _) in figures["shortfalls"].items():
        print(f"{name}_wide_shortfalls = {count}")
    print(f"wide_spacing_shortfalls = {figures['wide_spacing_shortfalls']}")

    if os.environ.get("SIGNOFF_DIR"):
        write_report(os.environ["SIGNOFF_DIR"], arguments.gds, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
