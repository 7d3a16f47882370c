#!/usr/bin/env python3
"""velt datasheet"""

import argparse
import csv
import json
import math
import os
import pathlib
import re
import shutil
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import dnl
import gradient
import plot
import results_table
import settle

ROOT = pathlib.Path(__file__).resolve().parents[1]
VREFL, VREFH = 0.5, 2.5
LSB_V = (VREFH - VREFL) / 1024
FIGSIZE, DPI = (6.4, 4.0), 100

# views of the rows: the locked rows and the README's View column; {core} names the drawn blocks
# that the run simulated from their extraction ("core, gstring and dec6 extracted") or says that
# the core was on its schematic
PATH = "velt_path on transistors, {core}, other blocks schematic"
MACRO = "velt: velt_ctrl synthesised on the kit's standard cells, velt_analog on transistors, {core}, other blocks schematic"
ANALOG = "velt_analog (below the latch) on transistors, {core}, other blocks schematic"
RESIDUE = "schematic, velt_path rebuilt from its blocks (the core's parts included) with ammeters"
COMPLOOP = "velt_path with comp's loop broken, {core}, other blocks schematic"
MODEL = "model (Verilog-A), parameters from the run's block simulations"
MODELMATCH = "model against velt_path on transistors, {core}"
RTL = "RTL of velt_ctrl (Icarus)"
ROUTED = "routed layout of velt_ctrl (OpenROAD)"
ROWS = {
    "tap_shift": ("Global tap shift", PATH),
    "comp_residue": ("Compensation residue", RESIDUE),
    "carry_dnl": ("DNL at the 63 carry codes, with mismatch", PATH),
    "inl": ("INL, 99th percentile of 200 model seeds", MODEL),
    "model_dnl_match": ("Carry DNL, model against transistors", MODELMATCH),
    "model_midcode_match": ("INL at the 64 mid-segment codes, model against transistors", MODELMATCH),
    "noise_100k": ("Output noise density at 100 kHz, quiet mode", PATH),
    "step_settle": ("Settling of the full-scale step, fast mode, 50 pF", MACRO),
    "phase_margin": ("Buffer phase margin", PATH),
    "supply_current": ("Supply current, fast mode", MACRO),
    "transfer_error": ("Transfer error at 33 codes", MACRO),
    "function": ("Transfer error after one code edge", MACRO),
    "reset_error": ("Output 2.5 us after a reset, against code 0", MACRO),
    "comp_loop_pm": ("Phase margin of the compensation loop", COMPLOOP),
    "powerup_state": ("Output after power-up, vdd first", ANALOG),
    "ctrl_bench": ("Input latch bench failures", RTL),
    "flow_slack_slow": ("Input latch slack, slow corner", ROUTED),
    "flow_slack_fast": ("Input latch slack, fast corner", ROUTED),
    "flow_violations": ("Input latch routing violations", ROUTED),
    "noise_integrated": ("Integrated output noise, 1 kHz to 1 MHz, quiet mode", PATH),
    "offset_sigma": ("Untrimmed buffer offset, sigma over samples", PATH),
    "shifter_levels": ("Level-shifter outputs at a wrong rail", MACRO),
    "mode_change_settle": ("Settling after a mode edge, from the start mode's operating point", MACRO),
    "mode_change_target": ("Settling after a mode edge, within 1.7 us", MACRO),
    "mode_change_residue": ("Distance from the final value 2 to 4 us after a mode edge", MACRO),
    "mode_change_mismatch": ("Settling after a mode edge, worst case, with mismatch", MACRO),
    "gate_stress": ("Largest gate-source voltage", ANALOG),
    "gate_drain_stress": ("Largest gate-drain voltage", ANALOG),
    "model_midcode_typ": ("INL at the 64 mid-segment codes, model against transistors, typical corner", MODELMATCH),
    "psrr_quiet_1k": ("Supply rejection, vdd to vcap, quiet mode, 1 kHz", PATH),
    "psrr_quiet_10k": ("Supply rejection, vdd to vcap, quiet mode, 10 kHz", PATH),
    "psrr_quiet_100k": ("Supply rejection, vdd to vcap, quiet mode, 100 kHz", PATH),
    "psrr_quiet_1m": ("Supply rejection, vdd to vcap, quiet mode, 1 MHz", PATH),
    "psrr_fast_10k": ("Supply rejection, vdd to vcap, fast mode, 10 kHz", PATH),
    "psrr_fast_100k": ("Supply rejection, vdd to vcap, fast mode, 100 kHz", PATH),
    "pm_inner": ("Phase margin of the loop broken at the output device's gate", PATH),
    "noise_ends": ("Output noise density at 100 kHz, quiet mode, codes 0 and 1023", PATH),
    "noise_integrated_ends": ("Integrated output noise, 1 kHz to 1 MHz, quiet mode, codes 0 and 1023", PATH),
    "noise_target": ("Output noise density at 100 kHz, quiet mode, within 45 nV/rtHz", PATH),
    "supply_target": ("Supply current, fast mode, within 360 uA", MACRO),
    "noise_typ": ("Output noise density at 100 kHz, quiet mode, typical corner, 50 pF", PATH),
    "pm_typ": ("Buffer phase margin, typical corner, 50 pF, fast mode", PATH),
    "comp_residue_typ": ("Compensation residue, typical corner", RESIDUE),
    "psrr_fast_10k_typ": ("Supply rejection, vdd to vcap, fast mode, 10 kHz, typical corner", PATH),
}

# the condition of the row mode_change_settle, under the project's rows
MODE_EDGE_NOTE = (
    "Every case of mode_change_settle (and of mode_change_target and mode_change_mismatch, which take "
    "its cases) starts from its start mode's operating point, so each fast-to-quiet case starts as if "
    "fast mode had always been on. A hop written together with the fast-to-quiet edge finishes at the fast "
    "speed only when fast mode has been on for longer than the buffer's slew detector takes to arm: fw, "
    "which follows fast through 400 kohm and 8 pF, must first cross its inverter's threshold. After a "
    "shorter fast period, including one that a reset starts (rst_n clears the latch to fast mode), the "
    "quiet capacitor connects while the output still slews, and such a hop finishes at the quiet loop's "
    "speed, a large one outside mode_change_settle's 2 us. Write the hop in fast mode, and select quiet mode once it "
    "has settled.")

# committed plots that the datasheet shows as they are, and the runs that made them
NOISE_PNG_RUN = ("`make noise` (bench noisecurve, code 512, 50 pF, typ) on commit 9fcf27a (the "
                 "circuits and benches of 12d00de), 2026-12-26, the four drawn blocks extracted")
CORE_PNG_RUN = ("`make layout-png` on commit 12d00de, 2026-12-26, of the core as layout/core.py draws it "
                "(its polygons unchanged since commit e3c08af)")


