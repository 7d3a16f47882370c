"""Draw velt's core (spice/core.spice): cstring, dec4 and compout, wired, tied and labelled.

python3 layout/core.py [OUT.gds]  (default build/layout/core.gds)

The kit's PCells (nmosHV, pmosHV, rppd, ptap1, ntap1) come from layout/pcell.py under the
kit's KLayout Python, one PCell a process; gdstk places them and draws the gate contacts, the
wires and the labels. Units are um. Metal1 joins device terminals, Metal2 runs horizontal
tracks, Metal3 runs vertical links.
"""
import os
import subprocess
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
CACHE = os.path.join(os.path.dirname(OUT) or ".", "pcells")

# name the kit's layers (layer, datatype) and their pin purposes
ACTIV, GATPOLY, CONT, NWELL, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}

lib = gdstk.Library("velt_core")
top = lib.new_cell("core")
cells = {}


def pcell(name, **params):
    """Return the kit's PCell NAME with PARAMS as a gdstk cell, made once, labels removed."""
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p")
    if key in cells:
        return cells[key]
    path = os.path.join(CACHE, key + ".gds")
    os.makedirs(CACHE, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "python3")
    args = [python, os.path.join(HERE, "pcell.py"), name, path]
    args += [f"{k}={v}" for k, v in params.items()]
    subprocess.run(args, check=True)
    found = [c for c in gdstk.read_gds(path).cells if c.name == key]
    if not found:
        sys.exit(f"core.py: {path} holds no cell {key}")
    cell = found[0]
    # drop the PCell's text: Magic would take 'sub!' and 'well' for net names
    cell.remove(*cell.labels)
    lib.add(cell)
    cells[key] = cell
    return cell


def place(cell, x, y):
    top.add(gdstk.Reference(cell, (x, y)))


def strip(name, x0, y0, length):
    """Place a tie strip (ptap1 or ntap1, 1 um wide) along x from (x0, y0)."""
    cell = pcell(name, w="1u", l=f"{length:.2f}u")
    top.add(gdstk.Reference(cell, (x0 + length, y0), rotation=1.5707963267948966))


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def box(layer, x, y, w, h):
    rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# size the via pads: 0.38 um wide, under the 0.39 um at which the wide-metal spacing starts,
# 0.42 um tall for Metal2's 0.144 um^2 minimum area
PX, PY = 0.38, 0.42


def via1(x, y):
    box(V1, x, y, 0.19, 0.19)
    box(M1, x, y, PX, PY)
    box(M2, x, y, PX, PY)


def via2(x, y):
    box(V2, x, y, 0.19, 0.19)
    box(M2, x, y, PX, PY)
    box(M3, x, y, PX, PY)


def label(layer, text, x, y, w=0.38, h=0.42):
    box(layer, x, y, w, h)
    box(PIN[layer], x, y, w, h)
    top.add(gdstk.Label(text, (x, y), layer=PIN[layer][0], texttype=PIN[layer][1]))


def gate_contact(xc, y_edge, length, down):
    """Extend a gate past its poly end at y_edge and contact it; return the Metal1 pad centre."""
    y = y_edge - 0.55 if down else y_edge + 0.55
    rect(GATPOLY, xc - length / 2, y_edge, xc + length / 2, y + (-0.25 if down else 0.25))
    box(CONT, xc, y, 0.16, 0.16)
    box(M1, xc, y, PX, PY)
    return y


def left_edge(nets, gap=0.9):
    """Assign each net's span [x0, x1] to the lowest free track; return {net: track}."""
    tracks, where = [], {}
    for net, (x0, x1) in sorted(nets.items(), key=lambda item: item[1][0]):
        for t, end in enumerate(tracks):
            if x0 > end + gap:
                tracks[t] = x1
                where[net] = t
                break
        else:
            tracks.append(x1)
            where[net] = len(tracks) - 1
    return where


def channel(pins, y0, pitch=0.7):
    """Draw Metal2 tracks from y0 up joining each net's pins {net: [x, ...]}; return {net: y}."""
    spans = {net: (min(xs), max(xs)) for net, xs in pins.items()}
    track = left_edge(spans)
    ys = {}
    for net, (x0, x1) in spans.items():
        y = y0 + pitch * track[net]
        rect(M2, x0, y - 0.1, x1, y + 0.1)
        ys[net] = y
    return ys


