"""Draw velt's compensation current source (spice/comp.spice): replica, amplifier, sense and
diode stacks, bias devices, Miller capacitor and nulling resistor, wired, tied and labelled.

python3 layout/comp.py [OUT.gds]  (default build/layout/comp.gds)

The replica's 1024 R2 units (cstring's rppd 1 um x 15.295 um, bodies vertical) stand in 8 rows
of 128 inside a ring of dummy units tied to vss, in series as a serpentine from the foot (row 1,
left) to vrefh (row 8, left). Below them the MOS devices stand in two rows, NMOS under PMOS, with
a Metal2 routing channel between the rows that joins every terminal; the nulling resistor and
the MIM capacitor stand right of the rows. foot and sense are two pins, joined at the level
above. Units are um.
"""
import sys

from common import (M1, M2, M3, NWELL, TGO, box, channel, gate_contact, label, pcell, place,
                    rect, start, strip, via1, via2, write)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comp.gds"
lib, top = start("velt_comp", "comp", OUT)

# the upper metals, for the MIM capacitor's plates (the kit's layer numbers)
V3, M4, V4, M5, TV1, TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)


links = []      # Metal3 links to a channel: (x, y_from, net, channel)


def link(net, x, y, chan):
    """Stack via1 and via2 at (x, y) and note a Metal3 link from there to the net's track."""
    via1(x, y)
    via2(x, y)
    links.append((x, y, net, chan))


# ---- MOS rows: NMOS diffusions from YN up, gates contacted above; PMOS from YP up, below.
# Each row has its own Metal2 channel between the rows (NMOS below, PMOS above), so that no
# Metal3 link of one row crosses a track of the other; nets of both rows are joined by Metal3
# right of the rows ----
YN = 3.0
NW_ = 20.0                        # tallest device (xms1, xmc1, xmd1)
Y_PTAP_TOP = YN + NW_ + 2.5       # substrate tie strip over the NMOS row
CH0 = Y_PTAP_TOP + 2.5            # first track of the NMOS channel
GAP = 1.6                         # between devices
X_ROW0 = 8.0


