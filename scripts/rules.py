#!/usr/bin/env python3
"""LU.b and wide-metal spacing of IHP SG13G2, measured on the flattened top cell of a GDS.

What it measures:
- LU.b: every point of N+ active outside NWell lies within 20 um of a substrate tie.
  N+ active is Activ not under pSD and not under nSD block, and outside NWell and PWell
  block (the kit's deck: nactiv and nact_fet, with pwell = the chip less NWell and PWell
  block). A substrate tie is one Activ polygon under pSD outside NWell and PWell block (the
  kit's ptap) that holds the centre of a Cont; the kit's deck asks no contact. Distance is
  Euclidean, from any point of the N+ area to the nearest point of a tie: the N+ area less
  the ties grown by 20 um (round corners) must be empty. Each piece left over is a violation;
  its distance is the largest, found by growing the ties in halving steps to 1 nm.
- Wide-metal spacing: Metal1 M1.e (a line wider than 0.3 um: 0.22 um), Metal2..Metal5 Mn.e
  (wider than 0.39 um: 0.24 um), each over a parallel run above 1 um; M1.f and Mn.f (wider
  than 10 um, run above 10 um: 0.6 um); TopMetal2 TM2.bR (wider than 5 um outside IND, run
  above 50 um: 5 um; a recommended rule in the kit). As in the kit's deck, the wide part of a
  layer is what survives shrinking by half the width and growing back (square corners); a
  violation is an edge of a wide part that faces an edge of the same layer across empty space
  closer than the space, and the run is the length over which the two edges overlap,
  less any stretch where metal lies in the gap between them.

What it leaves out: pairs of edges that are not parallel (a 45-degree edge is measured only
against a parallel one); the 1 nm ring at a DigiSub edge that the kit's pwell leaves out;
a point counts as within 20 um up to 2.5 nm beyond (under half the 5 nm grid, so that no grid
edge lies on the grown ties' edge).

Layer numbers are those of the kit's KLayout DRC deck, its layer definitions; rule values are
those of the same deck's default rule values (LU_b, M1_e, M1_e_w, M1_e_cr, Mn_e, ..., TM2_bR).
"""

import argparse
import bisect
import math
import os
import sys

import gdstk

# Kit's KLayout DRC deck, layer definitions: activ_drw, psd_drw, nsd_block, nwell_drw,
# pwell_block, cont_drw, ind_drw
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
CONT = (6, 0)
IND = (27, 0)

# Kit's KLayout DRC deck, default rule values: LU_b
LU_B = 20.0
GRID = 0.005          # kit's 5 nm grid
ALLOW = 0.002         # um beyond 20 um that still counts as within: below half the grid,
                      # so that no grid edge lies on the grown ties' edge
STEP = 0.001          # distance resolution of the halving search

# Kit's KLayout DRC deck, layer definitions (metal1_drw 8/0, metal2_drw 10/0, metal3_drw
# 30/0, metal4_drw 50/0, metal5_drw 67/0, topmetal2_drw 134/0) and default rule values
# (rule, wider than um, run above um, space um)
METAL_RULES = [("Metal1", (8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)])]
for _n, _layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    METAL_RULES.append((f"Metal{_n}", _layer,
                        [(f"M{_n}.e", 0.39, 1.0, 0.24), (f"M{_n}.f", 10.0, 10.0, 0.6)]))