# ---- dec4: 30 transmission gates in one row, NMOS below and PMOS in one N-well above ----
# order the gates as the tree is read in order (left subtree, its gate, the right one's gate,
# right subtree), so that each mux output runs a short way to the gate that takes it
def tree(level, j):
    """Return the gates under the mux (level, j) in order: (a, z, on net, onb net)."""
    out = f"t{level}_{j}" if level < 3 else "dac"
    s, sb = f"b{level}", f"bb{level}"
    if level == 0:
        return [(f"in{2 * j}", out, sb, s), (f"in{2 * j + 1}", out, s, sb)]
    left, right = tree(level - 1, 2 * j), tree(level - 1, 2 * j + 1)
    a0 = f"t{level - 1}_{2 * j}"
    a1 = f"t{level - 1}_{2 * j + 1}"
    return left + [(a0, out, sb, s), (a1, out, s, sb)] + right


GATES = tree(3, 0)
PITCH = 3.0        # slot pitch: 1.28 um of NMOS diffusion, contacts and 1.7 um of space
# slots: an N-well tie column at each end and between groups of gates, so that every P+
# area in the well lies within 20 um of a tie (LU.a); the strip above the PMOS is 23 um away
GROUPS = [8, 7, 7, 8]
SLOTS = ["tie"]
for n in GROUPS:
    SLOTS += ["gate"] * n + ["tie"]
GX = [PITCH * s for s, kind in enumerate(SLOTS) if kind == "gate"]
TIE_X = [PITCH * s for s, kind in enumerate(SLOTS) if kind == "tie"]
NMOS_W, PMOS_W = 8.0, 16.0
SELECTS = ["b0", "bb0", "b1", "bb1", "b2", "bb2", "b3", "bb3"]
nmos = pcell("nmosHV", w="8u", l="0.6u", ng="1")    # dec4_gate xmn
pmos = pcell("pmosHV", w="16u", l="0.5u", ng="1")   # dec4_gate xmp

# place the rows: NMOS diffusion y 0..8; Metal2 select tracks below it and above the PMOS
n_sel_y = [-1.4 - 0.7 * t for t in range(8)]
ch_pins = {}
for i, (a, z, on, onb) in enumerate(GATES):
    x = GX[i]
    ch_pins.setdefault(a, []).append(x + 0.15)
    ch_pins.setdefault(z, []).append(x + 1.08)
ch_y = channel(ch_pins, 8.7)
y_ch_top = max(ch_y.values())
YP = max(y_ch_top + 1.0, 9.9)      # PMOS diffusion bottom; N-well 1 um below, 1.9 um from N+
p_sel_y = [YP + PMOS_W + 1.4 + 0.7 * t for t in range(8)]
y_ntap = p_sel_y[-1] + 1.0         # N-well tie strip, 1 um wide (NBL.a)

for i, (a, z, on, onb) in enumerate(GATES):
    x = GX[i]
    place(nmos, x, 0)
    place(pmos, x, YP)
    # join the NMOS and PMOS terminals across the channel, and each to its track
    rect(M1, x + 0.07, NMOS_W, x + 0.23, YP)
    rect(M1, x + 0.95, NMOS_W, x + 1.21, YP)
    via1(x + 0.15, ch_y[a])
    via1(x + 1.08, ch_y[z])
    # contact the gates and join them to their select tracks
    yn = gate_contact(x + 0.64, -0.18, 0.6, down=True)
    t = SELECTS.index(on)
    rect(M1, x + 0.54, yn, x + 0.74, n_sel_y[t])
    via1(x + 0.64, n_sel_y[t])
    yp = gate_contact(x + 0.59, YP + PMOS_W + 0.18, 0.5, down=False)
    t = SELECTS.index(onb)
    rect(M1, x + 0.49, yp, x + 0.69, p_sel_y[t])
    via1(x + 0.59, p_sel_y[t])

x_end = PITCH * (len(SLOTS) - 1) + 1.28
# one thick-oxide area over each row, one N-well over the PMOS row and its tie
rect(TGO, -0.27, -0.52, x_end + 0.27, NMOS_W + 0.52)
rect(TGO, -0.62, YP - 0.62, x_end + 0.62, YP + PMOS_W + 0.62)
rect(NWELL, -1.0, YP - 1.0, x_end + 1.0, y_ntap + 1.62)

