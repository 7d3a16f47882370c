#!/usr/bin/env python3
"""Worst gate and drain voltages of the MOS devices"""

import argparse
import glob
import os
import sys


class ShowError(ValueError):
    pass


def parse_show(text):
    """Map each MOS device of an ngspice 'show all' listing to its vgs and vds."""
    devices = {}
    names = None
    in_mos = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if line[:1] != " " or fields[0].endswith(":"):
            # a model heading such as ' PSP103VA: ...' opens a block of that kind
            in_mos = fields[0].rstrip(":").upper().startswith("PSP")
            names = None
            continue
        if fields[0] == "device":
            names = fields[1:] if in_mos else None
            if names is not None:
                for name in names:
                    devices.setdefault(name, {})
            continue
        if names is None or fields[0] not in ("vgs", "vds"):
            continue
        values = fields[1:]
        if len(values) != len(names):
            raise ShowError(f"{fields[0]}: {len(values)} values for {len(names)} devices")
        for name, value in zip(names, values):
            try:
                devices[name][fields[0]] = float(value)
            except ValueError:
                raise ShowError(f"{name}: {fields[0]} is not a number: {value!r}")

    if not devices:
        raise ShowError("no MOS device in the listing")
    for name, values in devices.items():
        if set(values) != {"vgs", "vds"}:
            raise ShowError(f"{name}: vgs or vds missing")
    return devices


def worst(devices):
    """Largest |vgs|, |vgd| and |vds| with the device that has each."""
    table = {}
    for name, values in devices.items():
        vgs, vds = values["vgs"], values["vds"]
        for key, volts in (("vgs", vgs), ("vgd", vgs - vds), ("vds", vds)):
            if key not in table or abs(volts) > table[key][0]:
                table[key] = (abs(volts), name)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst MOS terminal voltages from 'show all' listings")
    parser.add_argument("pattern", help="listing files, a glob relative to $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = sorted(glob.glob(os.path.join(folder, args.pattern)))
    if not paths:
        print(f"stress: error: no file matches {args.pattern}", file=sys.stderr)
        return 2

    overall = {}
    for path in paths:
        try:
            with open(path) as handle:
                table = worst(parse_show(handle.read()))
        except (OSError, ShowError) as error:
            print(f"stress: error: {path}: {error}", file=sys.stderr)
            return 2
        print(f"stress: {os.path.basename(path)}: " +
              ", ".join(f"{key} {volts:.3f} V ({name})" for key, (volts, name) in table.items()))
        for key, entry in table.items():
            if key not in overall or entry[0] > overall[key][0]:
                overall[key] = entry

    for key in ("vgs", "vgd", "vds"):
        print(f"{key}_max_v = {overall[key][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
