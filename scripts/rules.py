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
  its distance is the largest, found by growing the ties in halving steps to 1 nm. With no
  tie at all, each N+ polygon is a violation at distance inf. The kit's deck flags only an
  N+ polygon of which no part comes within 20 um of a tie: a long N+ area whose far end is
  out of reach passes there and fails here.
- Wide-metal spacing: Metal1 M1.e (a line wider than 0.3 um: 0.22 um), Metal2..Metal5 Mn.e
  (wider than 0.39 um: 0.24 um), each over a parallel run above 1 um; M1.f and Mn.f (wider
  than 10 um, run above 10 um: 0.6 um); TopMetal2 TM2.bR (wider than 5 um outside IND, run
  above 50 um: 5 um; a recommended rule in the kit). As in the kit's deck, the wide part of a
  line is what survives shrinking by half the width and growing back (square corners); a
  violation is an edge of a wide part that faces an edge of the same layer across empty space
  closer than the space, and the run is the length over which the two edges overlap, less
  any stretch where metal lies in the gap between them. The width printed is the distance to
  the wide part's opposite edge. The kit's deck, with KLayout's default shielding, drops
  pairs of lines that are both wide; this measure keeps them. On 160 drawn line pairs and 200
  random clusters of Metal1 (5 nm grid) it flagged the same pairs and clusters, rule by
  rule, as the kit's construct run with 'transparent' (a comparison run outside the repository,
  2026-12-25).

