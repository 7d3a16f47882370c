#!/usr/bin/env python3
"""Convert velt_ctrl's synthesised Verilog netlist into a stand-alone SPICE subcircuit.

Reads the gate-level netlist that the flow's synthesis writes (one flat module of the kit's
standard cells), writes `.subckt TOP <ports, buses MSB first as bit names d9 .. d0> vddd vss`
with one instance per cell on the kit's standard-cell SPICE subcircuits, their supply pins VDD
and VSS on vddd and vss, followed by the subcircuits it uses, copied from the kit's
sg13g2_stdcell.spice so that the file stands alone. Those cells may hold only the kit's
sg13_lv_nmos and sg13_lv_pmos devices, the models that the simulation's header loads from
cornerMOSlv.lib; a cell with another device, a cell missing from the kit's file, a pin
that the cell lacks, a constant on a pin or a line that is not understood stops the conversion.
"""
import argparse
import os
import pathlib
import re
import sys

LV_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUPPLY_PINS = {"VDD": "vddd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,:;=]")


class NetlistError(Exception):
    pass


def read_kit_cells(text):
    """Map each subcircuit of the kit's SPICE file to (pins, lines from .subckt to .ends)."""
    cells = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if words and words[0].lower() == ".subckt":
            name, pins, body = words[1], words[2:], [lines[i]]
            i += 1
            while i < len(lines) and not lines[i].split()[:1] == [".ends"]:
                body.append(lines[i])
                i += 1
            if i == len(lines):
                raise NetlistError(f"kit subcircuit {name} has no .ends")
            body.append(lines[i])
            cells[name] = (pins, body)
        i += 1
    return cells


def devices_of(body):
    """Models used by the device lines of one kit subcircuit (the last word before parameters)."""
    models = set()
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        if not plain:
            raise NetlistError(f"kit device line not understood: {line}")
        models.add(plain[-1])
    return models


def strip_comments(text):
    """Remove Verilog comments and attributes."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokens(text):
    """Split Verilog into tokens; any character that forms no token is an error."""
    out, pos = [], 0
    for match in TOKEN.finditer(text):
        if text[pos:match.start()].strip():
            raise NetlistError(f"netlist text not understood: {text[pos:match.start()].strip()[:40]}")
        out.append(match.group())
        pos = match.end()
    if text[pos:].strip():
        raise NetlistError(f"netlist text not understood: {text[pos:].strip()[:40]}")
    return out


def statements(toks):
    """Group tokens into statements ending in ';' (module header included)."""
    out, cur = [], []
    for tok in toks:
        if tok == "endmodule":
            if cur:
                raise NetlistError("statement not closed before endmodule")
            out.append(["endmodule"])
            continue
        cur.append(tok)
        if tok == ";":
            out.append(cur[:-1])
            cur = []
    if cur:
        raise NetlistError("netlist ends inside a statement")
    return out


def name_of(tok):
    return tok[1:] if tok.startswith("\\") else tok


def parse_bit(toks, widths):
    """One bit: NAME, NAME[i]; returns (name, index or None). Constants and slices are errors."""
    if not toks:
        return None
    if re.match(r"\d+'", toks[0]):
        raise NetlistError(f"constant {toks[0]} on a pin: the synthesis must tie it with a tie cell")
    name = name_of(toks[0])
    if len(toks) == 1:
        if widths.get(name, (None,))[0] is not None:
            raise NetlistError(f"whole bus {name} on a one-bit pin")
        return (name, None)
    if len(toks) == 4 and toks[1] == "[" and toks[2].isdigit() and toks[3] == "]":
        return (name, int(toks[2]))
    raise NetlistError(f"pin connection not understood: {' '.join(toks)}")


def parse_verilog(text, top):
    """Parse a flat structural module: ports (in order), bus ranges, instances, assigns."""
    stmts = statements(tokens(strip_comments(text)))
    module = None
    ports, widths, direction, instances, assigns = [], {}, {}, [], []
    for st in stmts:
        if st[0] == "module":
            if module is not None:
                raise NetlistError("more than one module in the netlist")
            module = name_of(st[1])
            if st[2] != "(" or st[-1] != ")":
                raise NetlistError("module header not understood")
            ports = [name_of(t) for t in st[3:-1] if t != ","]
        elif st[0] == "endmodule":
            continue
        elif module is None:
            raise NetlistError(f"text outside a module: {' '.join(st)[:40]}")
        elif st[0] in ("input", "output", "wire", "inout"):
            if st[0] == "inout":
                raise NetlistError("inout ports are not supported")
            rng, rest = (None, st[1:])
            if rest and rest[0] == "[":
                if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
                    raise NetlistError(f"range not understood: {' '.join(st)}")
                rng, rest = (int(rest[1]), int(rest[3])), rest[5:]
            for tok in rest:
                if tok == ",":
                    continue
                name = name_of(tok)
                widths[name] = rng if rng else (None, None)
                if st[0] != "wire":
                    direction[name] = st[0]
        elif st[0] == "assign":
            if "=" not in st:
                raise NetlistError(f"assign not understood: {' '.join(st)}")
            k = st.index("=")
            assigns.append((parse_bit(st[1:k], widths), parse_bit(st[k + 1:], widths)))
        else:
            if len(st) < 4 or st[2] != "(" or st[-1] != ")":
                raise NetlistError(f"statement not understood: {' '.join(st)[:60]}")
            cell, inst, conns = name_of(st[0]), name_of(st[1]), {}
            body, i = st[3:-1], 0
            while i < len(body):
                if body[i] == ",":
                    i += 1
                    continue
                if body[i] != "." or body[i + 2] != "(":
                    raise NetlistError(f"instance {inst}: only named pin connections are supported")
                pin, depth, j = body[i + 1], 1, i + 3
                while depth:
                    if j >= len(body):
                        raise NetlistError(f"instance {inst}: pin {pin} not closed")
                    depth += {"(": 1, ")": -1}.get(body[j], 0)
                    j += 1
                if pin in conns:
                    raise NetlistError(f"instance {inst}: pin {pin} connected twice")
                conns[pin] = parse_bit(body[i + 3:j - 1], widths)
                i = j
            instances.append((cell, inst, conns))
    if module is None:
        raise NetlistError("no module in the netlist")
    if module != top:
        raise NetlistError(f"module {module}, expected {top}")
    for port in ports:
        if port not in direction:
            raise NetlistError(f"port {port} has no direction")
    return ports, widths, instances, assigns


def spice_name(name, index):
    """A SPICE-safe net name."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if index is None else f"{base}_{index}"