class DatasheetError(ValueError):
    pass


class Missing(DatasheetError):
    """An input that the run lacks; key names the bench or row that would make it."""

    def __init__(self, key, text):
        super().__init__(text)
        self.key = key


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: value {text!r} is not finite")
    return value


def short(value):
    return f"{value:.5g}"


# ---- the configuration: rows and corners ----------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def read_config(path):
    """Rows and corners of a sign-off configuration and its include (relative to the project)."""
    project = read_toml(path)
    parts = [("project", project)]
    if "include" in project:
        parts.insert(0, ("locked", read_toml(ROOT / project["include"])))
    rows, corners = [], []
    for source, part in parts:
        corners += part.get("corner", [])
        for spec in part.get("spec", []):
            if "name" not in spec or "about" not in spec:
                raise DatasheetError(f"{path}: a [[spec]] without name or about")
            if spec["name"] not in ROWS:
                raise DatasheetError(f"row {spec['name']} has no view: add it to ROWS in scripts/datasheet.py")
            rows.append(dict(spec, source=source, bench=spec["figure"].split(".")[0]))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    typical = [corner for corner in corners if corner.get("process") == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"{path}: expected one corner of process tt, found {len(typical)}")
    return rows, corners, typical[0]["name"]


# ---- the run ---------------------------------------------------------------------------

def need_file(path, key=None):
    if not path.is_file():
        if key is None:
            raise DatasheetError(f"the run lacks {path}")
        raise Missing(key, f"the run lacks {path}")
    return path


def read_report(run):
    """Check that report.json is a whole run; return its commit and date text, if it records them."""
    path = need_file(run / "report.json")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}")
    if report.get("not_run"):
        raise DatasheetError(f"{path}: not a whole run, not run: {report['not_run']}")
    if "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path}: no spec check")
    commit, date = report.get("commit"), report.get("date")
    return f"signoff run of commit {commit}, {date}" if commit and date else None


DRAWN = ("core", "gstring", "dec6", "comp")


def core_view(run):
    """Name the drawn blocks that the run simulated from their extraction, in DRAWN's order:
    'core, gstring and dec6 extracted', or 'core schematic' where the core was on its schematic."""
    extracted = []
    for name in DRAWN:
        netlist = run / "netlists" / f"{name}.spice"
        if netlist.is_file() and "extracted" in netlist.read_text().split("\n", 1)[0]:
            extracted.append(name)
    if "core" not in extracted:
        if (run / "netlists" / "core.schematic.spice").is_file():
            return "core schematic"
        raise DatasheetError(f"the run lacks {run / 'netlists' / 'core.spice'}: the core's view is not known")
    names = extracted[0] if len(extracted) == 1 else ", ".join(extracted[:-1]) + " and " + extracted[-1]
    return f"{names} extracted"


def read_table(run, rows):
    """signoff's table.md, with results_table's margin, keyed by row name through its about text."""
    path = need_file(run / "spec" / "table.md")
    try:
        table = results_table.convert(path)
    except ValueError as error:
        raise DatasheetError(str(error))
    about = {row["about"]: row["name"] for row in rows}
    named = {}
    for cells in table:
        text = cells[0].replace("\\|", "|")
        if text not in about:
            raise DatasheetError(f"{path}: row {text!r} is not a row of the configuration")
        keys = ["about", "limit", "worst", "unit", "where", "least", "greatest", "margin", "status"]
        named[about[text]] = dict(zip(keys, [text] + cells[1:]))
    return named


def read_values(run):
    """spec/values.csv as (row, where, value, unit) records."""
    path = need_file(run / "spec" / "values.csv")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is not 'row,where,value,unit,netlist'")
    records = []
    for number_, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise DatasheetError(f"{path}:{number_}: {len(line)} fields, expected 5")
        records.append((line[0], line[1], number(line[2], f"{path}:{number_}"), line[3]))
    return records


def read_unmeasured(run):
    """Rows that signoff judged with some runs giving no value: {row: signoff's text}."""
    report = json.loads(need_file(run / "report.json").read_text())
    items = report["checks"]["spec"].get("items", [])
    return {item["name"]: item.get("text", "") for item in items
            if item.get("status") == "error" and " runs gave no value" in item.get("text", "")}


def partial_row(run, spec, corners, text):
    """Table cells of a row that some runs left without a value: the worst of the values that its
    runs printed (each run folder's run.log and post.log), and the runs without one, from signoff's
    text. Such a row is not met."""
    match = re.match(r"(\d+) of (\d+) runs gave no value: at ([^,]+),", text)
    if not match:
        raise DatasheetError(f"row {spec['name']}: signoff's text {text!r} not understood")
    name = spec["figure"].split(".", 1)[1]
    values = []
    for corner, folders in corner_folders(run, spec["bench"], corners, key=spec["name"],
                                          need=spec.get("corners")).items():
        if spec.get("corners") and corner not in spec["corners"]:
            continue
        for folder in folders:
            # only the runs of this row: its samples, if it has them, and its parameters
            if bool(spec.get("samples")) != bool(re.search(r"_sample_\d+$", folder.name)):
                continue
            if not row_parameters_match(folder.name, corner, spec.get("at", {})):
                continue
            found = []
            for log in ("run.log", "post.log"):
                if (folder / log).is_file():
                    found += log_figures(folder / log, name)
            rest = folder.name[len(corner):].strip("_").split("_")
            where = " ".join([corner] + [f"{rest[i]}={rest[i + 1]}" for i in range(0, len(rest) - 1, 2)])
            values += [(value, where) for value in found]
    if not values:
        raise Missing(spec["name"], f"row {spec['name']} (bench {spec['bench']}) has no figure in this run")
    worst = worst_value([value for value, _ in values], spec.get("min"), spec.get("max"))
    where = next(place for value, place in values if value == worst)
    least, greatest = min(v for v, _ in values), max(v for v, _ in values)
    return {"about": spec["about"], "limit": limit_text(spec), "worst": short(worst),
            "unit": spec.get("unit", ""), "where": where, "least": short(least), "greatest": short(greatest),
            "margin": "", "status": f"not measured at {match.group(1)} of {match.group(2)} runs ({match.group(3)})",
            "partial": True}


def row_parameters_match(folder_name, corner, at):
    """Whether a run folder CORNER_P1_V1_..._sample_N holds one of the row's parameter values."""
    rest = re.sub(r"_sample_\d+$", "", folder_name[len(corner):]).strip("_").split("_")
    params = {rest[i]: rest[i + 1] for i in range(0, len(rest) - 1, 2)}
    for key, wanted in at.items():
        wanted = wanted if isinstance(wanted, list) else [wanted]
        if key in params and not any(_same(params[key], w) for w in wanted):
            return False
    return True