What it leaves out: pairs of edges that are not parallel (a 45-degree edge is measured only
against a parallel one); the 1 nm ring at a DigiSub edge that the kit's pwell leaves out;
a point counts as within 20 um up to 2.5 nm beyond (under half the 5 nm grid, so that no grid
edge lies on the grown ties' edge).

Layer numbers are those of the kit's KLayout DRC deck, its layer definitions; rule values are
those of the same deck's default rule values (LU_b, M1_e, M1_e_w, M1_e_cr, Mn_e, ..., TM2_bR).
Exit 0 when measured (violations or not; with --gate, only when none was found, else 1); 2 when
a file, its top cell or a named cell is missing or the file can't be read.
"""

import argparse
import math
import os
import sys

import gdstk
import numpy as np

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
ALLOW = 0.002         # um beyond 20 um that still counts as within: below half the grid,
                      # so that no grid edge lies on the grown ties' edge
STEP = 0.001          # distance resolution of the halving search
TILE = 50.0           # um, side of the tiles in which N+ is measured against nearby ties
CELL = 5.0            # um, side of the buckets in which touching polygons are found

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


def clusters(polygons):
    """Lists of the indices of polygons whose boxes overlap or touch, directly or through
    others. Polygon operations run cluster by cluster: gdstk's time grows faster than the
    count of polygons."""
    frames = boxes(polygons)
    parent = list(range(len(polygons)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    # Bucket the boxes on a grid, and join the touching boxes of each bucket
    cells = {}
    low = np.floor(frames[:, :2] / CELL).astype(int)
    high = np.floor(frames[:, 2:] / CELL).astype(int)
    for i, ((x0, y0), (x1, y1)) in enumerate(zip(low, high)):
        for gx in range(x0, x1 + 1):
            for gy in range(y0, y1 + 1):
                cells.setdefault((gx, gy), []).append(i)
    for members in cells.values():
        if len(members) < 2:
            continue
        f = frames[members]
        touch = ((f[:, None, 0] <= f[None, :, 2] + TINY) & (f[None, :, 0] <= f[:, None, 2] + TINY)
                 & (f[:, None, 1] <= f[None, :, 3] + TINY) & (f[None, :, 1] <= f[:, None, 3] + TINY))
        for a, b in zip(*np.nonzero(np.triu(touch, 1))):
            ra, rb = root(members[a]), root(members[b])
            if ra != rb:
                parent[ra] = rb
    groups = {}
    for i in range(len(polygons)):
        groups.setdefault(root(i), []).append(i)
    return list(groups.values())


def operate(a, b, operation):
    """gdstk.boolean of a and b, cluster by cluster."""
    if not a:
        return []
    if not b:
        if operation == "and":
            return []
        if operation == "not":
            return list(a)
    both = list(a) + list(b)
    result = []
    for group in clusters(both):
        first = [both[i] for i in group if i < len(a)]
        second = [both[i] for i in group if i >= len(a)]
        if not first:
            continue
        if not second and operation == "not":
            result += first
        elif second or operation == "or":
            result += gdstk.boolean(first, second, operation, precision=PRECISION)
    return result


def merged(polygons):
    return operate(polygons, [], "or")


def minus(a, b):
    return operate(a, b, "not")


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

def boxes(polygons):
    """Bounding boxes as an array of rows x0, y0, x1, y1."""
    if not polygons:
        return np.zeros((0, 4))
    return np.array([[*p.bounding_box()[0], *p.bounding_box()[1]] for p in polygons])


def near(frame, polygons, frames, margin):
    """The polygons whose boxes come within margin of the box frame."""
    x0, y0, x1, y1 = frame
    keep = ((frames[:, 0] <= x1 + margin) & (frames[:, 2] >= x0 - margin)
            & (frames[:, 1] <= y1 + margin) & (frames[:, 3] >= y0 - margin))
    return [polygons[k] for k in np.flatnonzero(keep)]


def substrate_ties(pplus, cont):
    """The pSD Activ polygons outside NWell that hold the centre of a Cont."""
    if not cont:
        return []
    frames = boxes(cont)
    centres = (frames[:, :2] + frames[:, 2:]) / 2
    ties = []
    for polygon in pplus:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        inner = centres[(centres[:, 0] >= x0) & (centres[:, 0] <= x1)
                        & (centres[:, 1] >= y0) & (centres[:, 1] <= y1)]
        if len(inner) and any(gdstk.inside(inner.tolist(), [polygon])):
            ties.append(polygon)
    return ties


def farthest(area, ties, low, high):
    """Largest distance from a point of area to the ties (between low and high), by halving,
    and a place near that point."""
    while high - low > STEP:
        middle = (low + high) / 2
        if real(minus(area, grow(ties, middle))):
            low = middle
        else:
            high = middle
    left = real(minus(area, grow(ties, low))) or area
    (x0, y0, x1, y1) = boxes(left).T
    return high, ((x0.min() + x1.max()) / 2, (y0.min() + y1.max()) / 2)


def lu_b(layers):
    """Violations (place, distance), largest distance, N+ polygons and ties."""
    outside = layers.get(NWELL, []) + layers.get(PWELL_BLOCK, [])
    activ = merged(layers.get(ACTIV, []))
    psd = layers.get(PSD, [])
    nplus = real(minus(minus(activ, psd + layers.get(NSD_BLOCK, [])), outside))
    pplus = minus(operate(activ, psd, "and"), outside)
    ties = substrate_ties(pplus, layers.get(CONT, []))
    if not nplus:
        return [], 0.0, 0, len(ties)
    if not ties:
        return [(centre(p), math.inf) for p in nplus], math.inf, len(nplus), 0

    # Cut the N+ area into tiles, each measured against the ties that can reach it
    nplus_frames, tie_frames = boxes(nplus), boxes(ties)
    reach = LU_B + ALLOW + STEP
    x0, y0 = nplus_frames[:, :2].min(axis=0)
    x1, y1 = nplus_frames[:, 2:].max(axis=0)
    left, worst = [], 0.0
    for tx in np.arange(x0, x1, TILE):
        for ty in np.arange(y0, y1, TILE):
            frame = (tx, ty, tx + TILE, ty + TILE)
            inner = near(frame, nplus, nplus_frames, 0.0)
            if not inner:
                continue
            area = real(gdstk.boolean(inner, gdstk.rectangle(frame[:2], frame[2:]), "and",
                                      precision=PRECISION))
            if not area:
                continue
            local = near(frame, ties, tie_frames, reach)
            out = real(minus(area, grow(local, LU_B + ALLOW)))
            left += out
            # Raise the largest distance found where this tile holds a point farther
            if not out and real(minus(area, grow(local, worst))):
                worst, _ = farthest(area, local, worst, LU_B + ALLOW)

    # Find each violation's largest distance against the ties near it
    violations = []
    for piece in real(merged(left)):
        high, candidates = bound(piece, ties, tie_frames)
        distance, place = farthest([piece], candidates, LU_B, high)
        violations.append((place, distance))
        worst = max(worst, distance)
    return violations, worst, len(nplus), len(ties)


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def bound(piece, ties, tie_frames):
    """A distance no point of piece exceeds, and the ties that can be nearest."""
    (x0, y0), (x1, y1) = piece.bounding_box()
    corners = np.array([(x0, y0), (x0, y1), (x1, y0), (x1, y1)])
    firsts = np.array([tie.points[0] for tie in ties])
    reach = np.hypot(corners[:, None, 0] - firsts[None, :, 0],
                     corners[:, None, 1] - firsts[None, :, 1]).max(axis=0)
    high = reach.min() + STEP
    return high, near((x0, y0, x1, y1), ties, tie_frames, high)


# Wide-metal spacing

class Side:
    """The edges of one layer that share one outward normal n, sorted by their offset c along
    n, with their spans lo..hi along r, n turned a quarter counterclockwise."""

    def __init__(self, n, starts, ends):
        self.n = n
        self.r = np.array([-n[1], n[0]])
        c = starts @ n
        a, b = starts @ self.r, ends @ self.r
        order = np.argsort(c, kind="stable")
        self.c = c[order]
        self.lo = np.minimum(a, b)[order]
        self.hi = np.maximum(a, b)[order]


def sides(polygons):
    """The edges of merged polygons by outward normal (a dict of Side by rounded normal)."""
    starts, ends = [], []
    for polygon in polygons:
        p = polygon.points
        q = np.roll(p, -1, axis=0)
        if np.sum(p[:, 0] * q[:, 1] - q[:, 0] * p[:, 1]) < 0:
            p, q = q, p                       # make the interior lie left of each edge
        starts.append(p)
        ends.append(q)
    if not starts:
        return {}
    p, q = np.concatenate(starts), np.concatenate(ends)
    d = q - p
    length = np.hypot(d[:, 0], d[:, 1])
    keep = length > TINY
    p, q, d, length = p[keep], q[keep], d[keep], length[keep]
    normals = np.stack([d[:, 1], -d[:, 0]], axis=1) / length[:, None]
    keys = np.rint(normals * 1e6).astype(np.int64)
    found = {}
    for k in np.unique(keys, axis=0):
        mask = np.all(keys == k, axis=1)
        n = k / np.hypot(*k)
        found[(int(k[0]), int(k[1]))] = Side(n, p[mask], q[mask])
    return found


def open_stretches(lo, hi, c1, c2, n, r, metal, frames):
    """Parts of lo..hi along r where the gap from c1 to c2 along n holds no metal."""
    def at(u, v):
        return (u * r[0] + v * n[0], u * r[1] + v * n[1])
    strip = [at(lo, c1 + SIDE), at(hi, c1 + SIDE), at(hi, c2 - SIDE), at(lo, c2 - SIDE)]
    xs, ys = [x for x, _ in strip], [y for _, y in strip]
    local = near((min(xs), min(ys), max(xs), max(ys)), metal, frames, 0.0)
    blocked = []
    for piece in real(gdstk.boolean(gdstk.Polygon(strip), local, "and", precision=PRECISION)):
        along = piece.points @ r
        blocked.append((along.min(), along.max()))
    stretches, start = [], lo
    for a, b in sorted(blocked):
        if a > start:
            stretches.append((start, a))
        start = max(start, b)
    if hi > start:
        stretches.append((start, hi))
    return stretches


def width_behind(side, k, opposite):
    """Distance from edge k of a wide side to the nearest overlapping edge of the opposite
    side of the same wide part."""
    if opposite is None:
        return math.nan
    # the opposite side's offsets along n are -opposite.c, its spans along r are -hi..-lo
    c1, lo, hi = side.c[k], side.lo[k], side.hi[k]
    behind = -opposite.c
    for j in np.argsort(-behind):
        if behind[j] < c1 - TINY and min(hi, -opposite.lo[j]) - max(lo, -opposite.hi[j]) > TINY:
            return c1 - behind[j]
    return math.nan


def wide_part(polygons, wider):
    """What survives of each polygon shrunk by half of wider and grown back (square corners)."""
    wide = []
    for polygon in polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if min(x1 - x0, y1 - y0) <= wider:
            continue                          # holds no part wider than wider
        shrunk = gdstk.offset(polygon, -wider / 2, join="miter", precision=PRECISION)
        if shrunk:
            grown = gdstk.offset(shrunk, wider / 2, join="miter", precision=PRECISION)
            wide += real(gdstk.boolean(grown, polygon, "and", precision=PRECISION))
    return wide


def wide_space(layers):
    """Violations (rule, layer, place, space, width, run), wide parts, skew edges."""
    violations, wide_count, skew = [], 0, 0
    for name, layer, rules in METAL_RULES:
        metal = merged(layers.get(layer, []))
        if not metal:
            continue
        frames = boxes(metal)
        metal_sides = sides(metal)
        skew += sum(len(s.c) for k, s in metal_sides.items() if k[0] and k[1])
        base = minus(metal, layers.get(IND, [])) if name == "TopMetal2" else metal
        for rule, wider, run, space in rules:
            wide = wide_part(base, wider)
            wide_count += len(wide)
            wide_sides = sides(wide)
            seen = set()
            for key, side in wide_sides.items():
                facing = metal_sides.get((-key[0], -key[1]))
                if facing is None:
                    continue
                # offsets of the facing edges along n, and their spans along r
                c2s, lo2s, hi2s = -facing.c[::-1], -facing.hi[::-1], -facing.lo[::-1]
                firsts = np.searchsorted(c2s, side.c + TINY, "left")
                lasts = np.searchsorted(c2s, side.c + space - TINY, "left")
                for k in np.flatnonzero(lasts > firsts):
                    c1 = side.c[k]
                    js = np.arange(firsts[k], lasts[k])
                    los = np.maximum(side.lo[k], lo2s[js])
                    his = np.minimum(side.hi[k], hi2s[js])
                    long_enough = his - los > run + TINY
                    for j, lo, hi in zip(js[long_enough], los[long_enough], his[long_enough]):
                        for a, b in open_stretches(lo, hi, c1, c2s[j], side.n, side.r, metal, frames):
                            if b - a <= run + TINY:
                                continue
                            u, v = (a + b) / 2, (c1 + c2s[j]) / 2
                            place = (u * side.r[0] + v * side.n[0], u * side.r[1] + v * side.n[1])
                            mark = (rule, round(place[0], 4), round(place[1], 4), round(b - a, 4))
                            if mark in seen:
                                continue
                            seen.add(mark)
                            width = width_behind(side, k, wide_sides.get((-key[0], -key[1])))
                            violations.append((rule, name, place, c2s[j] - c1, width, b - a))
    return violations, wide_count, skew


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of IHP SG13G2")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--gate", action="store_true", help="exit 1 when any violation is found")
    args = parser.parse_args(argv)
    try:
        top, layers = read_top(args.gds, args.top)
    except RulesError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    # Measure LU.b
    print(f"rules: {args.gds}, top cell {top}, flattened")
    lu, worst, nplus, ties = lu_b(layers)
    for (x, y), distance in sorted(lu):
        print(f"LU.b violation: N+ at ({x:.3f}, {y:.3f}) um is {distance:.3f} um from a substrate tie")
    print(f"lu_b_nplus_areas = {nplus}")
    print(f"lu_b_substrate_ties = {ties}")
    print(f"lu_b_violations = {len(lu)}")
    print(f"lu_b_max_distance_um = {worst:.3f}")

    # Measure the wide-metal spacing
    wide, wide_count, skew = wide_space(layers)
    for rule, name, (x, y), space, width, run in sorted(wide, key=lambda v: (v[1], v[0], v[2])):
        print(f"{rule} violation: {name} at ({x:.3f}, {y:.3f}) um, space {space:.3f} um, "
              f"width {width:.3f} um, run {run:.3f} um")
    print(f"wide_space_wide_parts = {wide_count}")
    print(f"wide_space_skew_edges = {skew}")
    print(f"wide_space_violations = {len(wide)}")

    # Fail the gate on any violation
    if args.gate and (lu or wide):
        print(f"rules: {len(lu)} LU.b and {len(wide)} wide-metal spacing violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
