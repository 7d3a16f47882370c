"""Draw velt's 6-bit tap tree (spice/dec6.spice): 126 transmission gates, wired, tied and labelled.

python3 layout/dec6.py [OUT.gds]  (default build/layout/dec6.gds)

One row of gates, NMOS below and PMOS in one N-well above, as dec4 in layout/core.py. The 64
inputs leave the top edge at the global string's tap pitch of 6.0 um, in0..in63 left to right;
out leaves the bottom edge toward the core. The kit's PCells come from layout/pcell.py, one
PCell a process; gdstk draws the rest with the drawing functions of layout/common.py. Units are um.
"""
import sys

from common import (M1, M2, M3, NWELL, TGO, channel, gate_contact, label, pcell, place, rect,
                    start, strip, via1, via2, write)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dec6.gds"
lib, top = start("velt_dec6", "dec6", OUT)


# order the gates as the tree is read in order (left subtree, its gate, the right one's gate,
# right subtree): leaf muxes and inner muxes then alternate, and each mux output runs a short
# way to the gate that takes it
def tree(level, j):
    """Return the gates under the mux (level, j) in order: (a, z, on net, onb net)."""
    out = f"t{level}_{j}" if level < 5 else "out"
    s, sb = f"b{level}", f"bb{level}"
    if level == 0:
        return [(f"in{2 * j}", out, sb, s), (f"in{2 * j + 1}", out, s, sb)]
    left, right = tree(level - 1, 2 * j), tree(level - 1, 2 * j + 1)
    a0 = f"t{level - 1}_{2 * j}"
    a1 = f"t{level - 1}_{2 * j + 1}"
    return left + [(a0, out, sb, s), (a1, out, s, sb)] + right


