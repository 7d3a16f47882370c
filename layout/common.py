"""The few drawing functions that velt's block scripts share (core.py, gstring.py, dec6.py, comp.py).

start(LIB, TOP, OUT) opens a gdstk library with one top cell; these functions then draw into that
cell. The kit's PCells come from layout/pcell.py under the kit's KLayout Python, one PCell a
process, cached beside the output. Units are um. Metal1 joins device terminals, Metal2 runs
horizontal tracks, Metal3 runs vertical links.
"""
import os
import subprocess
import sys
import tempfile

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))

# name the kit's layers (layer, datatype) and their pin purposes
ACTIV, GATPOLY, CONT, NWELL, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}

# size the via pads: 0.38 um wide, under the 0.39 um at which the wide-metal spacing starts,
# 0.42 um tall for Metal2's 0.144 um^2 minimum area
PX, PY = 0.38, 0.42

lib = None
top = None
cells = {}
CACHE = "."
OUT = None


def start(libname, topname, out):
    """Open the library LIBNAME with the top cell TOPNAME, to be written to OUT; return both."""
    global lib, top, CACHE, OUT
    lib = gdstk.Library(libname)
    top = lib.new_cell(topname)
    cells.clear()
    OUT = out
    CACHE = os.path.join(os.path.dirname(out) or ".", "pcells")
    return lib, top


def write():
    """Write the library to the OUT given to start()."""
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    lib.write_gds(OUT)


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
    # the kit's PCell library writes each preprocessed module to one fixed name in the temporary
    # folder and removes it after loading, so two drawings at once (core's and gstring's planted
    # faults in make test) can remove each other's file: each PCell process gets a folder of its own
    with tempfile.TemporaryDirectory(prefix="velt-pcell-") as tmp:
        subprocess.run(args, check=True, env=dict(os.environ, TMPDIR=tmp))
    found = [c for c in gdstk.read_gds(path).cells if c.name == key]
    if not found:
        sys.exit(f"common.py: {path} holds no cell {key}")
    cell = found[0]
    # drop the PCell's text: Magic would take 'sub!' and 'well' for net names
    cell.remove(*cell.labels)
    lib.add(cell)
    cells[key] = cell
    return cell


def place(cell, x, y, rotation=0):
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation))


def strip(name, x0, y0, length):
    """Place a tie strip (ptap1 or ntap1, 1 um wide) along x from (x0, y0)."""
    cell = pcell(name, w="1u", l=f"{length:.2f}u")
    top.add(gdstk.Reference(cell, (x0 + length, y0), rotation=1.5707963267948966))


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def box(layer, x, y, w, h):
    rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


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