def _same(text, wanted):
    try:
        return float(text) == float(wanted)
    except (TypeError, ValueError):
        return str(text) == str(wanted)


def parse_where(text, corners):
    """Corner and parameters of a where text: 'slow_hot cload=50p mode=1', 'typ sample 3'."""
    words = text.replace(",", " ").split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"where {text!r} names no corner of the configuration")
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], params


def values_of(records, row, corners):
    """(corner, params, value) of one row."""
    return [(*parse_where(where, corners), value) for name, where, value, _ in records if name == row]


def log_figures(path, name):
    """Every value printed as 'name = number' in a run log."""
    found = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    for number_, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = pattern.match(line)
        if match:
            found.append(number(match.group(1), f"{path}:{number_}"))
    return found


def corner_folders(run, bench, corners, key=None, need=None):
    """Run folders of a bench by corner: CORNER, CORNER_PARAM_VALUE or CORNER_sample_N; each
    corner of need (default: every corner) must have one."""
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise Missing(key or bench, f"the run lacks the bench folder {folder}")
    found = {}
    for entry in sorted(folder.iterdir()):
        if entry.is_dir():
            corner = next((c for c in sorted(corners, key=len, reverse=True)
                           if entry.name == c or entry.name.startswith(c + "_")), None)
            if corner is None:
                raise DatasheetError(f"{entry}: names no corner of the configuration")
            found.setdefault(corner, []).append(entry)
    absent = [corner for corner in (need or corners) if corner not in found]
    if absent:
        raise Missing(key or bench, f"{folder} has no run folder at {', '.join(absent)}")
    return found


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    if not match:
        raise DatasheetError(f"{folder}: not a sample folder (CORNER_sample_N)")
    return int(match.group(1))


# ---- figures that the datasheet picks ----------------------------------------------------

def offset_gain(error_zero, error_full):
    """Offset (LSB, mV) from the error at code 0 and gain error (LSB, mV) = error(1023) - error(0)."""
    gain = error_full - error_zero
    return error_zero, error_zero * LSB_V * 1e3, gain, gain * LSB_V * 1e3


def worst_value(values, low=None, high=None):
    """The value nearest its limits: least margin to low or high, whichever the row has."""
    if low is None and high is None:
        raise DatasheetError("a worst value needs a limit")
    if not values:
        raise DatasheetError("a worst value needs at least one value")

    def margin(value):
        return min(m for m in (None if low is None else value - low,
                               None if high is None else high - value) if m is not None)
    return min(values, key=margin)


def row_value(records, spec, corner, code, corners):
    """The row's value at one corner and code; several values there (a bench that reads the code
    twice a run) are judged by their worst."""
    row = spec["name"]
    found = [value for c, params, value in values_of(records, row, corners)
             if c == corner and params.get("code") == str(code)]
    if not found:
        raise Missing(row, f"values.csv has no {row} at {corner} code={code}")
    return worst_value(found, spec.get("min"), spec.get("max"))


def powerup_peaks(run, corners):
    """Peak reference current (mA) with vdd first and with the references first, by corner,
    the greatest that each run log prints."""
    peaks = {}
    for corner, folders in corner_folders(run, "powerup", corners).items():
        log = need_file(folders[0] / "run.log", "powerup")
        pair = []
        for name in ("up_iref_peak_ma", "refsfirst_iref_peak_ma"):
            found = log_figures(log, name)
            if not found:
                raise DatasheetError(f"{log}: no line '{name} = number'")
            pair.append(max(found))
        peaks[corner] = tuple(pair)
    return peaks


def worst_pm(records, corners):
    """Least phase margin over the codes, by (corner, mode, cload in pF)."""
    least = {}
    for corner, params, value in values_of(records, "phase_margin", corners):
        if "mode" not in params or "cload" not in params:
            raise DatasheetError(f"phase_margin at {corner} lacks its mode or cload: {params}")
        key = (corner, params["mode"], float(params["cload"].rstrip("p")))
        least[key] = min(least.get(key, value), value)
    if not least:
        raise Missing("pm", "values.csv has no phase_margin figure")
    return least


def carry_sets(run, corners):
    """The 63 carry DNL values of every sample (dnl.py on carry.txt), by corner."""
    sets = {}
    for corner, folders in corner_folders(run, "carrydnl", corners).items():
        for folder in sorted(folders, key=sample_number):
            path = need_file(folder / "carry.txt", "carrydnl")
            try:
                sets.setdefault(corner, []).append(dnl.carry_dnl(dnl.read_points(str(path))))
            except dnl.SweepError as error:
                raise DatasheetError(f"{path}: {error}")
    return sets


INL_HEADER = ["code", "v_nominal", "inl_nominal_lsb", "dnl_nominal_lsb", "inl_p1_lsb",
              "inl_p99_lsb", "dnl_p1_lsb", "dnl_p99_lsb"]