GATES = tree(5, 0)
# period of 12 um, two input pitches: a leaf mux (inputs 2k and 2k+1), the inner mux that
# follows it in order, and an N-well tie column, so that every period is drawn alike and every
# P+ area in the well lies within 6 um of a tie (LU.a); gates 2.46 um apart (1.18 um between
# diffusions), the tie 1.17 um from the diffusions on either side
PERIOD = 12.0
SLOT = [0.0, 2.46, 4.92, 7.38]
TIE = 9.83
# the pins sit 6.0 um apart and the leaf gates 2.46 um: each input drops on Metal3 and jogs
# 1.77 um on Metal2 to its gate, leftward for odd inputs and rightward for even ones, so the
# wire from every input is the same length
JOG = (6.0 - SLOT[1]) / 2
GX0 = JOG - 0.15                 # first gate's origin: pin of input i at x = 6.0 i
GX = [GX0 + PERIOD * (i // 4) + SLOT[i % 4] for i in range(len(GATES))]
# a tie before each period, and one after the last leaf mux
TIE_X = [GX0 - PERIOD + TIE + PERIOD * k for k in range((len(GATES) + 3) // 4)]
TIE_X.append(GX[-1] + 1.28 + TIE - SLOT[3] - 1.28)
NMOS_W, PMOS_W = 8.0, 16.0
SELECTS = [n for k in range(6) for n in (f"b{k}", f"bb{k}")]
nmos = pcell("nmosHV", w="8u", l="0.6u", ng="1")    # dec6_gate xmn
pmos = pcell("pmosHV", w="16u", l="0.5u", ng="1")   # dec6_gate xmp

# place the rows: NMOS diffusion y 0..8; Metal2 select tracks below it and above the PMOS;
# the inner nets on a channel between the rows, the inputs' jogs on one row above it
n_sel_y = [-1.4 - 0.7 * t for t in range(len(SELECTS))]
ch_pins = {}
for i, (a, z, on, onb) in enumerate(GATES):
    x = GX[i]
    if not a.startswith("in"):
        ch_pins.setdefault(a, []).append(x + 0.15)
    ch_pins.setdefault(z, []).append(x + 1.08)
ch_y = channel(ch_pins, 8.7)
y_jog = max(ch_y.values()) + 0.7
YP = max(y_jog + 1.0, 9.9)         # PMOS diffusion bottom; N-well 1 um below, 1.9 um from N+
p_sel_y = [YP + PMOS_W + 1.4 + 0.7 * t for t in range(len(SELECTS))]
y_ntap = p_sel_y[-1] + 1.0         # N-well tie strip, 1 um wide (NBL.a)
y_top = y_ntap + 2.6               # top edge: the input pins, clear of the N-well

for i, (a, z, on, onb) in enumerate(GATES):
    x = GX[i]
    place(nmos, x, 0)
    place(pmos, x, YP)
    # join the NMOS and PMOS terminals across the channel, and each to its track
    rect(M1, x + 0.07, NMOS_W, x + 0.23, YP)
    rect(M1, x + 0.95, NMOS_W, x + 1.21, YP)
    via1(x + 1.08, ch_y[z])
    if a.startswith("in"):
        # the input: Metal3 from its pin at the top edge, a jog on Metal2 to the gate
        k = int(a[2:])
        xp = 6.0 * k
        via1(x + 0.15, y_jog)
        rect(M2, xp, y_jog - 0.1, x + 0.15, y_jog + 0.1)
        via2(xp, y_jog)
        rect(M3, xp - 0.1, y_jog, xp + 0.1, y_top)
        label(M3, a, xp, y_top - 0.5)
    else:
        via1(x + 0.15, ch_y[a])
    # contact the gates and join them to their select tracks
    yn = gate_contact(x + 0.64, -0.18, 0.6, down=True)
    t = SELECTS.index(on)
    rect(M1, x + 0.54, yn, x + 0.74, n_sel_y[t])
    via1(x + 0.64, n_sel_y[t])
    yp = gate_contact(x + 0.59, YP + PMOS_W + 0.18, 0.5, down=False)
    t = SELECTS.index(onb)
    rect(M1, x + 0.49, yp, x + 0.69, p_sel_y[t])
    via1(x + 0.59, p_sel_y[t])

x_beg = min(TIE_X)
x_end = max(TIE_X) + 1.0
# one thick-oxide area over each row, one N-well over the PMOS row and its ties
rect(TGO, GX[0] - 0.27, -0.52, GX[-1] + 1.28 + 0.27, NMOS_W + 0.52)
rect(TGO, x_beg - 0.62, YP - 0.62, x_end + 0.62, YP + PMOS_W + 0.62)
rect(NWELL, x_beg - 1.0, YP - 1.0, x_end + 1.0, y_ntap + 1.62)

# run the select tracks to the left end and join each NMOS track to its PMOS twin on Metal3
for t, net in enumerate(SELECTS):
    xl = x_beg - 1.5 - 0.8 * t
    rect(M2, xl, n_sel_y[t] - 0.1, x_end, n_sel_y[t] + 0.1)
    rect(M2, xl, p_sel_y[t] - 0.1, x_end, p_sel_y[t] + 0.1)
    via2(xl, n_sel_y[t])
    via2(xl, p_sel_y[t])
    rect(M3, xl - 0.1, n_sel_y[t], xl + 0.1, p_sel_y[t])
    label(M2, net, x_end - 0.5, n_sel_y[t])

# tie the substrate under the select tracks and the N-well above the PMOS row
y_ptap = n_sel_y[-1] - 1.6
x_left = x_beg - 1.5 - 0.8 * len(SELECTS)
strip("ptap1", x_left, y_ptap, x_end + 2.0 - x_left)
strip("ntap1", x_beg, y_ntap, x_end - x_beg)
# N-well tie columns, joined to the strip on Metal1
for x in TIE_X:
    place(pcell("ntap1", w="1u", l=f"{y_ntap - 0.3 - YP:.2f}u"), x, YP)
    rect(M1, x + 0.08, y_ntap - 1.0, x + 0.92, y_ntap + 0.5)
label(M1, "vss", x_beg + 1.0, y_ptap + 0.5)
label(M1, "vdd", x_beg + 1.0, y_ntap + 0.5)

# out: from its channel track down to the bottom edge on Metal3, toward the core
xo = 0.5 * (min(ch_pins["out"]) + max(ch_pins["out"]))
via2(xo, ch_y["out"])
y_bottom = y_ptap - 1.5
rect(M3, xo - 0.1, y_bottom, xo + 0.1, ch_y["out"])
label(M3, "out", xo, y_bottom + 0.5)

write()
print(f"dec6.py: wrote {OUT}, {len(GATES)} gates, {len(TIE_X)} tie columns, "
      f"{len(ch_pins)} channel nets on {len(set(ch_y.values()))} tracks, "
      f"{x_end - x_left:.1f} x {y_top - y_bottom:.1f} um")