# run the select tracks to the left end and join each NMOS track to its PMOS twin on Metal3
for t, net in enumerate(SELECTS):
    xl = -1.0 - 0.8 * t
    rect(M2, xl, n_sel_y[t] - 0.1, x_end, n_sel_y[t] + 0.1)
    rect(M2, xl, p_sel_y[t] - 0.1, x_end, p_sel_y[t] + 0.1)
    via2(xl, n_sel_y[t])
    via2(xl, p_sel_y[t])
    rect(M3, xl - 0.1, n_sel_y[t], xl + 0.1, p_sel_y[t])
    label(M2, net, x_end - 0.5, n_sel_y[t])
label(M2, "dac", 0.5 * (min(ch_pins["dac"]) + max(ch_pins["dac"])), ch_y["dac"])

# tie the substrate under the select tracks and the N-well above the PMOS row
y_ptap = n_sel_y[-1] - 1.6
x_right = x_end + 24.0
strip("ptap1", -10.0, y_ptap, x_right + 10.0)
strip("ntap1", 0, y_ntap, x_end)
# N-well tie columns in the tie slots, joined to the strip on Metal1
for x in TIE_X:
    place(pcell("ntap1", w="1u", l=f"{y_ntap - 0.3 - YP:.2f}u"), x + 0.1, YP)
    rect(M1, x + 0.18, y_ntap - 1.0, x + 1.02, y_ntap + 0.5)
label(M1, "vss", 1.0, y_ptap + 0.5)
label(M1, "vdd", 1.0, y_ntap + 0.5)

# ---- compout, right of dec4: each mirror output beside its cascode, PMOS above NMOS ----
XC = x_end + 6.0
# NMOS sink: 20u/10u output (xmn1) and 10u/2u cascode (xmn2), diffusion from y 0
place(pcell("nmosHV", w="20u", l="10u", ng="1"), XC, 0)
place(pcell("nmosHV", w="10u", l="2u", ng="1"), XC + 12.5, 0)
rect(TGO, XC - 0.27, -0.52, XC + 12.5 + 2.68 + 0.27, 20.52)
# join sn (xmn1 drain, xmn2 source)
rect(M1, XC + 10.45, 4.8, XC + 12.73, 5.2)
# tie the substrate left of the sink and join xmn1's source (vss) to it
place(pcell("ptap1", w="1u", l="20u"), XC - 2.5, 0)
rect(M1, XC - 2.5, y_ptap + 0.5, XC - 1.5, 1.0)
rect(M1, XC - 2.0, 10.0, XC + 0.23, 10.4)
# gates below: ng on xmn1, ncg on xmn2
y = gate_contact(XC + 5.34, -0.18, 10.0, down=True)
via1(XC + 5.34, y)
label(M2, "ng", XC + 5.34, y)
y = gate_contact(XC + 13.84, -0.18, 2.0, down=True)
via1(XC + 13.84, y)
label(M2, "ncg", XC + 13.84, y)

# PMOS source: 20u/4u output (xmp1) and 10u/2u cascode (xmp2), in their own N-well
YC = 22.5
place(pcell("pmosHV", w="20u", l="4u", ng="1"), XC, YC)
place(pcell("pmosHV", w="10u", l="2u", ng="1"), XC + 6.5, YC)
rect(TGO, XC - 0.62, YC - 0.62, XC + 6.5 + 2.68 + 0.62, YC + 20.62)
rect(NWELL, XC - 3.5, YC - 1.0, XC + 6.5 + 2.68 + 1.0, YC + 21.6)
# join sp (xmp1 drain, xmp2 source)
rect(M1, XC + 4.45, YC + 4.8, XC + 6.73, YC + 5.2)
# tie the N-well left of the source and join xmp1's source (vdd) to it and to dec4's tie
place(pcell("ntap1", w="1u", l="20u"), XC - 2.5, YC)
rect(M1, XC - 2.0, YC + 10.0, XC + 0.23, YC + 10.4)
rect(M1, x_end - 1.0, y_ntap, XC - 1.5, y_ntap + 1.0)
# gates above: pg on xmp1, pcg on xmp2
y = gate_contact(XC + 2.34, YC + 20.18, 4.0, down=False)
via1(XC + 2.34, y)
label(M2, "pg", XC + 2.34, y)
y = gate_contact(XC + 7.84, YC + 10.18, 2.0, down=False)
via1(XC + 7.84, y)
label(M2, "pcg", XC + 7.84, y)