def mos(kind, w, l, x, y, s, g, d, draw=True):
    """Place an HV MOS (the PCell's left column is s, the right d) and contact its gate toward
    its channel (NMOS up, PMOS down); run rail terminals to their tie strip and link the others
    to the channel. Return the links' (x, net) and the device's right end."""
    xs, xg, xd = x + 0.15, x + 0.34 + l / 2, x + l + 0.53
    terms = [(xx, net) for net, xx in ((s, xs), (d, xd), (g, xg)) if net not in ("vss", "vdd")]
    if not draw:
        return terms, x + l + 0.68
    cell = pcell("nmosHV" if kind == "n" else "pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng="1")
    place(cell, x, y)
    if kind == "n":
        yg = gate_contact(xg, y + w + 0.18, l, down=False)
        yt = y + w - 0.25 if w > 1 else y + 0.5
    else:
        yg = gate_contact(xg, y - 0.18, l, down=True)
        yt = y + 0.25 if w > 1 else y + 0.5
    for net, xx in ((s, xs), (d, xd)):
        if net == "vss":
            rect(M1, xx - 0.08, 0.5, xx + 0.08, y + 0.5)
        elif net == "vdd":
            rect(M1, xx - 0.08, y + w - 0.5, xx + 0.08, Y_NTAP + 0.5)
        else:
            link(net, xx, yt, kind)
    link(g, xg, yg, kind)
    return terms, x + l + 0.68


# NMOS row, left to right (schematic names and nets: s, g, d); None starts a new group
NMOS = [
    # the sense stack beside the copy stack, the two 20u/10u devices side by side, one
    # orientation; each stays one 20 um finger like compout's sink (spice/comp.spice says why)
    ("xms2", 10, 2, "ss", "ncg", "foot"),
    ("xms1", 20, 10, "vss", "ng", "ss"),
    ("xmc1", 20, 10, "vss", "ng", "sc"),
    ("xmc2", 10, 2, "sc", "ncg", "pg"),
    None,
    # amplifier load, common centroid A B B A
    ("xma3a", 1, 10, "vss", "da", "da"),
    ("xma4a", 1, 10, "vss", "da", "ng"),
    ("xma4b", 1, 10, "vss", "da", "ng"),
    ("xma3b", 1, 10, "vss", "da", "da"),
    None,
    # bias input, pcg replica sink, ncg diode
    ("xmb1", 4, 4, "vss", "ibias", "ibias"),
    ("xmb2", 4, 4, "vss", "ibias", "ibias"),
    ("xmb3", 4, 4, "vss", "ibias", "pcg"),
    ("xmn", 2, 2, "vss", "ncg", "ncg"),
]
# PMOS rows: the vdd well, then the pair's own well (bulk tail)
PMOS_VDD = [
    ("xmd1", 20, 4, "vdd", "pg", "sd"),
    ("xmd2", 10, 2, "sd", "pcg", "pg"),
    ("xmt1", 2, 4, "vdd", "pcg", "tail"),
    ("xmt2", 2, 4, "vdd", "pcg", "tail"),
] + [(f"xmq{i}", 1.5, 4, "vdd", "pcg", "pcg") for i in range(1, 6)] \
  + [(f"xmr{i}", 2, 4, "vdd", "pcg", "ncg") for i in range(1, 6)]
PMOS_PAIR = [
    # amplifier pair, common centroid A B B A
    ("xma1a", 1, 10, "tail", "sense", "da"),
    ("xma2a", 1, 10, "tail", "vrefl", "ng"),
    ("xma2b", 1, 10, "tail", "vrefl", "ng"),
    ("xma1b", 1, 10, "tail", "sense", "da"),
]

# draw the NMOS row in groups, each under one thick-oxide area, a ptap column between groups
x = X_ROW0
groups = []
g0 = x
for dev in NMOS + [None]:
    if dev is None:
        groups.append((g0, x - GAP))
        x += 4.0
        g0 = x
        continue
    name, w, l, s, g, d = dev
    x = mos("n", w, l, x, YN, s, g, d)[1] + GAP
X_NEND = x - 4.0 - GAP
for a, b in groups:
    rect(TGO, a - 0.27, YN - 0.52, b + 0.27, YN + NW_ + 0.52)
# substrate ties: a strip under and over the row, and a column between groups joining them
strip("ptap1", X_ROW0 - 6.0, 0.0, X_NEND - X_ROW0 + 8.0)
strip("ptap1", X_ROW0 - 6.0, Y_PTAP_TOP, X_NEND - X_ROW0 + 8.0)
for a, b in groups[1:]:
    xc = a - 2.5
    place(pcell("ptap1", w="1u", l="20u"), xc, YN)
    rect(M1, xc + 0.08, 0.5, xc + 0.92, Y_PTAP_TOP + 0.5)


def layout_pmos(yp, draw):
    """Place the PMOS rows from X_ROW0 at height yp; return their links (x, net) and wells."""
    out, ranges = [], []
    x = X_ROW0
    for row in (PMOS_VDD, PMOS_PAIR):
        a = x
        for name, w, l, s, g, d in row:
            terms, end = mos("p", w, l, x, yp, s, g, d, draw)
            out += terms
            x = end + GAP
        ranges.append((a, x - GAP))
        x += 8.0
    return out, ranges


# channel pins: each row's links, the joins between the channels, the resistor, capacitor and
# replica ends (the foot and vrefh Metal3 lines run down the array's left edge, x 1.5 and 3.5)
p_terms, wells = layout_pmos(0.0, draw=False)
pins = {"n": {}, "p": {}}
for x0, y0, net, chan in links:
    pins["n"].setdefault(net, []).append(x0)
for x0, net in p_terms:
    pins["p"].setdefault(net, []).append(x0)
JOIN = sorted(set(pins["n"]) & set(pins["p"]))
X_J0 = max(X_NEND, wells[1][1] + 1.5) + 3.0
x_join = {net: X_J0 + 0.8 * i for i, net in enumerate(JOIN)}
for net, xj in x_join.items():
    pins["n"][net].append(xj)
    pins["p"][net].append(xj)

XA = 0.0
X_FOOT, X_TOP = XA + 1.5, XA + 3.5
pins["n"]["foot"].append(X_FOOT)

# ---- nulling resistor (18 units in series) and Miller capacitor, right of the rows ----
RZ_N, RZ_L = 18, 38.75
X_RZ = X_J0 + 0.8 * len(JOIN) + 4.0
rz = pcell("rppd", w="1u", l=f"{RZ_L}u")     # xrz1..xrz18
ry_bot, ry_top = YN - 0.28, YN + RZ_L + 0.28
for k in range(RZ_N):
    place(rz, X_RZ + 2.0 * k, YN)
# series: ncc on unit 1's bottom, straps alternate top and bottom, ng on unit 18's bottom
for k in range(RZ_N - 1):
    y = ry_top if k % 2 == 0 else ry_bot
    xk = X_RZ + 2.0 * k
    rect(M1, xk + 0.02, y - 0.15, xk + 2.98, y + 0.15)
link("ncc", X_RZ + 0.5, ry_bot, "n")
link("ng", X_RZ + 2.0 * (RZ_N - 1) + 0.5, ry_bot, "n")
pins["n"].setdefault("ncc", []).append(X_RZ + 0.5)
pins["n"]["ng"].append(X_RZ + 2.0 * (RZ_N - 1) + 0.5)

X_CAP = X_RZ + 2.0 * RZ_N + 8.0
Y_CAP = YN + 2.0
place(pcell("cmim", w="36u", l="36u"), X_CAP, Y_CAP)       # xcc
# tabs at the capacitor's left: the bottom plate (ncc) on Metal5, the top plate (foot) on
# TopMetal1, each down a via stack to its track
X_TAB_NCC, X_TAB_FOOT = X_CAP - 2.5, X_CAP - 5.5
pins["n"]["ncc"].append(X_TAB_NCC)
pins["n"]["foot"].append(X_TAB_FOOT)

# ---- the channels, then the PMOS rows above them ----
ch = {"n": channel(pins["n"], CH0)}
ch["p"] = channel(pins["p"], max(ch["n"].values()) + 1.4)
YP = max(ch["p"].values()) + 4.8
Y_NTAP = YP + NW_ + 2.0
layout_pmos(YP, draw=True)
for x0, y0, net, chan in links:
    y1 = ch[chan][net]
    rect(M3, x0 - 0.1, min(y0, y1), x0 + 0.1, max(y0, y1))
    via2(x0, y1)
for net, xj in x_join.items():
    y0, y1 = ch["n"][net], ch["p"][net]
    via2(xj, y0)
    via2(xj, y1)
    rect(M3, xj - 0.1, y0, xj + 0.1, y1)

# N-wells: vdd's over the first row, tail's over the pair, each with a tie strip above and one
# below (every P+ area within 20 um of a tie, LU.a), joined on Metal1 at the well's left end
for (a, b), net in zip(wells, ("vdd", "tail")):
    rect(NWELL, a - 2.5, YP - 3.3, b + 1.5, Y_NTAP + 1.62)
    rect(TGO, a - 0.62, YP - 0.62, b + 0.62, YP + NW_ + 0.62)
    strip("ntap1", a - 2.0, Y_NTAP, b - a + 2.5)
    strip("ntap1", a - 2.0, YP - 2.7, b - a + 2.5)
    rect(M1, a - 1.8, YP - 2.2, a - 1.4, Y_NTAP + 0.5)
# the pair's sources (tail) up to its well's tie on Metal1
xp = wells[1][0]
for name, w, l, s, g, d in PMOS_PAIR:
    rect(M1, xp + 0.07, YP + w - 0.5, xp + 0.23, Y_NTAP + 0.5)
    xp += l + 0.68 + GAP
label(M1, "vdd", wells[0][0] + 1.0, Y_NTAP + 0.5)

# capacitor tabs: ncc on Metal5 from the bottom plate, foot on TopMetal1 from the top plate
yn_ = ch["n"]
for x0, net in ((X_TAB_NCC, "ncc"), (X_TAB_FOOT, "foot")):
    y = yn_[net]
    via2(x0, y)
    box(V3, x0, y, 0.19, 0.19)
    box(M4, x0, y, 0.38, 0.42)
    box(V4, x0, y, 0.19, 0.19)
    box(M5, x0, y, 0.6, 0.6)
rect(M5, X_TAB_NCC - 0.3, yn_["ncc"] - 0.3, X_CAP, yn_["ncc"] + 0.3)
# foot: TopVia1 2 um above the via stack on a Metal5 pad, TopMetal1 2 um wide to the plate
yf = yn_["foot"] + 2.0
rect(M5, X_TAB_FOOT - 0.45, yn_["foot"] - 0.3, X_TAB_FOOT + 0.45, yf + 0.45)
box(TV1, X_TAB_FOOT, yf, 0.42, 0.42)
rect(TM1, X_TAB_FOOT - 1.0, yf - 1.0, X_CAP + 1.5, yf + 1.0)

# pins on the tracks
for net in ("foot", "pg", "pcg", "ng", "ncg", "ibias"):
    label(M2, net, min(pins["n"][net]) + 0.3, ch["n"][net])
for net in ("vrefl", "sense"):
    label(M2, net, min(pins["p"][net]) + 0.3, ch["p"][net])

# ---- the replica: 8 rows of 128 units inside a ring of dummies ----
ROWS, COLS = 8, 128
CP, RPY = 2.0, 18.0                 # column pitch (1 um body, 1 um gap) and row pitch
YA = Y_NTAP + 6.0                   # body bottom of the lower dummy row
unit = pcell("rppd", w="1u", l="15.295u")   # replica xr1..xr1024, cstring's unit


def ux(c):
    return XA + CP * c


def ybot(r):
    return YA + RPY * r - 0.28


def ytop(r):
    return YA + RPY * r + 15.295 + 0.28


for r in range(ROWS + 2):
    for c in range(COLS + 2):
        place(unit, ux(c), YA + RPY * r)

# series: row 1 left to right from the foot, row 2 right to left, ...; in each row the units
# enter and leave at their bottom heads, straps between neighbours alternate top and bottom
for r in range(1, ROWS + 1):
    order = list(range(1, COLS + 1)) if r % 2 else list(range(COLS, 0, -1))
    for k in range(COLS - 1):
        c0, c1 = sorted((order[k], order[k + 1]))
        y = ytop(r) if k % 2 == 0 else ybot(r)
        rect(M1, ux(c0) + 0.02, y - 0.15, ux(c1) + 0.98, y + 0.15)


def head_via(c, r, side):
    """Join the bottom head of unit (c, r) to a via stack in the gap on SIDE (-1 left, +1 right)."""
    xg = ux(c) + 0.5 + side * 1.0
    y = ybot(r)
    if side < 0:
        rect(M1, xg, y - 0.15, ux(c) + 0.98, y + 0.15)
    else:
        rect(M1, ux(c) + 0.02, y - 0.15, xg, y + 0.15)
    via1(xg, y)
    via2(xg, y)
    return xg


# row r to row r+1: right edge for odd r, left edge for even r, a Metal3 link in the gap
for r in range(1, ROWS):
    c, side = (COLS, +1) if r % 2 else (1, -1)
    xg = head_via(c, r, side)
    head_via(c, r + 1, side)
    rect(M3, xg - 0.1, ybot(r), xg + 0.1, ybot(r + 1))
# the foot (row 1, column 1) down the left gap to its track; vrefh (row 8 ends at column 1)
# down the gap right of column 1 to its pin
xg = head_via(1, 1, -1)
assert abs(xg - X_FOOT) < 1e-9
rect(M3, xg - 0.1, ch["n"]["foot"], xg + 0.1, ybot(1))
via2(xg, ch["n"]["foot"])
xg = head_via(1, ROWS, +1)
assert abs(xg - X_TOP) < 1e-9
y_vrefh = ch["n"]["foot"]
rect(M3, xg - 0.1, y_vrefh, xg + 0.1, ybot(ROWS))
label(M3, "vrefh", xg, y_vrefh + 1.0, 0.2, 1.0)

# dummies: Metal1 over both heads of every ring unit, the ring joined on Metal1 to tie strips
# under and over the array
x_l, x_r = ux(0), ux(COLS + 1)
for r in (0, ROWS + 1):
    for y in (ybot(r), ytop(r)):
        rect(M1, x_l + 0.02, y - 0.15, x_r + 0.98, y + 0.15)
for c in (0, COLS + 1):
    rect(M1, ux(c) + 0.02, ybot(0) - 0.15, ux(c) + 0.98, ytop(ROWS + 1) + 0.15)
y_tb = YA - 2.6                      # tie strip under the array
y_tt = YA + RPY * (ROWS + 1) + 15.295 + 1.6
for y in (y_tb, y_tt):
    strip("ptap1", x_l - 2.0, y, x_r - x_l + 5.0)
rect(M1, x_l + 0.02, y_tb + 0.5, x_l + 0.98, ybot(0))
rect(M1, x_l + 0.02, ytop(ROWS + 1), x_l + 0.98, y_tt + 0.5)
rect(M1, x_r + 0.02, y_tb + 0.5, x_r + 0.98, ybot(0))
rect(M1, x_r + 0.02, ytop(ROWS + 1), x_r + 0.98, y_tt + 0.5)

# join every substrate tie on a Metal3 spine at the right edge
xs = x_r + 2.5
rect(M1, X_NEND + 1.0, 0.08, xs + 0.5, 0.92)
for y in (0.5, y_tb + 0.5, y_tt + 0.5):
    via1(xs, y)
    via2(xs, y)
rect(M3, xs - 0.5, 0.5, xs + 0.5, y_tt + 0.5)
label(M1, "vss", X_ROW0, 0.5)

write()
area = (x_r + 5.0) * (y_tt + 1.0)
print(f"comp.py: wrote {OUT}, {len(links)} links, NMOS channel {len(set(ch['n'].values()))} "
      f"tracks, PMOS channel {len(set(ch['p'].values()))} tracks, {len(JOIN)} joins, "
      f"{x_r + 5.0:.1f} x {y_tt + 1.0:.1f} um")
