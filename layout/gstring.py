"""Draw velt's global string (spice/gstring.spice): 64 R1 units, dummies, straps and tap links.

python3 layout/gstring.py [OUT.gds]  (default build/layout/gstring.gds)

The 64 units (rppd 4 um x 15.16 um, the kit's PCell) stand side by side in one orientation at a
6.0 um pitch, with a dummy unit at each end, joined as a serpentine: unit k runs from tap k-1 to
tap k, the taps of odd k join the tops of units k and k+1, those of even k their bottoms, so
vrefl (t0) and vrefh (t64) end the string at the bottom. Every tap comes down a Metal3 link in
the gap right of its unit to a pin on the bottom edge, at the same 6.0 um pitch as the 6-bit
trees' inputs (layout/dec6.py): tap k at x = 6 k + 5. Units are um.
"""
import sys

from common import M1, M3, label, pcell, place, rect, start, strip, via1, via2, write

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gstring.gds"
lib, top = start("velt_gstring", "gstring", OUT)

# one unit: rppd w=4u l=15.16u, 1.000 kohm at typ (spice/gstring.spice); its heads' Metal1
# contact rows lie 0.13 to 0.43 um outside the body, across x 0.02..3.98
W, L = 4.0, 15.16
RP = 6.0                          # unit pitch: 4 um body, 2 um gap for the tap link
N = 64                            # units; slot 0 and slot N + 1 hold the dummies
unit = pcell("rppd", w="4u", l="15.16u")
y_bot, y_top = -0.28, L + 0.28    # head contact rows' centres


def ux(s):
    """Left edge of the body in slot s (0 and N + 1 are the dummies)."""
    return RP * s


def gap(k):
    """Centre of the gap right of slot k, where tap k comes down (t0 = vrefl, tN = vrefh)."""
    return RP * k + W + 1.0


for s in range(N + 2):
    place(unit, ux(s), 0)

# straps: tap k joins unit k and unit k + 1, at the top for odd k, at the bottom for even k.
# Each strap is 1 um of Metal1 beyond the contact row, so that its resistance (under 0.5 ohm
# across the gap, alike for every unit) is a small and equal part of each 1 kohm step.
SW = 1.0


def strap(x0, x1, at_top):
    if at_top:
        rect(M1, x0, y_top - 0.15, x1, y_top + 0.15 + SW)
    else:
        rect(M1, x0, y_bot - 0.15 - SW, x1, y_bot + 0.15)


for k in range(1, N):
    strap(ux(k) + 0.02, ux(k + 1) + W - 0.02, at_top=bool(k % 2))
# the string's ends: unit 1's bottom out to gap 0 (vrefl), unit N's bottom out to gap N (vrefh)
strap(gap(0) - 0.19, ux(1) + W - 0.02, at_top=False)
strap(ux(N) + 0.02, gap(N) + 0.19, at_top=False)

# tap links: a via stack on the strap at the gap's centre, Metal3 down to the pin row
Y_PIN = y_bot - 0.15 - SW - 3.4
for k in range(N + 1):
    at_top = 0 < k < N and k % 2 == 1
    y = y_top + SW / 2 if at_top else y_bot - SW / 2
    x = gap(k)
    via1(x, y)
    via2(x, y)
    rect(M3, x - 0.1, Y_PIN, x + 0.1, y)
    name = "vrefl" if k == 0 else "vrefh" if k == N else f"t{k}"
    label(M3, name, x, Y_PIN + 0.5, 0.2, 1.0)

# substrate ties below and above the string; each dummy's heads tied to them
y_sub_bot = y_bot - 0.15 - SW - 1.7
y_sub_top = y_top + 0.15 + SW + 0.7
x_end = ux(N + 1) + W
for y in (y_sub_bot, y_sub_top):
    strip("ptap1", -1.0, y, x_end + 2.0)
for s in (0, N + 1):
    x = ux(s)
    rect(M1, x + 0.02, y_sub_bot + 0.5, x + W - 0.02, y_bot + 0.15)
    rect(M1, x + 0.02, y_top - 0.15, x + W - 0.02, y_sub_top + 0.5)
# join the two strips at the left on Metal1, beside the dummy
rect(M1, -1.0, y_sub_bot, -0.4, y_sub_top + 1.0)
label(M1, "vss", x_end / 2, y_sub_bot + 0.5)

write()
print(f"gstring.py: wrote {OUT}, {N} units and 2 dummies at {RP} um, taps at x = {RP} k + "
      f"{W + 1.0}")
