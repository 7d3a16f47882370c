#!/usr/bin/env python3
"""Bench times of a sign-off run"""
import argparse
import json
import os
import re
import statistics
import sys


class TimesError(ValueError):
    pass


def commands(folder):
    """The command files that signoff writes beside each tool's log (run.log.cmd, command.log.cmd)."""
    return [name for name in os.listdir(folder) if name.endswith(".log.cmd")]


def run_seconds(folder):
    """Wall time of one run: from its first command file to the last file written below it."""
    start = min(os.path.getmtime(os.path.join(folder, name)) for name in commands(folder))
    end = start
    for place, _, names in os.walk(folder):
        for name in names:
            path = os.path.join(place, name)
            if not os.path.islink(path):
                end = max(end, os.path.getmtime(path))
    return end - start


def collect(spec_folder):
    """{bench: [(run, seconds, kind)]} of a spec folder; kind is deck or command."""
    benches = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            run_folder = os.path.join(bench_folder, run)
            if not os.path.isdir(run_folder) or not commands(run_folder):
                continue
            kind = "command" if os.path.isfile(os.path.join(run_folder, "command.log.cmd")) else "deck"
            benches.setdefault(bench, []).append((run, run_seconds(run_folder), kind))
    return benches


def read_report(run_folder):
    path = os.path.join(run_folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise TimesError(f"{path}: {error.strerror}")
    except ValueError as error:
        raise TimesError(f"{path}: not JSON: {error}")
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise TimesError(f"{path}: no checks")
    return checks


def stage_seconds(checks, name):
    """Wall time of one check from report.json, None when it did not run."""
    check = checks.get(name)
    if check is None:
        return None
    seconds = check.get("seconds")
    if not isinstance(seconds, (int, float)) or seconds < 0:
        raise TimesError(f"report.json: check {name} has no time")
    return float(seconds)


def fault_runs(faults_folder):
    """Each planted fault's (and each clean check's) nested sign-off run.

    Returns [(name, wall seconds, cores, {bench: [(run, seconds, kind)]})]; the cores are the run's -j.
    """
    runs = []
    for name in sorted(os.listdir(faults_folder)):
        folder = os.path.join(faults_folder, name)
        command = os.path.join(folder, "run.log.cmd")
        if not os.path.isdir(folder) or not os.path.isfile(command):
            continue
        log = os.path.join(folder, "run.log")
        if not os.path.isfile(log):
            raise TimesError(f"{folder}: a command file and no run.log")
        with open(command) as handle:
            line = handle.read()
        match = re.search(r"(?:^|\s)-j\s+(\d+)(?:\s|$)", line)
        if not match:
            raise TimesError(f"{command}: no -j in the command line")
        spec = os.path.join(folder, "run", "spec")
        benches = collect(spec) if os.path.isdir(spec) else {}
        wall = os.path.getmtime(log) - os.path.getmtime(command)
        runs.append((name, wall, int(match.group(1)), benches))
    return runs


def core_minutes(benches):
    return sum(seconds for runs in benches.values() for _, seconds, _ in runs) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="each bench's run times from a sign-off run folder")
    parser.add_argument("run_folder", help="the run's folder, e.g. build/signoff/velt")
    parser.add_argument("--title", required=True, help="the run, named in the table's heading")
    parser.add_argument("--block", action="append", default=[],
                        help="the run folder of a drawn block's configuration of the same run "
                             "(build/signoff/NAME), once for each; listed check by check")
    args = parser.parse_args(argv)
    try:
        if not os.path.isdir(args.run_folder):
            raise TimesError(f"no folder {args.run_folder}")
        checks = read_report(args.run_folder)
        spec = os.path.join(args.run_folder, "spec")
        if "spec" not in checks or not os.path.isdir(spec):
            raise TimesError(f"{args.run_folder}: the run has no spec stage")
        benches = collect(spec)
        if not benches:
            raise TimesError(f"no runs under {spec}")
        spec_wall = stage_seconds(checks, "spec")

        # the fault stage, where the run planted faults
        fault_wall = stage_seconds(checks, "faults")
        faults_folder = os.path.join(args.run_folder, "faults")
        faults = fault_runs(faults_folder) if os.path.isdir(faults_folder) else []
        if checks.get("faults", {}).get("status") not in (None, "n/a") and not faults:
            raise TimesError(f"report.json has a fault stage and {faults_folder} holds no fault run")
        blocks = []
        for folder in args.block:
            if not os.path.isdir(folder):
                raise TimesError(f"no folder {folder}")
            block_checks = read_report(folder)
            ran = [(name, stage_seconds(block_checks, name)) for name in sorted(block_checks)
                   if block_checks[name].get("status") not in (None, "n/a")]
            blocks.append((os.path.basename(os.path.normpath(folder)), ran))
    except TimesError as error:
        print(f"bench_times: error: {error}", file=sys.stderr)
        return 2

    # the spec stage, one row a bench
    print("<!-- Generated by scripts/bench_times.py from a sign-off run folder; do not edit. -->")
    print("# Bench times")
    print()
    print(f"Wall time of each run of each bench in {args.title}, from the times of the files in each")
    print("run's folder (its first command file to the last file written). Every run is one ngspice or")
    print("one command on one core, so the sum of a bench's runs is its core time.")
    print()
    print(f"## Spec stage ({spec_wall:.0f} s wall)")
    print()
    print("| bench | runs | shortest, s | median, s | longest, s | longest run | core-minutes | kind |")
    print("|---|---|---|---|---|---|---|---|")
    for bench, runs in sorted(benches.items(), key=lambda item: -sum(run[1] for run in item[1])):
        seconds = [run[1] for run in runs]
        slowest = max(runs, key=lambda run: run[1])
        print(f"| {bench} | {len(runs)} | {min(seconds):.0f} | {statistics.median(seconds):.0f} | "
              f"{max(seconds):.0f} | {slowest[0]} | {sum(seconds) / 60:.1f} | {runs[0][2]} |")
    spec_total = core_minutes(benches)
    print()
    print(f"Spec stage: {spec_total:.0f} core-minutes.")

    # the fault stage, one row a nested run
    fault_total = 0.0
    if faults:
        print()
        heading = f"{fault_wall:.0f} s wall" if fault_wall is not None else "its wall time not in report.json"
        print(f"## Fault stage ({heading})")
        print()
        print("| run | cores | benches | wall, s | core-minutes of its runs |")
        print("|---|---|---|---|---|")
        for name, wall, cores, runs in faults:
            listed = ", ".join(f"{bench} ({len(items)})" for bench, items in sorted(runs.items())) or "none"
            minutes = core_minutes(runs)
            fault_total += minutes
            print(f"| {name} | {cores} | {listed} | {wall:.0f} | {minutes:.1f} |")
        print()
        print(f"Fault stage: {fault_total:.0f} core-minutes.")
    block_total = 0.0
    if blocks:
        print()
        print("## Configurations of the drawn blocks")
        print()
        print("Each drawn block's own configuration (signoff/NAME.toml), run before velt's; the time of")
        print("each check that ran, from its report.json.")
        print()
        print("| configuration | checks, s | all checks, s |")
        print("|---|---|---|")
        for name, ran in blocks:
            listed = ", ".join(f"{check} {seconds:.0f}" for check, seconds in ran)
            total = sum(seconds for _, seconds in ran)
            block_total += total / 60
            print(f"| {name} | {listed} | {total:.0f} |")
        print()
        print(f"Drawn blocks' configurations: {block_total:.1f} minutes of checks.")
    print()
    print(f"All runs together: {spec_total + fault_total + block_total:.0f} core-minutes"
          + (" (the blocks' checks counted at one core each)." if blocks else "."))
    return 0


if __name__ == "__main__":
    sys.exit(main())
