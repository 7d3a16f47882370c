#!/usr/bin/env python3
"""Settling time of a transient"""

import argparse
import math
import os
import sys


class TraceError(ValueError):
    pass


def run_path(name):
    folder = os.environ.get("SIGNOFF_DIR", "")
    if folder and not os.path.isabs(name):
        return os.path.join(folder, name)
    return name


def read_trace(path, column=1):
    """Time and value columns of an ngspice wrdata file.

    wrdata writes each vector as a time and a value column: column 1 is the first vector's
    value, column 3 the second's."""
    times, values = [], []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}")

    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) < column + 1:
            raise TraceError(f"{path}:{number}: expected {column + 1} columns, got {line!r}")
        try:
            time, value = float(fields[column - 1]), float(fields[column])
        except ValueError:
            raise TraceError(f"{path}:{number}: not a number in {line!r}")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise TraceError(f"{path}:{number}: value is not finite")
        if times and time < times[-1]:
            raise TraceError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)

    if len(times) < 3:
        raise TraceError(f"{path}: fewer than three points")
    return times, values


def value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            share = (when - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise TraceError(f"time {when:g} s is past the end of the trace")


def edge_time(times, values, share=0.01):
    """Start of the edge in a source trace: the first time it leaves its first value by share of
    its whole swing (first to last value), interpolated between points."""
    swing = values[-1] - values[0]
    if swing == 0:
        raise TraceError("the edge trace has no edge")
    level = values[0] + share * swing
    for index in range(1, len(times)):
        if (values[index] - level) * (values[index - 1] - level) <= 0 and values[index] != values[index - 1]:
            part = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + part * (times[index] - times[index - 1])
    raise TraceError("the edge trace never crosses its 1 % level")


def settling_time(times, values, t0, band, final_time=None, hold_share=0.2):
    """Time from t0 until the trace last leaves final +- band.

    The final value is the trace's value at final_time (default: its last point). A trace
    that has not stayed in the band for the last hold_share of the record after t0 has not
    settled and raises."""
    if band <= 0:
        raise TraceError("band must be positive")
    end = times[-1] if final_time is None else final_time
    if not times[0] <= t0 < end:
        raise TraceError(f"t0 {t0:g} s lies outside the record")
    final = value_at(times, values, end)

    left = t0
    for index in range(1, len(times)):
        if times[index] <= t0 or times[index - 1] >= end:
            continue
        before = abs(values[index - 1] - final) - band
        after = abs(values[index] - final) - band
        if after > 0:
            left = max(left, times[index])
        elif before > 0:
            # crossing into the band between the two points
            share = before / (before - after)
            left = max(left, times[index - 1] + share * (times[index] - times[index - 1]))

    if left > end - hold_share * (end - t0):
        raise TraceError(f"never settles: still outside +-{band:g} at {left:g} s")
    return left - t0


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling time into a band around the final value")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--t0", type=float, help="edge time, s")
    start.add_argument("--edge", action="store_true",
                       help="take the edge time from the file's second vector (the source that steps)")
    parser.add_argument("--band", type=float, required=True, help="half width of the band, V")
    parser.add_argument("--final-time", type=float, help="time of the final value, s (default: last point)")
    parser.add_argument("--name", default="settle_us", help="figure name")
    parser.add_argument("files", nargs="+", help="wrdata files, relative to $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    failed = False
    for name in args.files:
        try:
            times, values = read_trace(run_path(name))
            t0 = args.t0
            if args.edge:
                t0 = edge_time(*read_trace(run_path(name), column=3))
                print(f"settle: {name}: edge at {t0 * 1e6:.6f} us")
            seconds = settling_time(times, values, t0, args.band, args.final_time)
        except TraceError as error:
            print(f"settle: error: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"settle: {name}: {len(times)} points")
        print(f"{args.name} = {seconds * 1e6:.6f}")
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