# ---- cstring: 16 R2 units and a dummy at each end, side by side in one orientation ----
# units in series as a serpentine: c_k joins units k and k+1 at the top for odd k, at the
# bottom for even k; vl and vh end the string at the bottom. Each gap between units holds
# one Metal3 link down to the routing channel (x: 1.5 um off every dec4 input's link)
Y2 = max(y_ntap + 2.6, YC + 23.0)             # routing channel between dec4 and cstring
x_vl = XC + 12.5 + 2.53                      # xmn2 drain
x_vh = XC + 6.5 + 2.53                       # xmp2 drain
leaf_x = {a: GX[i] + 0.15 for i, (a, z, on, onb) in enumerate(GATES) if a.startswith("in")}
RP = 3.0                                      # unit pitch: 1 um body, 2 um gap
X0 = 26.65                                    # gap centres fall midway between dec4 links
unit = pcell("rppd", w="1u", l="15.295u")     # cstring xr1..xr16
gap_x = [X0 + RP * u + 2.0 for u in range(17)]
taps = {"in0": gap_x[0], "vh": gap_x[16]}
taps.update({f"in{k}": gap_x[k] for k in range(1, 16)})
pins2 = {net: [x] for net, x in taps.items()}
for net, x in leaf_x.items():
    pins2[net].append(x)
pins2["in0"].append(x_vl)
pins2["vh"].append(x_vh)
ch2_y = channel(pins2, Y2)
YR = max(ch2_y.values()) + 4.0                # unit body bottom
y_bot, y_top = YR - 0.28, YR + 15.295 + 0.28  # head contact rows
for u in range(18):
    place(unit, X0 + RP * u, YR)
# join the units: strap k between units k and k+1
for k in range(1, 16):
    y = y_top if k % 2 else y_bot
    x = X0 + RP * k
    rect(M1, x + 0.02, y - 0.15, x + RP + 0.98, y + 0.15)
# vl on unit 1's bottom, vh on unit 16's bottom, each out to its gap
rect(M1, gap_x[0], y_bot - 0.15, X0 + RP + 0.98, y_bot + 0.15)
rect(M1, X0 + RP * 16 + 0.02, y_bot - 0.15, gap_x[16], y_bot + 0.15)
# link each strap down to the channel, and each dec4 input and compout end up to it
for net, x in taps.items():
    k = 0 if net == "in0" else 16 if net == "vh" else int(net[2:])
    y = y_top if (0 < k < 16 and k % 2) else y_bot
    via1(x, y)
    via2(x, y)
    rect(M3, x - 0.1, ch2_y[net], x + 0.1, y)
    via2(x, ch2_y[net])
for net, x in leaf_x.items():
    via2(x, ch_y[net])
    rect(M3, x - 0.1, ch_y[net], x + 0.1, ch2_y[net])
    via2(x, ch2_y[net])
for net, x, y in (("in0", x_vl, 5.0), ("vh", x_vh, YC + 5.0)):
    via1(x, y)
    via2(x, y)
    rect(M3, x - 0.1, y, x + 0.1, ch2_y[net])
    via2(x, ch2_y[net])
label(M3, "vl", x_vl, 10.0, 0.2, 1.0)
label(M3, "vh", x_vh, YC + 10.0, 0.2, 1.0)

# tie the dummies' ends and the substrate below and above the string
for y in (YR - 2.6, YR + 15.295 + 1.6):
    strip("ptap1", -10.0, y, X0 + RP * 18 + 10.0)
for u in (0, 17):
    x = X0 + RP * u
    rect(M1, x + 0.02, YR - 2.1, x + 0.98, y_bot + 0.15)
    rect(M1, x + 0.02, y_top - 0.15, x + 0.98, YR + 15.295 + 2.1)

# join the string's ties to dec4's on a Metal3 spine at the left
xs = -9.0
for y in (y_ptap + 0.5, YR - 2.1, YR + 15.295 + 2.1):
    via1(xs, y)
    via2(xs, y)
rect(M3, xs - 0.5, y_ptap + 0.5, xs + 0.5, YR + 15.295 + 2.1)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
lib.write_gds(OUT)
print(f"core.py: wrote {OUT}, {len(GATES)} gates, {len(ch_pins)} dec4 channel nets on "
      f"{len(set(ch_y.values()))} tracks, {len(pins2)} string nets on "
      f"{len(set(ch2_y.values()))} tracks")