def convert(verilog_text, kit_text, top="velt_ctrl", source="build/ctrl/velt_ctrl.v"):
    """Return the SPICE text for the netlist."""
    ports, widths, instances, assigns = parse_verilog(verilog_text, top)
    kit = read_kit_cells(kit_text)

    # Name the port bits: buses MSB first as NAMEi, then the supplies.
    pin_list, net = [], {}
    for port in ports:
        msb, lsb = widths[port]
        bits = [None] if msb is None else list(range(msb, lsb - 1, -1) if msb >= lsb else range(msb, lsb + 1))
        for b in bits:
            label = port if b is None else f"{port}{b}"
            net[(port, b)] = label
            pin_list.append(label)
    pin_list += ["vddd", "vss"]
    used = set(pin_list)

    # Merge the nets that assigns join (a port keeps its own name).
    alias = {}
    for lhs, rhs in assigns:
        if lhs is None or rhs is None:
            raise NetlistError("empty side of an assign")
        a, b = alias.get(lhs, lhs), alias.get(rhs, rhs)
        if a in net and b in net:
            raise NetlistError(f"assign joins two ports {a[0]} and {b[0]}")
        keep, drop = (a, b) if a in net else (b, a)
        for k, v in list(alias.items()):
            if v == drop:
                alias[k] = keep
        alias[drop] = keep

    def net_of(bit):
        bit = alias.get(bit, bit)
        if bit not in net:
            label = spice_name(*bit)
            while label in used:
                label += "_n"
            net[bit] = label
            used.add(label)
        return net[bit]

    # Write one instance per cell, pins in the kit subcircuit's order.
    lines, cells_used, names, floating = [], [], set(), 0
    for cell, inst, conns in instances:
        if cell not in kit:
            raise NetlistError(f"cell {cell} (instance {inst}) is not in the kit's SPICE file")
        pins = kit[cell][0]
        extra = set(conns) - set(pins)
        if extra:
            raise NetlistError(f"instance {inst}: cell {cell} has no pin {', '.join(sorted(extra))}")
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                if pin in conns:
                    raise NetlistError(f"instance {inst}: supply pin {pin} connected in the netlist")
                nodes.append(SUPPLY_PINS[pin])
            elif conns.get(pin) is None:
                floating += 1
                nodes.append(f"nc_{floating}")
            else:
                nodes.append(net_of(conns[pin]))
        label = "x" + spice_name(inst, None)
        while label.lower() in names:
            label += "_i"
        names.add(label.lower())
        lines.append(f"{label} {' '.join(nodes)} {cell}")
        if cell not in cells_used:
            cells_used.append(cell)
    if not lines:
        raise NetlistError("the netlist has no cell instances")

    # Check that every port bit reaches a cell, and copy the cells' subcircuits.
    reached = {n for line in lines for n in line.split()[1:-1]}
    for label in pin_list[:-2]:
        if label not in reached:
            raise NetlistError(f"port bit {label} reaches no cell")
    out = [
        f"* generated by scripts/ctrl_netlist.py from {source}: do not edit",
        f"* {top}: the synthesised netlist on the kit's standard cells, supplies vddd and vss; the",
        "* subcircuits below are copied from the kit's sg13g2_stdcell.spice and use only",
        "* sg13_lv_nmos and sg13_lv_pmos (the models of cornerMOSlv.lib)",
        f".subckt {top} {' '.join(pin_list)}",
        *lines,
        f".ends {top}",
    ]
    for cell in sorted(cells_used):
        models = devices_of(kit[cell][1])
        if not models <= LV_DEVICES:
            raise NetlistError(f"cell {cell} uses {', '.join(sorted(models - LV_DEVICES))}, not only lv MOS")
        out += ["", f"* kit cell {cell}", *kit[cell][1]]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="synthesised Verilog netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="velt_ctrl")
    parser.add_argument("--kit-spice", default=None, help="the kit's sg13g2_stdcell.spice")
    args = parser.parse_args()
    kit_spice = args.kit_spice
    if kit_spice is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("ctrl_netlist: PDK_ROOT is not set")
        kit_spice = str(pathlib.Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
    try:
        text = convert(pathlib.Path(args.netlist).read_text(), pathlib.Path(kit_spice).read_text(),
                       args.top, args.netlist)
    except (NetlistError, OSError) as err:
        sys.exit(f"ctrl_netlist: {err}")
    pathlib.Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
