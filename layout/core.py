"""Draw velt's core (spice/core.spice): cstring, dec4 and compout, wired, tied and labelled.

python3 layout/core.py [OUT.gds]  (default build/layout/core.gds)

The kit's PCells (nmosHV, pmosHV, rppd, ptap1, ntap1) come from layout/pcell.py under the
kit's KLayout Python, one PCell a process; gdstk places them and draws the gate contacts, the
wires and the labels with the drawing functions of layout/common.py. Units are um.
"""
import sys

from common import (CONT, GATPOLY, M1, M2, M3, NWELL, TGO, channel, gate_contact, label,
                    pcell, place, rect, start, strip, via1, via2, write)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
lib, top = start("velt_core", "core", OUT)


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

write()
print(f"core.py: wrote {OUT}, {len(GATES)} gates, {len(ch_pins)} dec4 channel nets on "
      f"{len(set(ch_y.values()))} tracks, {len(pins2)} string nets on "
      f"{len(set(ch2_y.values()))} tracks")
