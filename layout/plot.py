"""Plot a drawn layout to a small PNG: plot.py IN.gds OUT.png ["TITLE"]

The top cell NAME is drawn by layout/NAME.py; the title names that script's commit (and says so
if the script differs from that commit), the block's area and TITLE, the words on what is where."""
import subprocess
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layers drawn, bottom to top: (layer, datatype), name, colour
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9"),
    ((1, 0), "Activ", "#2e7d32"),
    ((52, 0), "rppd body", "#8d6e63"),
    ((5, 0), "GatPoly", "#d32f2f"),
    ((8, 0), "Metal1", "#1565c0"),
    ((10, 0), "Metal2", "#f9a825"),
    ((30, 0), "Metal3", "#6a1b9a"),
]

gds, png = sys.argv[1], sys.argv[2]
what = sys.argv[3] if len(sys.argv) > 3 else "dec4 and compout below, cstring above"
top = gdstk.read_gds(gds).top_level()[0]
script = f"layout/{top.name}.py"

# name the commit of the script that drew the layout
commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", script],
                        capture_output=True, text=True).stdout.strip() or "uncommitted"
dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", script]).returncode
drawn_by = f"{script} at {commit}" + (" with changes" if dirty else "")

# flatten the top cell and draw each layer's polygons
polygons = top.get_polygons()
(x0, y0), (x1, y1) = top.bounding_box()
# size the figure to the block: 8 in wide, tall enough for its aspect, the legend and the title
height = min(9.0, max(2.6, 7.2 * (y1 - y0 + 4) / (x1 - x0 + 4) + 1.6))
fig, ax = plt.subplots(figsize=(8, height), dpi=100)
for (layer, datatype), name, colour in LAYERS:
    shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
    alpha = 0.35 if layer in (31, 10, 30) else 0.8
    ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                     alpha=alpha, label=name))
for text in top.labels:
    if text.texttype == 2:
        ax.annotate(text.text, text.origin, fontsize=5, color="black")
ax.set_xlim(x0 - 2, x1 + 2)
ax.set_ylim(y0 - 2, y1 + 2)
ax.set_aspect("equal")
ax.set_xlabel("x (um)")
ax.set_ylabel("y (um)")
area = (x1 - x0) * (y1 - y0)
ax.set_title(f"velt {top.name}: {what}\n{area:.0f} um^2 bounding box; {drawn_by}", fontsize=8)
ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=6)
fig.tight_layout()
fig.savefig(png, dpi=100)
print(f"plot.py: wrote {png} from {gds} ({drawn_by})")
