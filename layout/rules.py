#!/usr/bin/env python3
"""LU.b and wide-metal spacing measured on the flattened top cell of a GDS."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# layers from the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0

# rule, layer, line wider than, parallel run over, space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.{letter}", f"Metal{n}", width, run, space)
      for n in range(2, 6)
      for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# disk polygons for the tie dilation
COARSE_SIDES = 64
FINE_SIDES = 1024


class SetupError(Exception):
    pass


@dataclass
class LatchupResult:
    n_plus_count: int
    tie_count: int
    worst_um: float
    worst_at: tuple | None
    violations: list = field(default_factory=list)


@dataclass
class SpacingResult:
    rule: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    has_wide: bool
    worst_um: float | None = None
    worst_at: tuple | None = None
    violations: list = field(default_factory=list)

    @property
    def margin_um(self):
        return None if self.worst_um is None else self.worst_um - self.space_um


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"no GDS at {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SetupError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise SetupError(f"{path} has no cell {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise SetupError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise SetupError(f"{path} has several top cells ({names}), pick one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def cross(origin, a, b):
    return (a[0] - origin[0]) * (b[1] - origin[1]) - (a[1] - origin[1]) * (b[0] - origin[0])


def convex_hull(points):
    points = sorted(set(points))
    if len(points) < 3:
        return points
    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and cross(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and cross(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return lower[:-1] + upper[:-1]


def disk(radius, sides):
    # Rounding to the grid can dent a fine polygon, and the sum below needs it convex.
    return convex_hull([(round(radius * math.cos(2 * math.pi * k / sides)),
                         round(radius * math.sin(2 * math.pi * k / sides)))
                        for k in range(sides)])


def from_bottom(points):
    start = min(range(len(points)), key=lambda i: (points[i][1], points[i][0]))
    return points[start:] + points[:start]


def convex_sum(first, second):
    first, second = from_bottom(first), from_bottom(second)
    result = []
    i = j = 0
    while i < len(first) or j < len(second):
        a, b = first[i % len(first)], second[j % len(second)]
        result.append((a[0] + b[0], a[1] + b[1]))
        a_next, b_next = first[(i + 1) % len(first)], second[(j + 1) % len(second)]
        turn = ((a_next[0] - a[0]) * (b_next[1] - b[1])
                - (a_next[1] - a[1]) * (b_next[0] - b[0]))
        if j >= len(second) or (i < len(first) and turn > 0):
            i += 1
        elif i >= len(first) or turn < 0:
            j += 1
        else:
            i += 1
            j += 1
    return db.Polygon([db.Point(x, y) for x, y in result])


def convex_pieces(ties):
    pieces = []
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            pieces.append(convex_hull([(point.x, point.y) for point in piece.each_point()]))
    return pieces


def dilate(pieces, radius, sides):
    # Each convex piece is summed with the disk by hand, because Region.minkowski_sum is
    # about ten times slower on the same input.
    shape = disk(radius, sides) if radius > 0 else [(0, 0)]
    if len(shape) < 3:
        return db.Region([db.Polygon([db.Point(x, y) for x, y in piece]) for piece in pieces])
    return db.Region([convex_sum(piece, shape) for piece in pieces]).merged()


def uncovered(n_plus, pieces, radius, sides):
    return n_plus - dilate(pieces, radius, sides)


def smallest_covering(n_plus, pieces, low, high, sides):
    def covered(radius):
        return uncovered(n_plus, pieces, radius, sides).is_empty()

    # widen the bracket until low leaves some N+ bare and high covers it all
    while not covered(high):
        low, high = high, 2 * high
    while low > 0 and covered(low):
        low, high = low // 2, low

    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def upper_bound(area, ties):
    box = area.bbox()
    centre = box.center()
    anchor = min((point for polygon in ties.each() for point in polygon.each_point_hull()),
                 key=centre.distance)
    corners = (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom))
    return math.ceil(max(anchor.distance(corner) for corner in corners))


def um_box(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def area_worst(area, ties, limit):
    # Only ties within the area's own upper bound can be nearest to any of its points, so
    # each N+ area is searched against a window of ties to keep the sums small.
    local = db.Region(area)
    high = upper_bound(area, ties)
    near = convex_pieces(ties & db.Region(area.bbox().enlarged(high, high)))

    # coarse disk brackets the worst, fine disk settles it
    coarse = smallest_covering(local, near, 0, high, COARSE_SIDES)
    low = max(0, math.floor((coarse - 1) * math.cos(math.pi / COARSE_SIDES)) - 1)
    worst = smallest_covering(local, near, low, coarse, FINE_SIDES)

    remains = uncovered(local, near, worst - 1, FINE_SIDES)
    worst_at = min((polygon.bbox().center() for polygon in remains.each()),
                   key=lambda point: (point.x, point.y), default=area.bbox().center())

    outside = []
    if worst > limit:
        near = convex_pieces(ties & db.Region(area.bbox().enlarged(limit, limit)))
        outside = [polygon.bbox() for polygon in uncovered(local, near, limit, FINE_SIDES).each()]
    return worst, worst_at, outside


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)

    # N+ and tie areas as the kit deck derives them
    digisub_gap = digisub - digisub.sized(-1)
    not_pwell = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK) + digisub_gap
    n_plus = ((activ - (psd + region(layout, cell, NSD_BLOCK))) - not_pwell).merged()
    ties = ((activ & psd) - not_pwell).merged()
    if n_plus.is_empty():
        raise SetupError("no N+ area outside NWell, so LU.b has nothing to measure")

    # Every point of an N+ area must lie within reach of a tie. The kit deck only asks that
    # each area touch the sized ties, which passes a long area with one near end.
    areas = sorted(n_plus.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if ties.is_empty():
        violations = [(math.inf, um_box(area.bbox(), dbu)) for area in areas]
        return LatchupResult(len(areas), 0, math.inf, None, violations)

    limit = round(LU_B_UM / dbu)
    worst, worst_at, violations = -1, None, []
    for area in areas:
        area_distance, at, outside = area_worst(area, ties, limit)
        if area_distance > worst:
            worst, worst_at = area_distance, (at.x * dbu, at.y * dbu)
        violations += [(area_distance * dbu, um_box(box, dbu)) for box in outside]
    return LatchupResult(len(areas), ties.count(), worst * dbu, worst_at, sorted(violations))


def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def check_spacing(layout, cell, rule, layer, width, run, space):
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])
    result = SpacingResult(rule, layer, width, run, space, has_wide=False)

    # wide parts by opening, IND excluded on TopMetal2 as in the kit deck
    source = metal - region(layout, cell, IND) if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return result
    result.has_wide = True

    # Shielding is off because each wide part shares its edges with its own line, and those
    # coincident edges would shield every pair. The kit deck keeps shielding on and so
    # reports nothing here.
    limit = round(space / dbu)
    pairs = metal.separation_check(wide, 2 * limit, False, db.Region.Projection, None,
                                   round(run / dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        key = tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
        found[key] = (pair.distance(), pair.bbox())
    if not found:
        return result

    ordered = sorted(found.values(), key=lambda item: (item[0], item[1].left, item[1].bottom))
    distance, box = ordered[0]
    result.worst_um = distance * dbu
    result.worst_at = (box.center().x * dbu, box.center().y * dbu)
    result.violations = [(distance * dbu, um_box(box, dbu))
                         for distance, box in ordered if distance < limit]
    return result


def fmt_box(box):
    return "({:.3f}, {:.3f}; {:.3f}, {:.3f})".format(*box)


def report(latchup, spacing):
    lines = [f"LU.b: {latchup.n_plus_count} N+ area(s), {latchup.tie_count} substrate tie(s), "
             f"rule {LU_B_UM:g} um",
             f"lu_b_worst_um = {latchup.worst_um:.3f}"]
    if latchup.tie_count == 0:
        lines.append("LU.b: no substrate tie outside NWell")
    elif latchup.worst_at:
        lines.append("LU.b worst at ({:.3f}, {:.3f})".format(*latchup.worst_at))
    for distance, box in latchup.violations:
        lines.append(f"LU.b violation: N+ part {fmt_box(box)} lies over {LU_B_UM:g} um "
                     f"from every substrate tie (its area's worst {distance:.3f} um)")

    for result in spacing:
        head = (f"{result.rule} on {result.layer} (line over {result.width_um:g} um, "
                f"run over {result.run_um:g} um, rule {result.space_um:g} um):")
        if not result.has_wide:
            lines.append(f"{head} no wide line")
        elif result.worst_um is None:
            lines.append(f"{head} no neighbour within {2 * result.space_um:g} um")
        else:
            lines.append(f"{head} worst {result.worst_um:.3f} um at "
                         "({:.3f}, {:.3f})".format(*result.worst_at))
        for distance, box in result.violations:
            lines.append(f"{result.rule} violation: space {distance:.3f} um at {fmt_box(box)}")

    measured = [result for result in spacing if result.worst_um is not None]
    if measured:
        worst = min(measured, key=lambda result: (result.margin_um, result.worst_um))
        lines.append(f"wide_space_worst_um = {worst.worst_um:.3f}")
        lines.append(f"wide space worst against {worst.rule}, rule {worst.space_um:g} um")
    elif any(result.has_wide for result in spacing):
        lines.append("wide_space_worst_um = none, no neighbour near any wide line")
    else:
        lines.append("wide_space_worst_um = none, no wide line on any metal")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        latchup = check_latchup(layout, cell)
    except SetupError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    spacing = [check_spacing(layout, cell, *rule) for rule in WIDE_RULES]

    print(f"cell {cell.name} in {args.gds}")
    print("\n".join(report(latchup, spacing)))

    broken = bool(latchup.violations) or any(result.violations for result in spacing)
    print("rules: FAIL" if broken else "rules: pass")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