def read_inl(folder):
    """inl_stats.csv (1024 codes) and the worst INL of each seed in inl_seeds.csv (200 seeds)."""
    stats_path = need_file(folder / "inl_stats.csv", "inl")
    seeds_path = need_file(folder / "inl_seeds.csv", "inl")
    with open(stats_path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [cell.strip() for cell in lines[0]] != INL_HEADER:
        raise DatasheetError(f"{stats_path}: header is not {','.join(INL_HEADER)}")
    if len(lines) - 1 != 1024:
        raise DatasheetError(f"{stats_path}: {len(lines) - 1} codes, expected 1024")
    stats = np.full((1024, len(INL_HEADER)), np.nan)
    for index, line in enumerate(lines[1:]):
        where = f"{stats_path}:{index + 2}"
        if len(line) != len(INL_HEADER):
            raise DatasheetError(f"{where}: {len(line)} fields, expected {len(INL_HEADER)}")
        if int(number(line[0], where)) != index:
            raise DatasheetError(f"{where}: code {line[0]}, expected {index}")
        for column, cell in enumerate(line):
            # the DNL of code 0 has no step below it and may be empty or nan
            if column in (3, 6, 7) and index == 0 and cell.strip().lower() in ("", "nan"):
                continue
            stats[index, column] = number(cell, where)
    with open(seeds_path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [cell.strip() for cell in lines[0]] != ["seed", "worst_inl_lsb"]:
        raise DatasheetError(f"{seeds_path}: header is not seed,worst_inl_lsb")
    seeds = [number(line[1], f"{seeds_path}:{n}") for n, line in enumerate(lines[1:], 2) if len(line) == 2]
    if len(seeds) != 200 or len(lines) != 201:
        raise DatasheetError(f"{seeds_path}: {len(lines) - 1} lines, expected 200 seeds")
    return stats, seeds


# ---- plots -------------------------------------------------------------------------------

def read_gradient(path):
    """The model's INL p99 against R1's gradient (make gradient): run, corner and each sample's
    points."""
    try:
        record = json.loads(path.read_text())
    except OSError:
        raise Missing("gradient", f"{path}: missing (make gradient)")
    except ValueError:
        raise DatasheetError(f"{path}: not JSON")
    try:
        run, corner = str(record["run"]), str(record["corner"])
        samples = {int(k): [tuple(float(x) for x in point) for point in v]
                   for k, v in record["samples"].items()}
    except (KeyError, TypeError, ValueError, AttributeError):
        raise DatasheetError(f"{path}: garbled record")
    if not samples or any(len(points) < 2 or any(len(p) != 3 for p in points) for points in samples.values()):
        raise DatasheetError(f"{path}: a sample without its points")
    grids = {tuple(p[0] for p in points) for points in samples.values()}
    if len(grids) != 1:
        raise DatasheetError(f"{path}: the samples swept different gradients")
    return run, corner, samples


def gradient_section(found):
    """Lines of the gradient section from read_gradient's record."""
    run, corner, samples = found
    order = sorted(samples)
    grid = [p[0] for p in samples[order[0]]]
    lines = [[f"{pct:g}"] + [f"{samples[k][n][2]:.4f}" for k in order] for n, pct in enumerate(grid)]
    reached = {k: gradient.reach(samples[k]) for k in order}
    words = []
    for k in order:
        words.append(f"{reached[k]:.2f} % (sample {k})" if reached[k] is not None
                     else f"more than {grid[-1]:g} % (sample {k}, not reached in the table)")
    body = [
        "The global string lies in one row in string order, so a linear gradient of its sheet "
        "resistance across the row bows the INL. The model (Verilog-A, parameters from the block "
        "simulations of each mismatch sample) takes the gradient as the difference of the last unit "
        "from the first, as a share of a unit, and gives the 99th percentile of the worst INL over "
        f"200 seeds at each gradient, at {corner}. Run: {run}.",
        "",
        table(["R1 gradient end to end (%)"] + [f"INL p99, sample {k} (LSB)" for k in order], lines),
        "",
        "Gradient tolerance, where the INL p99 reaches 1 LSB (linear between the table's points): "
        + "; ".join(words) + ". Every sign-off row runs without a gradient."]
    return body


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"datasheet: drew {path.name}")


def colours(corners):
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: cycle[index % len(cycle)] for index, corner in enumerate(corners)}


def plot_inl(stats, label, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGSIZE, dpi=DPI, sharex=True)
    codes = stats[:, 0]
    top.fill_between(codes, stats[:, 4], stats[:, 5], color="C0", alpha=0.3, label="1st to 99th percentile")
    top.plot(codes, stats[:, 2], color="C0", linewidth=0.8, label="nominal")
    top.set_ylabel("INL (LSB)")
    top.legend(fontsize=7, loc="best")
    bottom.fill_between(codes[1:], stats[1:, 6], stats[1:, 7], color="C1", alpha=0.3, label="1st to 99th percentile")
    bottom.plot(codes[1:], stats[1:, 3], color="C1", linewidth=0.6, label="nominal")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.legend(fontsize=7, loc="best")
    top.set_title(f"INL and DNL at the buffer input over 200 model seeds, {label}", fontsize=9)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    finish(figure, path)


