#!/usr/bin/env python3
"""Command bench ctrl: velt_ctrl's self-checking bench in Icarus.

Compiles rtl/velt_ctrl.sv and tb/velt_ctrl_tb.sv with iverilog -g2012 in the run folder
($SIGNOFF_DIR, or --dir), runs the bench with vvp and prints `failures = N` from the bench's end
line. Exits non-zero, printing no figure, when the compile or the run fails or the end line is
missing or garbled.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
END = re.compile(r"^CTRL_TB_END checks=(\d+) mismatches=(\d+) unknown=(\d+) failures=(\d+)\s*$")


def parse_end(text):
    """Return (checks, mismatches, unknown, failures) from the bench's last end line, or None."""
    found = None
    for line in text.splitlines():
        match = END.match(line.strip())
        if match:
            found = tuple(int(g) for g in match.groups())
    if found is None:
        return None
    checks, mismatches, unknown, failures = found
    if checks == 0 or failures != mismatches + unknown:
        return None
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "velt_ctrl.sv"))
    parser.add_argument("--tb", default=str(ROOT / "tb" / "velt_ctrl_tb.sv"))
    args = parser.parse_args()
    if not args.dir:
        sys.exit("ctrl_bench: no run folder (set SIGNOFF_DIR or give --dir)")
    run = pathlib.Path(args.dir)
    run.mkdir(parents=True, exist_ok=True)

    # Compile the RTL and the bench.
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-o", str(run / "velt_ctrl_tb.vvp"), args.rtl, args.tb]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    (run / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"ctrl_bench: iverilog failed (exit {result.returncode})")

    # Run the bench.
    result = subprocess.run(["vvp", "-n", str(run / "velt_ctrl_tb.vvp")], capture_output=True, text=True, cwd=run)
    (run / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"ctrl_bench: vvp failed (exit {result.returncode})")

    # Parse the end line and print the figure.
    end = parse_end(result.stdout)
    if end is None:
        sys.stderr.write(result.stdout[-2000:])
        sys.exit("ctrl_bench: the bench's end line is missing or garbled")
    checks, mismatches, unknown, failures = end
    print(f"checks = {checks}")
    print(f"mismatches = {mismatches}")
    print(f"unknown_after_reset = {unknown}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
