#!/usr/bin/env python3
"""Command bench flow: velt_ctrl through ORFS's stock flow for ihp-sg13g2, then sign-off timing.

Copies the RTL and this folder's configuration into a work folder outside the repository (the
run folder $SIGNOFF_DIR, or --dir), runs the flow there on two threads, times the final design
with OpenSTA at the kit's slow and at its fast Liberty corner, one OpenSTA run a corner, with a 5 %
derate, and counts the routing DRC violations and unrouted nets after detailed routing. Prints
slack_slow_ns, slack_fast_ns (worst of setup and hold, ns) and violations. Exits non-zero, and
prints no figure, when a step fails or a report or number is missing.

With --synth-only OUT it runs the flow's synthesis alone and copies its netlist to OUT (make
ctrl-netlist: the netlist of the whole-IP benches).
"""
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN_FILES = ["config.mk", "constraint.sdc", "post_cts.tcl", "make_tracks.tcl", "fastroute.tcl"]
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_LINE = re.compile(r"^VELT_STA setup=(\S+) hold=(\S+) unconstrained=(\d+)\s*$", re.M)
ROUTE_LINE = re.compile(r"^VELT_ROUTE nets=(\d+) unrouted=(\d+)\s*$", re.M)
DRT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def run(cmd, log, cwd, env=None):
    """Run a command, its output into log; raise on a non-zero exit."""
    with open(log, "w") as out:
        code = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise FlowError(f"{' '.join(map(str, cmd))} failed (exit {code}), see {log}")
    return pathlib.Path(log).read_text()


def number(text):
    """A finite float, or FlowError (OpenSTA prints 1e30 where nothing is timed)."""
    value = float(text)
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"slack {text} is not a timed figure")
    return value


def drc_count(report, route_log):
    """Routing DRC violations: the detailed router's report, checked against its log."""
    if not report.is_file():
        raise FlowError(f"missing {report}")
    in_report = sum(1 for line in report.read_text().splitlines() if line.strip().startswith("violation type:"))
    counts = DRT_LINE.findall(route_log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {route_log}")
    if int(counts[-1]) != in_report:
        raise FlowError(f"{report} lists {in_report} violations, the router's log {counts[-1]}")
    return in_report


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--synth-only", metavar="OUT", help="run the synthesis alone, copy its netlist to OUT")
    args = parser.parse_args()
    if not args.dir:
        sys.exit("flow: no run folder (set SIGNOFF_DIR or give --dir)")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not hold ORFS")
    rundir = pathlib.Path(args.dir).resolve()
    work = rundir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    (work / "design").mkdir(parents=True)
    started = time.monotonic()
    try:
        # Copy the RTL and the configuration into the work folder.
        for name in DESIGN_FILES:
            shutil.copy(FLOW / name, work / "design" / name)
        shutil.copy(ROOT / "rtl" / "velt_ctrl.sv", work / "design" / "velt_ctrl.sv")

        # Run the stock flow to the final design (or its synthesis alone), two threads.
        results = work / "results" / "ihp-sg13g2" / "velt_ctrl" / "base"
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={work}/design/config.mk",
             f"WORK_HOME={work}", "NUM_CORES=2", "synth" if args.synth_only else "finish"],
            rundir / "orfs.log", work)
        if args.synth_only:
            if not (results / "1_2_yosys.v").is_file():
                raise FlowError("the synthesis wrote no 1_2_yosys.v")
            shutil.copy(results / "1_2_yosys.v", args.synth_only)
            return
        reports = work / "reports" / "ihp-sg13g2" / "velt_ctrl" / "base"
        logs = work / "logs" / "ihp-sg13g2" / "velt_ctrl" / "base"
        for name in ["6_final.v", "6_final.sdc", "6_final.spef", "5_route.odb"]:
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")

        # Time the final design at each Liberty corner, one OpenSTA run a corner.
        slack = {}
        for corner, lib in CORNER_LIBS.items():
            env = dict(os.environ, VELT_LIB=f"{flow_home}/platforms/ihp-sg13g2/lib/{lib}",
                       VELT_RESULTS=str(results))
            text = run(["sta", "-no_splash", "-exit", str(FLOW / "sta.tcl")], rundir / f"sta_{corner}.log", work, env)
            found = STA_LINE.findall(text)
            if len(found) != 1:
                raise FlowError(f"no timing line in sta_{corner}.log")
            setup, hold, unconstrained = found[0]
            if int(unconstrained) != 0:
                raise FlowError(f"{unconstrained} endpoints untimed at the {corner} corner")
            slack[corner] = (number(setup), number(hold))

        # Count routing DRC violations and unrouted nets after detailed routing.
        env = dict(os.environ, VELT_RESULTS=str(results))
        text = run(["openroad", "-no_splash", "-exit", str(FLOW / "check_route.tcl")], rundir / "route_check.log", work, env)
        found = ROUTE_LINE.findall(text)
        if len(found) != 1 or int(found[0][0]) == 0:
            raise FlowError("no net count in route_check.log")
        unrouted = int(found[0][1])
        drc = drc_count(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    except (FlowError, OSError, ValueError) as err:
        sys.exit(f"flow: {err}")

    # Print the figures.
    for corner in CORNER_LIBS:
        setup, hold = slack[corner]
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"slack_slow_ns = {min(slack['slow']):.4f}")
    print(f"slack_fast_ns = {min(slack['fast']):.4f}")
    print(f"drc_violations = {drc}")
    print(f"unrouted_nets = {unrouted}")
    print(f"violations = {drc + unrouted}")
    print(f"flow_wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    main()