def plot_carry(sets, corners, path):
    figure, axis = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    colour = colours(corners)
    # set each corner's points a little apart at every carry code
    shift = {corner: 3.0 * (index - (len(corners) - 1) / 2) for index, corner in enumerate(corners)}
    for corner in corners:
        for index, values in enumerate(sets[corner]):
            axis.plot([code + shift[corner] for code, _ in values], [value for _, value in values], ".",
                      color=colour[corner], markersize=2,
                      label=f"{corner}, {len(sets[corner])} samples" if index == 0 else None)
    for limit in (-0.5, 0.5):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(-0.6, 0.6)
    axis.set_xlabel("carry code")
    axis.set_ylabel("DNL (endpoint LSB)")
    axis.set_title("DNL at the 63 carry codes, every mismatch sample; limits +-0.5 LSB", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    finish(figure, path)


def step_traces(run, corners):
    """vcap against time from the code edge, its final value and settling time, of step.dat
    (0 to 1023) and down.dat (1023 to 0), by corner."""
    traces = {}
    for corner, folders in corner_folders(run, "step", corners).items():
        for name in ("step.dat", "down.dat"):
            path = need_file(folders[0] / name, "step")
            try:
                times, values = settle.read_trace(str(path))
                edge = settle.edge_time(*settle.read_trace(str(path), column=3))
                seconds = settle.settling_time(times, values, edge, LSB_V)
            except settle.TraceError as error:
                raise DatasheetError(f"{path}: {error}")
            traces[corner, name] = (np.array(times) - edge, np.array(values), values[-1], seconds)
    return traces


def plot_step(traces, corners, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGSIZE, dpi=DPI)
    colour = colours(corners)
    for corner, name in ((c, n) for c in corners for n in ("step.dat", "down.dat")):
        times, values, final, seconds = traces[corner, name]
        style = "-" if name == "step.dat" else "--"
        label = corner if name == "step.dat" else None
        left.plot(times * 1e6, values, style, color=colour[corner], linewidth=0.8, label=label)
        right.plot(times * 1e6, (values - final) / LSB_V, style, color=colour[corner], linewidth=0.8)
        right.plot([seconds * 1e6], [0], "|", color=colour[corner], markersize=10)
    right.axhspan(-1, 1, color="grey", alpha=0.2, label="+-1 LSB")
    right.axvline(2, color="grey", linestyle=":", linewidth=0.8)
    right.set_ylim(-4, 4)
    right.set_xlim(0, 2.5)
    left.set_xlim(-0.2, 2.5)
    left.set_ylabel("vcap (V)")
    right.set_ylabel("vcap - final value (LSB)")
    for axis in (left, right):
        axis.set_xlabel("time from the code edge (us)")
        axis.grid(True, alpha=0.3)
    left.legend(fontsize=7, loc="center right")
    right.legend(fontsize=7, loc="upper right")
    figure.suptitle("Fast mode, 50 pF through 1 kohm: 0 to 1023 solid, 1023 to 0 dashed", fontsize=9)
    finish(figure, path)


def plot_pm(least, corners, limit, path):
    figure, axis = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    colour = colours(corners)
    for corner in corners:
        for mode, style, name in (("1", "-", "fast"), ("0", "--", "quiet")):
            points = sorted((cload, value) for (c, m, cload), value in least.items() if c == corner and m == mode)
            if points:
                axis.plot(*zip(*points), style, marker="o", color=colour[corner], label=f"{corner}, {name}")
    if limit is not None:
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8, label=f"{short(limit)} deg")
    axis.set_xlabel("cload (pF), through 1 kohm")
    axis.set_ylabel("phase margin (deg), least of codes 0, 512, 1023")
    axis.set_title("Buffer loop phase margin against load, both modes", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    finish(figure, path)


def psrr_curves(run, typ):
    """The psrr bench's curves at the typical corner: {(mode, load): (frequency, rejection)}."""
    folder = run / "spec" / "psrr" / typ
    curves = {}
    for mode in ("0", "1"):
        for load in ("10p", "50p"):
            path = folder / f"psrr_{mode}_{load}.dat"
            if not path.is_file():
                raise Missing("psrr", f"{path}: missing (bench psrr at {typ})")
            try:
                data = np.loadtxt(path, ndmin=2)
            except ValueError as error:
                raise DatasheetError(f"{path}: not a curve of frequency and rejection ({error})")
            if data.shape[1] < 2 or len(data) < 2:
                raise DatasheetError(f"{path}: not a curve of frequency and rejection")
            curves[mode, load] = (data[:, 0], data[:, 1])
    return curves


def plot_psrr(curves, typ, path):
    figure, axis = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    for (mode, load), (frequency, rejection) in sorted(curves.items()):
        name = "quiet" if mode == "0" else "fast"
        axis.semilogx(frequency, rejection, "-" if mode == "0" else "--",
                      label=f"{name}, {load.replace('p', ' pF')}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection, vdd to vcap (dB)")
    axis.set_title(f"Supply rejection at code 512, {typ}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, path)


def plot_transfer(typical, function, corners, path):
    figure, axis = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    colour = colours(corners)
    codes, errors = zip(*sorted(typical))
    axis.plot(codes, errors, "-", marker=".", color="black", linewidth=0.8, label="transfer_error, typ, 33 codes")
    for corner in corners:
        points = sorted(function.get(corner, []))
        if points:
            axis.plot(*zip(*points), "o", color=colour[corner], markersize=4, label=f"function, {corner}")
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("code")
    axis.set_ylabel("error from the ideal line (LSB)")
    axis.set_title("Transfer error of the whole macro, fast mode, 50 pF", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, path)


# ---- the document ------------------------------------------------------------------------

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {short(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {short(spec['max'])}")
    text = ", ".join(parts) + f" {spec.get('unit', '')}".rstrip()
    if spec.get("statistic"):
        text += f" ({spec['statistic']})"
    return text


def status_text(cells, spec):
    if cells is None:
        return "not in this run"
    status = cells["status"]
    if cells.get("partial"):
        return f"missed: no figure {status[len('not measured '):]}; worst of the others given"
    if not cells["worst"].strip() or status.startswith("not measured"):
        return "not in this run"
    word = status.split()[0]
    if word not in ("met", "missed"):
        raise DatasheetError(f"row {spec['name']}: status {status!r} not understood")
    return f"{word} (stretch, gates nothing)" if spec.get("stretch") else word


def quiet_rejection_clause(chosen, cells):
    """The clause that names the quiet-mode rejection rows missed in the run, if any."""
    quiet = [spec for spec in chosen if spec["name"].startswith("psrr_quiet_")]
    missed = [spec["name"] for spec in quiet if status_text(cells.get(spec["name"]), spec).startswith("missed")]
    if not missed:
        return ""
    if len(missed) == len(quiet):
        return ", and the quiet-mode rejection rows are missed"
    return ", and the quiet-mode rejection rows " + ", ".join(missed) + " are missed"


# what the power-up sentence states of the power-up bench, as the deck writes it
POWERUP_DECK = ("tsupply={1u + 19u*order}", "treference={15u - 14u*order}", "{tsupply + 10u}",
                "{treference + 5u}", "find v(vcap) at=58u")


def powerup_start_text(deck):
    """When vcap follows the code after a power-up, with the times of the row powerup_state's
    run; fails if the deck no longer has them."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise DatasheetError(f"{deck}: {error.strerror}")
    absent = [line for line in POWERUP_DECK if line not in text]
    if absent:
        raise DatasheetError(f"{deck} lacks {', '.join(absent)}: the power-up sentence's times are not the bench's")
    return ("vcap follows the code only once the start-up has ended: the row powerup_state reads it 58 us "
            "into its run, with vdd and vddd ramped from 1 to 11 us and the references from 15 to 20 us. "
            "Until then vcap is not defined, and after a fast supply ramp it is far from code 0 even while "
            "rst_n is held low.")


def relative(target, out):
    return os.path.relpath(target, out)


def build(args):
    run, out = pathlib.Path(args.run_dir), pathlib.Path(args.out)
    allowed = {key.strip() for item in args.allow_missing for key in item.split(",") if key.strip()}
    rows, corner_list, typ = read_config(args.config)
    corners = [corner["name"] for corner in corner_list]
    recorded = read_report(run)
    run_text = args.run or recorded
    if not run_text:
        raise DatasheetError(f"{run / 'report.json'} records no commit and date: name the run with --run TEXT")
    core = core_view(run)
    cells = read_table(run, rows)
    records = read_values(run)
    out.mkdir(parents=True, exist_ok=True)
    final, out = out, pathlib.Path(tempfile.mkdtemp(prefix=".datasheet-", dir=out))
    try:
        build_into(args, run, final, out, allowed, rows, corners, corner_list, typ, run_text, core, cells, records)
    finally:
        shutil.rmtree(out, ignore_errors=True)


def build_into(args, run, final, out, allowed, rows, corners, corner_list, typ, run_text, core, cells, records):
    """Draw the plots into out, a scratch folder, and move them with datasheet.md into final once
    every input was found."""
    missing = []

    # rows that some runs left without a value: the worst of the others, marked missed
    for name, text in read_unmeasured(run).items():
        spec = next((spec for spec in rows if spec["name"] == name), None)
        if spec is not None and status_text(cells.get(name), spec) == "not in this run":
            try:
                cells[name] = partial_row(run, spec, corners, text)
            except Missing as error:
                missing.append(error)

    # find the rows without a figure
    for spec in rows:
        row = cells.get(spec["name"])
        if row is None or status_text(row, spec) == "not in this run":
            if spec["name"] not in allowed and spec["bench"] not in allowed:
                missing.append(Missing(spec["name"], f"row {spec['name']} (bench {spec['bench']}) has no figure in this run"))

    # draw each plot whose input the run holds
    sections = {}

    def section(key, make):
        try:
            sections[key] = make()
        except Missing as error:
            if error.key in allowed:
                sections[key] = None
                print(f"datasheet: allowed missing: {error}")
            else:
                missing.append(error)

    def inl_plot():
        where = (cells.get("inl") or {}).get("where", "")
        folders = corner_folders(run, "inl", corners, key="inl")
        match = re.fullmatch(r"(\S+) sample (\d+)", where.strip())
        if not match:
            raise Missing("inl", f"the inl row names no worst sample in this run (where {where!r})")
        folder = run / "spec" / "inl" / f"{match.group(1)}_sample_{match.group(2)}"
        if folder not in folders.get(match.group(1), []):
            raise Missing("inl", f"the run lacks the inl run folder {folder}")
        stats, seeds = read_inl(folder)
        label = f"{match.group(1)} sample {match.group(2)}"
        plot_inl(stats, label, out / "datasheet_inl.png")
        return label, min(seeds), max(seeds), float(np.percentile(seeds, 99))

    def carry_plot():
        sets = carry_sets(run, corners)
        plot_carry(sets, corners, out / "datasheet_carry_dnl.png")
        every = [value for corner in corners for values in sets[corner] for _, value in values]
        return sum(len(s) for s in sets.values()), dnl.worst(every)

    def step_plot():
        traces = step_traces(run, corners)
        plot_step(traces, corners, out / "datasheet_step.png")
        return traces

    def pm_plot():
        least = worst_pm(records, corners)
        spec = next((s for s in rows if s["name"] == "phase_margin"), {})
        plot_pm(least, corners, spec.get("min"), out / "datasheet_phase_margin.png")
        return least

    def transfer_plot():
        specs = {spec["name"]: spec for spec in rows}
        typical = [(int(p["code"]), v) for c, p, v in values_of(records, "transfer_error", corners) if c == typ]
        if not typical:
            raise Missing("transfer_error", "values.csv has no transfer_error figure at the typical corner")
        function = {}
        for corner, params, value in values_of(records, "function", corners):
            function.setdefault(corner, set()).add(int(params["code"]))
        function = {corner: [(code, row_value(records, specs["function"], corner, code, corners))
                             for code in sorted(codes)] for corner, codes in function.items()}
        plot_transfer(typical, function, corners, out / "datasheet_transfer.png")
        offsets = {typ: offset_gain(row_value(records, specs["transfer_error"], typ, 0, corners),
                                    row_value(records, specs["transfer_error"], typ, 1023, corners))}
        for corner in corners:
            try:
                offsets[corner, "function"] = offset_gain(row_value(records, specs["function"], corner, 0, corners),
                                                          row_value(records, specs["function"], corner, 1023, corners))
            except Missing:
                pass
        return offsets

    def noise_plot():
        folder = run / "spec" / "noisecurve" / typ
        if (folder / "noise_quiet.dat").is_file() and (folder / "noise_fast.dat").is_file():
            plot.noise(str(folder), str(out / "datasheet_noise.png"))
            return "datasheet_noise.png", None
        return relative(need_file(ROOT / "doc" / "noise.png"), final), args.noise_run

    section("inl", inl_plot)
    section("carry", carry_plot)
    section("step", step_plot)
    section("pm", pm_plot)
    section("transfer", transfer_plot)
    section("powerup", lambda: powerup_peaks(run, corners))
    section("noise", noise_plot)
    section("core", lambda: relative(need_file(ROOT / "doc" / "core.png"), final))
    section("gradient", lambda: read_gradient(pathlib.Path(args.gradient)))

    def psrr_plot():
        curves = psrr_curves(run, typ)
        plot_psrr(curves, typ, out / "datasheet_psrr.png")
        return curves

    section("psrr", psrr_plot)

    if missing:
        raise DatasheetError("the run lacks what the datasheet needs:\n  " + "\n  ".join(str(m) for m in missing)
                             + "\n(--allow-missing NAME writes the datasheet with them marked 'not in this run')")

    # check the carry plot against the row
    if sections["carry"] and "carry_dnl" in cells and cells["carry_dnl"]["worst"].strip():
        table_worst = float(cells["carry_dnl"]["worst"])
        if abs(sections["carry"][1] - table_worst) > 1e-4:
            raise DatasheetError(f"carry.txt gives a worst carry DNL of {sections['carry'][1]:.6f} LSB, "
                                 f"the table {table_worst}: the folders are not of this run")

    (out / "datasheet.md").write_text(document(args, run, run_text, core, rows, cells, corner_list, typ, sections))
    for entry in sorted(out.iterdir()):
        os.replace(entry, final / entry.name)
        print(f"datasheet: wrote {final / entry.name}")


def document(args, run, run_text, core, rows, cells, corner_list, typ, sections):
    corners = [corner["name"] for corner in corner_list]
    run_a = "run A"
    first = (f"<!-- Generated by scripts/datasheet.py (make datasheet) from the sign-off run "
             f"(build/signoff/{run.name}): {run_text}; do not edit. -->")
    vdd = [corner["vdd"] for corner in corner_list]
    temp = [corner["temp"] for corner in corner_list]
    vddd = [corner.get("params", {}).get("vddd") for corner in corner_list]
    if None in vddd:
        raise DatasheetError("a corner lacks its vddd parameter")
    by_name = {corner["name"]: corner for corner in corner_list}
    body = [first, "", "# velt", ""]

    body.append(
        "velt is a 10-bit voltage DAC, delivered as hard IP on IHP SG13G2, that sets the varactor tuning "
        "voltage of an LC VCO. It is a resistor-resistor string DAC built from the kit's 3.3 V devices and "
        "rppd resistors. A 64-unit global string hands two neighbouring taps to a 16-unit channel string, "
        "and a compensation current equal to the channel string's own current is sourced into its top and "
        "sunk from its bottom, so that almost no static current loads the global taps. A unity-gain buffer "
        "drives the output in fast mode for band hops or in quiet mode, which lowers the buffer's bandwidth "
        "and current so that less noise reaches the varactor. A latch on the 1.2 V side holds the code and "
        "the mode.")
    body += ["", "## Pins", ""]
    body.append(table(["Pin", "Direction", "Domain", "Function"], [
        ["vdd", "supply", "analog, 3.3 V", "analog supply"],
        ["vddd", "supply", "digital, 1.2 V", "supply of the input latch and of the level shifters' input side"],
        ["vss", "supply", "ground", "ground of both domains"],
        ["vrefh", "input", "analog", "high reference, 2.5 V, top of the global string"],
        ["vrefl", "input", "analog", "low reference, 0.5 V, bottom of the global string"],
        ["d9..d0", "input", "vddd", "code, straight binary, d9 the most significant bit"],
        ["mode", "input", "vddd", "buffer mode, high for fast and low for quiet"],
        ["ld", "input", "vddd", "latch enable; while ld is high the latch is transparent, and when it falls the code and mode are held"],
        ["rst_n", "input", "vddd", "reset, active low; while rst_n is low the latch is cleared to code 0 and fast mode"],
        ["out", "output", "analog", "buffer output; drive the varactor through 1 kohm"],
    ]))

    body += ["", "## Transfer", ""]
    body.append(
        "The output voltage is V(code) = vrefl + code x (vrefh - vrefl) / 1024. With the 0.5 V and 2.5 V "
        f"references this is 0.5 V + code x {LSB_V * 1e3:.6f} mV, from 0.5 V at code 0 to "
        f"{VREFL + 1023 * LSB_V:.6f} V at code 1023, and 1 LSB is {LSB_V * 1e3:.6f} mV. The code and the "
        "mode reach the analog part through the latch, so hold ld high for a code to pass.")

    body += ["", "## Operating conditions", ""]
    body.append(table(["Parameter", "Min", "Typ", "Max", "Unit", "Condition"], [
        ["vdd", f"{min(vdd):.2f}", f"{by_name[typ]['vdd']:.2f}", f"{max(vdd):.2f}", "V", ""],
        ["vddd", f"{min(vddd):.2f}", f"{by_name[typ]['params']['vddd']:.2f}", f"{max(vddd):.2f}", "V", ""],
        ["temperature", short(min(temp)), short(by_name[typ]["temp"]), short(max(temp)), "C", ""],
        ["vrefh", "", "2.5", "", "V", "source resistance 100 ohm, no capacitor at the pin"],
        ["vrefl", "", "0.5", "", "V", "source resistance 100 ohm, no capacitor at the pin"],
        ["d9..d0, mode, ld, rst_n", "0", "", "vddd", "V", "source resistance 1 kohm, 1 ns edges"],
        ["load capacitance at vcap", "10", "", "50", "pF", "through 1 kohm in series from out"],
    ]))
    body.append("")
    body.append("The rows below were measured at these corners:")
    body.append("")
    body.append(table(["Corner", "MOS", "Resistors and capacitors", "vdd (V)", "vddd (V)", "Temperature (C)"],
                      [[c["name"], c["process"], c.get("res", "typical"), f"{c['vdd']:.2f}",
                        f"{c['params']['vddd']:.2f}", short(c["temp"])] for c in corner_list]))

    body += ["", "## Absolute maximum conditions", ""]
    peaks = sections["powerup"]
    start = " " + powerup_start_text(ROOT / "benches" / "powerup.sp")
    if peaks is None:
        body.append("Power vdd first, and keep vrefh and vrefl at most vdd + 0.3 V while vdd ramps. "
                    "The power-up bench is not in this run, so its peak reference currents are not given."
                    + start)
    else:
        up_corner = max(peaks, key=lambda c: peaks[c][0])
        refs_corner = max(peaks, key=lambda c: peaks[c][1])
        body.append(
            "Power vdd first, and keep vrefh and vrefl at most vdd + 0.3 V while vdd ramps. References that "
            "come up before vdd forward-bias the junctions of the decoders' PMOS transmission gates, and the "
            "reference sources then drive current into vdd, which the macro cannot limit. The power-up "
            f"bench (whole macro, {core}) ramps the supplies in both orders and prints the peak current "
            f"into the reference pins. With the references first it reaches {short(peaks[refs_corner][1])} mA "
            f"({refs_corner}), against at most {short(peaks[up_corner][0])} mA ({up_corner}) with vdd first "
            f"({run_a})." + start)
        body.append("")
        body.append(table(["Corner", "Peak reference current, vdd first (mA)", "Peak reference current, references first (mA)"],
                          [[c, short(peaks[c][0]), short(peaks[c][1])] for c in corners if c in peaks]))
    stress = [cells.get(name) for name in ("gate_stress", "gate_drain_stress")]
    body.append("")
    rating = next((spec.get("max") for spec in rows if spec["name"] == "gate_stress"), None)
    if all(s and s["worst"].strip() for s in stress) and rating is not None:
        corner = parse_where(stress[0]["where"], corners)[0]
        body.append(
            "Note that the full-swing gates see the whole of vdd. At vdd "
            f"{by_name[corner]['vdd']:.2f} V ({corner}) the stress bench finds a largest gate-source voltage "
            f"of {stress[0]['worst']} {stress[0]['unit']} and a largest gate-drain voltage of "
            f"{stress[1]['worst']} {stress[1]['unit']} ({run_a}), against {short(rating)} V, the largest "
            "gate-source voltage of the kit's thick-oxide NMOS and PMOS at 27 C (L of at least 0.6 and "
            f"0.5 um). Above vdd = {short(rating)} V the gates exceed that rating, which is an exception "
            f"over the top of the supply range up to {max(vdd):.2f} V.")
    else:
        body.append("Note that the full-swing gates see the whole of vdd, which is above the kit's 3.3 V gate "
                    "rating at vdd 3.6 V. The stress rows are not in this run.")

    body += ["", "## Results", ""]
    body.append(
        "Every row of the sign-off run (run A) is listed below, with the view that its figure comes from. "
        "The worst figure is the one nearest its limit, at the corner or sample that Where names, and the "
        "margin is its distance from the limit. A row marked 'not in this run' has no figure in run A. "
        "The figures and plots come from these runs:")
    body.append("")
    body.append(table(["Run", "What it is", "Where it is read"], [
        ["A", f"`signoff run signoff/velt.toml`, {run_text}", f"`build/signoff/{run.name}` of the clone that ran it"],
        ["B", f"{args.noise_run}", "`doc/noise.png`"],
        ["C", f"{args.core_run}", "`doc/core.png`"]]))
    groups = [("Locked rows (signoff/velt.limits.toml)", lambda s: s["source"] == "locked" and not s.get("stretch")),
              ("Rows of the project", lambda s: s["source"] == "project" and not s.get("stretch")),
              ("Stretch rows, which gate nothing", lambda s: s.get("stretch"))]
    for title, keep in groups:
        chosen = [spec for spec in rows if keep(spec)]
        if not chosen:
            continue
        body += ["", f"### {title}", ""]
        lines = []
        for spec in chosen:
            row = cells.get(spec["name"])
            status = status_text(row, spec)
            present = status != "not in this run"
            lines.append([
                f"{spec['name']}: {ROWS[spec['name']][0]}", limit_text(spec),
                f"{row['worst']} {row['unit']}" if present else "",
                row["where"] if present else "", row["margin"] if present else "",
                status, ROWS[spec["name"]][1].format(core=core), "A"])
        body.append(table(["Row", "Limit", "Worst", "Where", "Margin", "Status", "View", "Run"], lines))
        if any(spec["name"] == "mode_change_settle" for spec in chosen):
            body += ["", MODE_EDGE_NOTE]

    body += ["", "## Offset and gain error", ""]
    offsets = sections["transfer"]
    if offsets is None:
        body.append("The transfer rows are not in this run, so offset and gain error are not given.")
    else:
        zero, zero_mv, gain, gain_mv = offsets[typ]
        body.append(
            "The offset is the error of vcap from the ideal line at code 0, and the gain error is the error "
            "at code 1023 less the error at code 0. Both come from the row transfer_error at the typical "
            f"corner (whole macro, {core}, fast mode, 50 pF, {run_a}). The row function gives the same "
            "two figures at every corner, each code reached from its complement by one edge.")
        body.append("")
        lines = [[f"transfer_error, {typ}", f"{zero:+.4f}", f"{zero_mv:+.3f}", f"{gain:+.4f}", f"{gain_mv:+.3f}",
                  f"{gain / 1023 * 100:+.3f}"]]
        for corner in corners:
            if (corner, "function") in offsets:
                zero, zero_mv, gain, gain_mv = offsets[corner, "function"]
                lines.append([f"function, {corner}", f"{zero:+.4f}", f"{zero_mv:+.3f}", f"{gain:+.4f}",
                              f"{gain_mv:+.3f}", f"{gain / 1023 * 100:+.3f}"])
        body.append(table(["Source", "Offset (LSB)", "Offset (mV)", "Gain error (LSB)", "Gain error (mV)",
                           "Gain error (% of span)"], lines))

    body += ["", "## Supply rejection and noise at the three codes", ""]
    chosen = [spec for spec in rows if spec["name"].startswith("psrr_") or spec["name"] in
              ("noise_100k", "noise_ends", "noise_integrated", "noise_integrated_ends")]
    body.append(
        "In fast mode a ripple on vdd is rejected as the rows below give. In quiet mode the 50 pF Miller "
        "capacitor joins g1, the output device's gate, to out, so above the quiet loop's bandwidth a ripple "
        f"on vdd reaches vcap almost whole{quiet_rejection_clause(chosen, cells)}. The rows below give the "
        "rejection from vdd to vcap at code 512, with the code and mode lines following vdd as the level "
        "shifters' outputs do, and the quiet-mode noise at codes 0, 512 and 1023; each worst figure is "
        f"over every corner and both loads ({run_a}).")
    body.append("")
    lines = []
    for spec in chosen:
        row = cells.get(spec["name"])
        status = status_text(row, spec)
        present = status != "not in this run"
        lines.append([ROWS[spec["name"]][0], limit_text(spec), f"{row['worst']} {row['unit']}" if present else "",
                      row["where"] if present else "", status])
    body.append(table(["Figure", "Limit", "Worst", "Where", "Status"], lines))
    if sections.get("psrr") is not None:
        body.append("")
        body.append(f"![Supply rejection](datasheet_psrr.png)")
        body.append("")
        body.append(f"Rejection from vdd to vcap against frequency at code 512, {typ}, both modes and loads. "
                    f"View: {PATH.format(core=core)}. Run A.")

    body += ["", "## Gradient of the global string", ""]
    if sections["gradient"] is None:
        body.append("The model's INL against a gradient of the global string is not in this datasheet "
                    "(make gradient writes doc/gradient.json).")
    else:
        body += gradient_section(sections["gradient"])

    body += ["", "## Plots", ""]
    captions = []
    if sections["transfer"] is not None:
        captions.append(("datasheet_transfer.png", "Transfer error",
                         f"Error of vcap from the ideal line at the 33 codes of transfer_error (typical corner) and "
                         f"at the four codes of function (every corner). View: {MACRO.format(core=core)}. "
                         f"Run A."))
    if sections["inl"] is not None:
        label, low, high, p99 = sections["inl"]
        captions.append(("datasheet_inl.png", "INL and DNL over 200 model seeds",
                         f"Nominal INL and DNL at the buffer input with the band from the 1st to the 99th "
                         f"percentile of 200 model seeds, at {label}, the row inl's worst. The worst INL of a "
                         f"seed ranges from {short(low)} to {short(high)} LSB. "
                         f"View: {MODEL}. Run A."))
    else:
        body.append("INL and DNL over 200 model seeds: not in this run.")
        body.append("")
    if sections["carry"] is not None:
        count, worst = sections["carry"]
        captions.append(("datasheet_carry_dnl.png", "Carry DNL",
                         f"DNL at the 63 carry codes of each of {count} mismatch samples, one colour a corner, "
                         f"from each sample's carry.txt by scripts/dnl.py; worst {worst:+.6f} LSB. "
                         f"View: {PATH.format(core=core)}. Run A."))
    if sections["noise"] is not None:
        png, other = sections["noise"]
        if other is None:
            captions.append((png, "Output noise density", f"Noise at vcap in both modes, code 512, 50 pF. "
                             f"View: {PATH.format(core=core)}. Run A, bench noisecurve."))
        else:
            captions.append((png, "Output noise density",
                             f"Noise at vcap in both modes, code 512, 50 pF, typical corner. "
                             f"View: {PATH.format(core='extracted')}. Run B. Run A holds the quiet mode's "
                             "figures only (rows noise_100k and noise_integrated)."))
    if sections["step"] is not None:
        traces = sections["step"]
        settles = [f"{corner} {traces[corner, 'step.dat'][3] * 1e6:.3f} and {traces[corner, 'down.dat'][3] * 1e6:.3f} us"
                   for corner in corners]
        captions.append(("datasheet_step.png", "Full-scale step",
                         "vcap after the code edge from 0 to 1023 (step.dat) and back from 1023 to 0 "
                         "(down.dat) at each corner, with the +-1 LSB band around the final value. The tick "
                         "marks the settling time, which is " + ", ".join(settles) + " for the two edges. "
                         "The row step_settle holds both edges. "
                         f"View: {MACRO.format(core=core)}. Run A."))
    if sections["pm"] is not None:
        captions.append(("datasheet_phase_margin.png", "Phase margin against load",
                         f"Least phase margin of codes 0, 512 and 1023 at 10 and 50 pF, in both modes and at "
                         f"every corner. View: {PATH.format(core=core)}. Run A."))
    captions.append((sections["core"], "The drawn core",
                     "The channel string with its dummies above, the 4-bit tree below and the mirror "
                     "outputs at the right. Run C."))
    for png, title, caption in captions:
        body += [f"![{title}]({png})", "", f"{title}. {caption}", ""]
    return "\n".join(body).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write velt's datasheet from a whole sign-off run")
    parser.add_argument("--run-dir", default="build/signoff/velt", help="the run's folder (signoff's output)")
    parser.add_argument("--run", help="words that name the run; needed where report.json records no commit and date")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "velt.toml"), help="the run's configuration")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of datasheet.md and its plots")
    parser.add_argument("--allow-missing", action="append", default=[], metavar="NAMES",
                        help="benches or rows, comma-separated, that may be missing; marked 'not in this run'")
    parser.add_argument("--noise-run", default=NOISE_PNG_RUN, help="the run that made doc/noise.png")
    parser.add_argument("--core-run", default=CORE_PNG_RUN, help="the run that made doc/core.png")
    parser.add_argument("--gradient", default=str(ROOT / "doc" / "gradient.json"),
                        help="the model's INL against R1's gradient (make gradient)")
    args = parser.parse_args(argv)
    try:
        build(args)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