METAL_RULES.append(("TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]))

PRECISION = 1e-5      # um, rounding of polygon operations, far below the grid
SIDE = 5e-4           # um, step into a gap, so that the metal of its own edges is not counted
TINY = 1e-6           # um, tolerance of comparisons
AREA = 1e-9           # um2, pieces smaller than this are rounding


class RulesError(Exception):
    pass


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def minus(a, b):
    if not a:
        return []
    return gdstk.boolean(a, b, "not", precision=PRECISION) if b else list(a)


def grow(polygons, distance):
    """Polygons grown by distance with round corners, never less than distance."""
    if not polygons:
        return []
    error = 0.0005
    points = max(16, math.ceil(math.pi / math.acos(1.0 - error / (distance + error))))
    return gdstk.offset(polygons, distance + error, join="round", tolerance=points,
                        precision=PRECISION, use_union=True)


def real(pieces):
    return [p for p in pieces if p.area() > AREA]


def read_top(path, top):
    """Flattened polygons of the top cell, by (layer, datatype), in um."""
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise RulesError(f"{path}: unreadable GDS ({error})")
    if top:
        cells = [c for c in library.cells if c.name == top]
        if not cells:
            raise RulesError(f"{path}: no cell named {top}")
    else:
        cells = library.top_level()
        if not cells:
            raise RulesError(f"{path}: no top cell")
        if len(cells) > 1:
            names = " ".join(sorted(c.name for c in cells))
            raise RulesError(f"{path}: several top cells ({names}): give --top")
    cell = cells[0]
    layers = {}
    for polygon in cell.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return cell.name, layers


# LU.b

def substrate_ties(pplus, cont):
    """The pSD Activ polygons outside NWell that hold the centre of a Cont."""
    centres = [centre(c) for c in cont]
    ties = []
    for polygon in pplus:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        near = [(x, y) for x, y in centres if x0 <= x <= x1 and y0 <= y <= y1]
        if near and any(gdstk.inside(near, [polygon])):
            ties.append(polygon)
    return ties


def farthest(area, ties, low, high):
    """Largest distance from a point of area to the ties, and its place, by halving."""
    while high - low > STEP:
        middle = (low + high) / 2
        if real(minus(area, grow(ties, middle))):
            low = middle
        else:
            high = middle
    left = real(minus(area, grow(ties, low)))
    boxes = [p.bounding_box() for p in left] or [p.bounding_box() for p in area]
    x = (min(b[0][0] for b in boxes) + max(b[1][0] for b in boxes)) / 2
    y = (min(b[0][1] for b in boxes) + max(b[1][1] for b in boxes)) / 2
    return high, (x, y)


def lu_b(layers):
    """Violations (place, distance), largest distance, N+ polygons and ties."""
    outside = layers.get(NWELL, []) + layers.get(PWELL_BLOCK, [])
    activ = merged(layers.get(ACTIV, []))
    psd = layers.get(PSD, [])
    nplus = minus(minus(activ, psd + layers.get(NSD_BLOCK, [])), outside)
    pplus = minus(gdstk.boolean(activ, psd, "and", precision=PRECISION) if psd else [], outside)
    ties = substrate_ties(pplus, layers.get(CONT, []))
    nplus = real(nplus)
    if not nplus:
        return [], 0.0, 0, len(ties)
    if not ties:
        return [(centre(p), math.inf) for p in nplus], math.inf, len(nplus), 0

    violations = []
    for piece in real(minus(nplus, grow(ties, LU_B + ALLOW))):
        high, near = bound(piece, ties)
        distance, place = farthest([piece], near, LU_B, high)
        violations.append((place, distance))
    if violations:
        worst = max(distance for _, distance in violations)
    else:
        worst, _ = farthest(nplus, ties, 0.0, LU_B + ALLOW)
    return violations, worst, len(nplus), len(ties)


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def bound(piece, ties):
    """A distance no point of piece exceeds, and the ties that can be nearest."""
    (x0, y0), (x1, y1) = piece.bounding_box()
    corners = [(x0, y0), (x0, y1), (x1, y0), (x1, y1)]
    high = min(max(math.dist(c, tie.points[0]) for c in corners) for tie in ties)
    near = []
    for tie in ties:
        (a0, b0), (a1, b1) = tie.bounding_box()
        dx = max(a0 - x1, x0 - a1, 0.0)
        dy = max(b0 - y1, y0 - b1, 0.0)
        if math.hypot(dx, dy) <= high:
            near.append(tie)
    return high + STEP, near


# Wide-metal spacing

def edges(polygons):
    """Edges of merged polygons as (start, end, outward normal, unit direction); the two
    coincident edges of a keyhole cut (gdstk joins a hole to its outline so) fall out."""
    found = []
    for polygon in polygons:
        points = [tuple(p) for p in polygon.points]
        twice = sum(p[0] * q[1] - q[0] * p[1] for p, q in zip(points, points[1:] + points[:1]))
        turn = 1.0 if twice > 0 else -1.0          # interior on the left when counterclockwise
        for p, q in zip(points, points[1:] + points[:1]):
            length = math.dist(p, q)
            if length < TINY:
                continue
            t = ((q[0] - p[0]) / length, (q[1] - p[1]) / length)
            found.append((p, q, (turn * t[1], -turn * t[0]), t))
    ends = {(round_point(p), round_point(q)) for p, q, _, _ in found}
    return [e for e in found if (round_point(e[1]), round_point(e[0])) not in ends]


def round_point(p):
    return (round(p[0], 5), round(p[1], 5))


def on_outline(wide_edges, metal_groups):
    """The parts of wide edges that lie on an edge of the metal, with the same normal."""
    pieces = []
    for edge in wide_edges:
        p, _, n, t = edge
        c = p[0] * n[0] + p[1] * n[1]
        offsets, group = metal_groups.get(key(n), ([], []))
        lo, hi = span(edge, t)
        for k in range(bisect.bisect_left(offsets, c - TINY), bisect.bisect_right(offsets, c + TINY)):
            a, b = span(group[k], t)
            a, b = max(lo, a), min(hi, b)
            if b - a > TINY:
                start = (a * t[0] + c * n[0], a * t[1] + c * n[1])
                end = (b * t[0] + c * n[0], b * t[1] + c * n[1])
                pieces.append((start, end, n, t))
    return pieces


def key(normal):
    return (round(normal[0], 6) + 0.0, round(normal[1], 6) + 0.0)


def by_normal(edge_list):
    """Edges grouped by outward normal, each group sorted by its offset along the normal."""
    groups = {}
    for edge in edge_list:
        p, _, n, _ = edge
        groups.setdefault(key(n), []).append((p[0] * n[0] + p[1] * n[1], edge))
    for group in groups.values():
        group.sort(key=lambda item: item[0])
    return {k: ([c for c, _ in g], [e for _, e in g]) for k, g in groups.items()}


def span(edge, t):
    p, q, _, _ = edge
    a, b = p[0] * t[0] + p[1] * t[1], q[0] * t[0] + q[1] * t[1]
    return min(a, b), max(a, b)


def width_behind(edge, wide_groups):
    """Distance from a wide edge to the nearest overlapping opposite edge of the wide part."""
    p, _, n, t = edge
    c = p[0] * n[0] + p[1] * n[1]
    offsets, group = wide_groups.get(key((-n[0], -n[1])), ([], []))
    lo, hi = span(edge, t)
    for k in range(bisect.bisect_left(offsets, -c + TINY), len(offsets)):
        a, b = span(group[k], t)
        if min(hi, b) - max(lo, a) > TINY:
            return offsets[k] + c
    return float("nan")


def open_stretches(lo, hi, c1, c2, n, t, metal):
    """Parts of [lo, hi] along t where the gap from c1 to c2 along n holds no metal."""
    def at(u, v):
        return (u * t[0] + v * n[0], u * t[1] + v * n[1])
    strip = [at(lo, c1 + SIDE), at(hi, c1 + SIDE), at(hi, c2 - SIDE), at(lo, c2 - SIDE)]
    blocked = []
    for piece in real(gdstk.boolean(gdstk.Polygon(strip), metal, "and", precision=PRECISION)):
        along = [x * t[0] + y * t[1] for x, y in piece.points]
        blocked.append((min(along), max(along)))
    stretches, start = [], lo
    for a, b in sorted(blocked):
        if a > start:
            stretches.append((start, a))
        start = max(start, b)
    if hi > start:
        stretches.append((start, hi))
    return stretches


def wide_space(layers):
    """Violations (rule, layer, place, space, width, run), wide parts, skew edges."""
    violations, wide_count, skew = [], 0, 0
    for name, layer, rules in METAL_RULES:
        metal = merged(layers.get(layer, []))
        if not metal:
            continue
        metal_edges = edges(metal)
        skew += sum(1 for _, _, n, _ in metal_edges if abs(n[0] * n[1]) > TINY)
        metal_groups = by_normal(metal_edges)
        base = minus(metal, layers.get(IND, [])) if name == "TopMetal2" else metal
        for rule, wider, run, space in rules:
            shrunk = gdstk.offset(base, -wider / 2, join="miter", precision=PRECISION)
            wide = real(gdstk.boolean(
                gdstk.offset(shrunk, wider / 2, join="miter", precision=PRECISION) if shrunk else [],
                metal, "and", precision=PRECISION)) if shrunk else []
            wide_count += len(wide)
            wide_groups = by_normal(edges(wide))
            wide_edges = on_outline(edges(wide), metal_groups)
            seen = set()
            for edge in wide_edges:
                p, _, n, t = edge
                c1 = p[0] * n[0] + p[1] * n[1]
                offsets, group = metal_groups.get(key((-n[0], -n[1])), ([], []))
                # offsets of facing edges are -c2 along their own normal -n
                first = bisect.bisect_left(offsets, -(c1 + space) + TINY)
                last = bisect.bisect_right(offsets, -(c1 + TINY))
                lo1, hi1 = span(edge, t)
                for k in range(first, last):
                    c2 = -offsets[k]
                    lo2, hi2 = span(group[k], t)
                    lo, hi = max(lo1, lo2), min(hi1, hi2)
                    if hi - lo <= run + TINY:
                        continue
                    for a, b in open_stretches(lo, hi, c1, c2, n, t, metal):
                        if b - a <= run + TINY:
                            continue
                        u, v = (a + b) / 2, (c1 + c2) / 2
                        place = (u * t[0] + v * n[0], u * t[1] + v * n[1])
                        mark = (rule, round(place[0], 4), round(place[1], 4), round(b - a, 4))
                        if mark in seen:
                            continue
                        seen.add(mark)
                        violations.append((rule, name, place, c2 - c1,
                                           width_behind(edge, wide_groups), b - a))
    return violations, wide_count, skew


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of IHP SG13G2")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        top, layers = read_top(args.gds, args.top)
    except RulesError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    # Measure LU.b
    print(f"rules: {args.gds}, top cell {top}, flattened")
    lu, worst, nplus, ties = lu_b(layers)
    for (x, y), distance in lu:
        print(f"LU.b violation: N+ at ({x:.3f}, {y:.3f}) um is {distance:.3f} um from a substrate tie")
    print(f"lu_b_nplus_areas = {nplus}")
    print(f"lu_b_substrate_ties = {ties}")
    print(f"lu_b_violations = {len(lu)}")
    print(f"lu_b_max_distance_um = {worst:.3f}")

    # Measure the wide-metal spacing
    wide, wide_count, skew = wide_space(layers)
    for rule, name, (x, y), space, width, run in wide:
        print(f"{rule} violation: {name} at ({x:.3f}, {y:.3f}) um, space {space:.3f} um, "
              f"width {width:.3f} um, run {run:.3f} um")
    print(f"wide_space_wide_parts = {wide_count}")
    print(f"wide_space_skew_edges = {skew}")
    print(f"wide_space_violations = {len(wide)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
