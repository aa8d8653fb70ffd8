"""Datasheet of pocketbridgeamp: tables from a sign-off run, curves from the curve benches."""

import argparse
import csv
import functools
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from pocketbridgeamp import measure
from pocketbridgeamp.benches import deck_parameters, need
from pocketbridgeamp.benches import differential as differential_output
from pocketbridgeamp.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_RUN = "build/signoff/pocketbridgeamp"
DRAWN_RUNS = "build/signoff"
# the drawn blocks, each signed off in signoff/BLOCK.toml, and their short names in the source column
DRAWN = {"ccia_core": "core", "ccia_capnet": "capacitor network", "ccia_chopper": "chopper"}
CONFIG = "signoff/pocketbridgeamp.toml"
CURVE_CONFIG = "doc/curves.toml"
CURVE_RUNS = "build/datasheet"
RIPPLE_OFF_RUN = "build/ripple-off/run"
TEMPLATE = "doc/datasheet.template.md"
OUTPUT = "doc/datasheet.md"
TYPICAL = "tt"


class DatasheetError(Exception):
    pass


# Rows of the electrical table: row, parameter, conditions

ELECTRICAL = [
    ("gain_hi", "Gain, high range", "DC, bridge step, range = 1"),
    ("gain_mid", "Gain, mid range", "DC, bridge step, range = 0, mid = 1"),
    ("gain_lo", "Gain, low range", "DC, bridge step, range = 0, mid = 0"),
    ("function", "Gain of the whole IP from power-up", "high range, from the supply ramp"),
    ("noise_hi", "Input-referred noise density", "high range, 5 kOhm bridge included, estimate from .noise"),
    ("thd_hi", "THD, high range", "1.6 Vppd output, 2 kHz"),
    ("thd_mid", "THD, mid range", "1.6 Vppd output, 2 kHz, settle, hi, lo, freeze and clear from the bench"),
    ("thd_lo", "THD, low range", "1.6 Vppd output, 2 kHz"),
    ("offset_hi", "Residual input offset", "high range, no trim, clock duty 50.2 %"),
    ("ripple_rrl", "Output ripple, 200 kHz tone, high range",
     "balanced bridge, rrl = 1, window 7.5 periods after settle falls"),
    ("ripple_rrl_lo", "Output ripple, 200 kHz tone, low range",
     "balanced bridge, rrl = 1, window 20 periods after settle falls"),
    ("rrl_restart", "Output ripple, 200 kHz tone after range changes",
     "full-scale bridge, rrl = 1, high to mid and mid to low, windows 8 periods after settle falls, larger of both"),
    ("reset_charge", "Output ripple, chopper-edge glitches", "full-scale bridge after power-up, no mismatch, peak to peak"),
    ("pm_lo", "Phase margin, low range", "choppers held"),
    ("pm_cm", "Phase margin, common-mode loop", "choppers held"),
    ("startup", "Start-up time", "outputs within 1 % of full scale"),
    ("power", "Supply power", "whole IP with the 5 uA reference"),
]

SAMPLE_BOUNDS = {"3sigma": "3 sigma about it", "every": "the least and the greatest sample"}

# Model figures: those the gain equation needs, then every one shown with its meaning and unit

MODEL_REQUIRED = ["cin_ff", "cfb_ff", "cp_ff", "a0", "e_s_pct", "gain_hi_model", "gain_agree_pct"]
MODEL_FIGURES = [
    ("cin_ff", "C_in, one side", "fF"),
    ("cfb_ff", "C_fb, high range, one side", "fF"),
    ("cfb_mid_ff", "C_fb, mid range, one side", "fF"),
    ("cfb_lo_ff", "C_fb, low range, one side", "fF"),
    ("cp_ff", "C_p, high range, one side", "fF"),
    ("cp_mid_ff", "C_p, mid range, one side", "fF"),
    ("cp_lo_ff", "C_p, low range, one side", "fF"),
    ("a0", "A_0 of ccia_core", "V/V"),
    ("gbw_mhz", "GBW of ccia_core", "MHz"),
    ("e_s_pct", "e_s, 2.5 kOhm legs", "%"),
    ("vn_hi_nv", "v_n, high range, bridge included", "nV/rtHz"),
    ("vn_lo_nv", "v_n, low range, bridge included", "nV/rtHz"),
    ("k3_per_v2", "k_3 of ccia_core", "1/V2"),
    ("gain_hi_model", "G, high range, model", "V/V"),
    ("gain_hi_transistors", "G, high range, transistors", "V/V"),
    ("gain_agree_pct", "model against transistors", "%"),
    ("r_on_ohm", "R_on of one CHin gate at the bridge common mode", "Ohm"),
    ("gain_hi_blocks", "G, high range, from block runs alone", "V/V"),
    ("gain_agree_blocks_pct", "block runs alone against transistors", "%"),
    ("gain_mid_model", "G, mid range, model", "V/V"),
    ("gain_mid_transistors", "G, mid range, transistors", "V/V"),
    ("gain_lo_model", "G, low range, model", "V/V"),
    ("offset_duty_uv", "duty-cycle offset at 50.2 %, per 1 mV chopped", "uV"),
    ("ripple_off_mvpp", "ripple with the loop held, per 1 mV chopped", "mVpp"),
    ("gm4_us", "gm4 of the ripple loop's injection pair", "uS"),
    ("csens_ff", "C_sens, one side", "fF"),
    ("cint_ff", "C_int, one side", "fF"),
    ("tau_rrl_hi_us", "ripple loop time constant, high range", "us"),
    ("tau_rrl_lo_us", "ripple loop time constant, low range", "us"),
    ("ripple_floor_mvpp", "residual tone, per 1 mV of integrator offset", "mVpp"),
    ("ripple_on_hi_mvpp", "tone with the loop on, offset bench's window, high range", "mVpp"),
    ("ripple_on_lo_mvpp", "tone with the loop on, ripple_lo's window, low range", "mVpp"),
    ("hd3_hi_db", "HD3 at 1.6 Vppd, high range", "dB"),
    ("hd3_lo_db", "HD3 at 1.6 Vppd, low range", "dB"),
    ("dr_db", "DR, 10 Hz to 2 kHz, low range", "dB"),
]

PINS = [
    ("vdd", "supply", "1.62 V to 1.98 V"),
    ("vss", "supply", "ground"),
    ("inp", "input", "bridge output, positive side"),
    ("inn", "input", "bridge output, negative side"),
    ("outp", "output", "differential output, positive side, common mode 49 mV to 94 mV above vdd/2 "
              "(0.904 V at ss_cold to 1.039 V at ff_hot, ota_op)"),
    ("outn", "output", "differential output, negative side"),
    ("clk", "input", "200 kHz chopper clock, duty 50 % within 0.2 %"),
    ("range", "input", "static; 1 selects gain 100 (high range)"),
    ("mid", "input", "static, read while range is 0; 1 selects gain 100/3 (mid range), 0 gain 10 (low range)"),
    ("rrl", "input", "static; 1 runs the ripple-reduction loop, 0 holds its integrator at zero with Gm4 balanced"),
    ("rst_n", "input", "active-low reset; outputs are held shorted while low and for the settle time after"),
    ("ibias", "input", "5 uA reference current, sunk by the IP"),
]


# Configuration and values

def load_config(path, root=ROOT):
    """Corners and spec rows of a sign-off configuration with its includes; rows of a limits file are locked."""
    corners, rows = [], {}

    def visit(relative):
        file = root / relative
        if not file.exists():
            raise DatasheetError(f"{relative}: no such configuration")
        with open(file, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            visit(name)
        corners.extend(data.get("corner", []))
        for row in data.get("spec", []):
            if row["name"] in rows:
                raise DatasheetError(f"{relative}: row {row['name']} is given twice")
            rows[row["name"]] = dict(row, locked=str(relative).endswith(".limits.toml"))

    visit(path)
    if not any(corner["name"] == TYPICAL for corner in corners):
        raise DatasheetError(f"{path}: no corner {TYPICAL}")
    return corners, rows


def read_values(path):
    """values.csv of a sign-off run: row -> list of (where, value, unit)."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no such file; run the sign-off first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for line, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{line}: expected 5 fields, found {len(fields)}")
            row, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: '{text}' is not a number") from None
            if not math.isfinite(value) or not row or not where:
                raise DatasheetError(f"{path}:{line}: garbled line {fields}")
            values.setdefault(row, []).append((where, value, unit))
    return values


def characterise(name, spec, values, corners):
    """Least, typical and greatest value of one row, each with its corner."""
    if name not in values:
        raise DatasheetError(f"row {name} is not in the run's values")
    entries = values[name]
    for where, _, unit in entries:
        if unit != spec.get("unit", unit):
            raise DatasheetError(f"row {name} at {where}: unit {unit}, the specification says {spec['unit']}")

    if "samples" in spec and "statistic" in spec:
        if spec["statistic"] not in SAMPLE_BOUNDS:
            raise DatasheetError(f"row {name}: the datasheet has no words for the statistic {spec['statistic']}")
        if len(entries) != 2 or entries[0][0] != entries[1][0] or f"{spec['samples']} samples" not in entries[0][0]:
            raise DatasheetError(f"row {name}: expected the two bounds of {spec['samples']} samples, found {entries}")
        low, high = sorted(value for _, value, _ in entries)
        where = entries[0][0].split(",")[0]
        return {"min": (low, where), "typ": ((low + high) / 2, where), "max": (high, where),
                "samples": spec["statistic"]}

    if "samples" in spec:
        # a row that every sample must meet has one value a sample, at "tt sample 7"
        found, places = {}, set()
        for where, value, _ in entries:
            match = re.fullmatch(r"(\S+) sample (\d+)", where)
            if not match or match.group(2) in found:
                raise DatasheetError(f"row {name}: unexpected sample '{where}'")
            places.add(match.group(1))
            found[match.group(2)] = value
        if len(found) != spec["samples"] or len(places) != 1:
            raise DatasheetError(f"row {name}: expected {spec['samples']} samples at one corner, "
                                 f"found {len(found)} at {', '.join(sorted(places)) or 'none'}")
        where, = places
        numbers = list(found.values())
        return {"min": (min(numbers), where), "typ": (sum(numbers) / len(numbers), where),
                "max": (max(numbers), where), "samples": "every"}

    wanted = spec.get("corners", [corner["name"] for corner in corners])
    found = {}
    for where, value, _ in entries:
        if where not in wanted:
            raise DatasheetError(f"row {name}: value at {where}, which is not one of {wanted}")
        if where in found:
            raise DatasheetError(f"row {name}: two values at {where}")
        found[where] = value
    missing = [corner for corner in wanted if corner not in found]
    if missing:
        raise DatasheetError(f"row {name}: no value at {', '.join(missing)}")
    if TYPICAL not in wanted and len(found) == 1:
        # a row held at one worst corner only: its value goes under the bound that the row limits
        (where, value), = found.items()
        key = "max" if "max" in spec and "min" not in spec else "min" if "min" in spec and "max" not in spec else None
        if key is None:
            raise DatasheetError(f"row {name}: one value at {where} and a limit on both sides")
        return {key: (value, where), "samples": False}
    if TYPICAL not in found:
        raise DatasheetError(f"row {name}: no value at {TYPICAL}")
    result = {"typ": (found[TYPICAL], TYPICAL), "samples": False}
    if len(found) > 1:
        for key, value in (("min", min(found.values())), ("max", max(found.values()))):
            where = [corner for corner in wanted if found[corner] == value]
            result[key] = (value, "every corner" if len(where) == len(wanted) else ", ".join(where))
    return result


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if high is not None:
        return f"at most {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def number(value):
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


# Provenance

def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout


@functools.lru_cache
def tree_commit():
    """Short commit of the checkout, with +changes when the tree differs from it.

    The datasheet and its curves are left out, because this generator writes them while it runs.
    """
    commit = git("rev-parse", "--short", "HEAD").strip()
    outputs = ["doc/datasheet.md"] + [f"doc/{name}.png" for name in FIGURES]
    changes = git("status", "--porcelain", "--", ".", *[f":(exclude){path}" for path in outputs]).strip()
    return commit + ("+changes" if changes else "")


@functools.lru_cache
def signoff_commit(run_dir, root=ROOT):
    """Commit of a sign-off run, after checking that every input it hashed is still as it was."""
    report = Path(run_dir) / "report.json"
    if not report.exists():
        raise DatasheetError(f"{report}: no such file; run the sign-off first")
    inputs = json.loads(report.read_text()).get("inputs")
    if not inputs:
        raise DatasheetError(f"{report}: no inputs recorded")
    changed = []
    for name, digest in inputs.items():
        file = root / name
        if not file.exists() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise DatasheetError(f"{run_dir} was run on other inputs than the tree's ({', '.join(changed)}); "
                             "run it again, or name its commit with --commit")
    return tree_commit()


def curve_commit(folder, inputs, root=ROOT, remedy="make datasheet"):
    """Commit of a run outside the sign-off, which must be newer than every input of its bench."""
    log = Path(folder) / "run.log"
    if not log.exists():
        raise DatasheetError(f"{log}: no such file; run {remedy}")
    missing = [name for name in inputs if not (root / name).exists()]
    if missing:
        raise DatasheetError(f"{folder}: its inputs {', '.join(missing)} are missing")
    newer = [name for name in inputs if (root / name).stat().st_mtime > log.stat().st_mtime]
    if newer:
        raise DatasheetError(f"{folder} is older than {', '.join(newer)}; run {remedy}")
    return tree_commit()


def netlist_label(folder):
    """'extracted' and the drawn blocks whose extraction the run's cells hold, else 'schematic'."""
    cells = Path(folder) / "cells.spice"
    if not cells.exists():
        raise DatasheetError(f"{cells}: no such file")
    found = set()
    with open(cells) as handle:
        for line in handle:
            match = re.match(r"\*\s*(\w+),\s*extracted", line)
            if match and match.group(1) in DRAWN:
                found.add(match.group(1))
    names = [name for block, name in DRAWN.items() if block in found]
    if not names:
        return "schematic"
    return "extracted " + (names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1])


def bench_label(run_dir, bench):
    folders = sorted(path for path in (Path(run_dir) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{run_dir}: no runs of bench {bench}")
    labels = {netlist_label(folder) for folder in folders}
    if len(labels) != 1:
        raise DatasheetError(f"{run_dir}: bench {bench} ran on {' and '.join(sorted(labels))} netlists")
    return labels.pop()


# Model

def printed_figures(path):
    """The 'name = value' lines of a bench's output; a value that is not a number fails."""
    figures = {}
    with open(path) as handle:
        for line, text in enumerate(handle, 1):
            match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", text)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}:{line}: '{match.group(2)}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: '{match.group(2)}' is not a finite number")
            figures[match.group(1)] = value
    return figures


def pick(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: no {name}")
    return figures[name]


def model_gain(figures):
    cin, cfb, cp, a0, settling = (figures[name] for name in ("cin_ff", "cfb_ff", "cp_ff", "a0", "e_s_pct"))
    return cin / cfb * (1 - settling / 100) / (1 + (cin + cfb + cp) / (a0 * cfb))


def model_figures(run_dir, corners):
    """Model figures at each corner, or None when the run has no model bench."""
    folder = Path(run_dir) / "spec" / "model"
    names = [corner["name"] for corner in corners]
    logs = {name: folder / name / "command.log" for name in names}
    present = [name for name, log in logs.items() if log.exists()]
    if not present:
        return None
    if len(present) != len(names):
        raise DatasheetError(f"{folder}: the model ran at {', '.join(present)} only")
    result = {}
    for name, log in logs.items():
        figures = printed_figures(log)
        missing = [figure for figure in MODEL_REQUIRED if figure not in figures]
        if missing:
            raise DatasheetError(f"{log}: no {', '.join(missing)}")
        predicted = model_gain(figures)
        if abs(predicted / figures["gain_hi_model"] - 1) > 2e-4:
            raise DatasheetError(f"{log}: the datasheet's gain equation gives {predicted:.6g}, "
                                 f"the model printed gain_hi_model = {figures['gain_hi_model']:.6g}")
        result[name] = figures
    return result


# Tables

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def at(entry, key, samples):
    if key not in entry:
        return ""
    value, where = entry[key]
    if samples:
        return number(value)
    return f"{number(value)} ({where})" if key != "typ" else number(value)


def electrical_table(rows, values, corners, labels):
    body = []
    for name, parameter, conditions in ELECTRICAL:
        if name not in rows:
            raise DatasheetError(f"row {name} is not in the configuration")
        spec = rows[name]
        entry = characterise(name, spec, values, corners)
        if entry["samples"]:
            bounds = SAMPLE_BOUNDS[entry["samples"]]
            conditions += f", {spec['samples']} mismatch samples at {entry['typ'][1]}, typical is the mean, " \
                          f"min and max are {bounds}"
        elif "corners" in spec:
            conditions += f", {', '.join(spec['corners'])} only"
        bench = spec["figure"].split(".")[0]
        body.append([parameter, conditions, at(entry, "min", entry["samples"]), at(entry, "typ", entry["samples"]),
                     at(entry, "max", entry["samples"]), spec.get("unit", ""),
                     limit_text(spec) + ("" if spec["locked"] else " (design's own row)"),
                     f"{labels[bench]}, {bench}"])
    return table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"], body)


def operating_table(corners):
    by_name = {corner["name"]: corner for corner in corners}
    supplies = sorted(corner["vdd"] for corner in corners)
    temps = sorted(corner["temp"] for corner in corners)
    rows = [
        ["Supply vdd", number(supplies[0]), number(by_name[TYPICAL]["vdd"]), number(supplies[-1]), "V"],
        ["Temperature", number(temps[0]), number(by_name[TYPICAL]["temp"]), number(temps[-1]), "C"],
        ["Clock frequency", "", "200", "", "kHz"],
        ["Clock duty cycle", "49.8", "50", "50.2", "%"],
        ["Reference current into ibias", "", "5", "", "uA"],
        ["Bridge resistance, each leg", "", "2.5", "", "kOhm"],
        ["Bridge common mode", "", "vdd/2", "", "V"],
        ["Load on each output", "", "", "2", "pF"],
        ["Output swing at full scale", "", "", "1.6", "Vppd"],
    ]
    return table(["Condition", "Min", "Typ", "Max", "Unit"], rows)


def corner_table(corners):
    rows = [[corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"])] for corner in corners]
    return table(["Corner", "Process", "vdd (V)", "Temperature (C)"], rows)


def pin_table(netlist):
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+pocketbridgeamp\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{netlist}: no .subckt pocketbridgeamp")
    ports = match.group(1).split()
    described = [pin for pin, _, _ in PINS]
    if sorted(ports) != sorted(described):
        raise DatasheetError(f"{netlist}: ports {ports}, the datasheet describes {described}")
    by_pin = {pin: (direction, text) for pin, direction, text in PINS}
    return table(["Pin", "Direction", "Description"], [[pin, *by_pin[pin]] for pin in ports])


def corner_figure_table(run_dir, corners, bench, figure, label, unit):
    rows = []
    for corner in corners:
        post = Path(run_dir) / "spec" / bench / corner["name"] / "post.log"
        if not post.exists():
            raise DatasheetError(f"{post}: no such file")
        rows.append([corner["name"], number(pick(printed_figures(post), figure, post))])
    return table(["Corner", f"{label} ({unit})"], rows)


def model_section(run_dir, corners, rows):
    figures = model_figures(run_dir, corners)
    if figures is None:
        return ("The model's figures are not in this sign-off run (its bench model has not run), "
                "so the table of fitted parameters is not filled yet.")
    names = [corner["name"] for corner in corners]
    limits = {rows[row]["figure"].split(".")[1]: rows[row] for row in ("model_gain", "dr_lo") if row in rows}
    body = []
    for name, meaning, unit in MODEL_FIGURES:
        missing = [corner for corner in names if name not in figures[corner]]
        if missing:
            raise DatasheetError(f"the model printed no {name} at {', '.join(missing)}")
        limit = limit_text(limits[name]) if name in limits else ""
        body.append([f"{meaning} ({name})", *(number(figures[corner][name]) for corner in names), unit, limit])
    netlist = bench_label(run_dir, "model")
    return (f"Fitted parameters and predictions at each corner, from the model bench of the same sign-off run. "
            f"The parameters and the transistor-level gain come from block runs on the {netlist}, and every "
            f"other row is the model's prediction. The chopped offset behind the offset and ripple predictions "
            f"is a fixed 1 mV, not a fit.\n\n" + table(["Figure", *names, "Unit", "Limit"], body))


def power_table(run_dir, corners):
    return corner_figure_table(run_dir, corners, "top", "power_uw", "Power", "uW")


def ripple_table(values, corners):
    rows = []
    for corner in corners:
        found = [value for where, value, _ in values.get("reset_charge", []) if where == corner["name"]]
        if len(found) != 1:
            raise DatasheetError(f"row reset_charge: expected one value at {corner['name']}")
        rows.append([corner["name"], number(found[0])])
    return table(["Corner", "Output ripple (mVppd)"], rows)


# Ripple with and without the ripple-reduction loop

RIPPLE_FIGURES = [("tone_mvpp", "200 kHz tone"), ("ripple_raw_mvpp", "Raw peak to peak")]


def offset_folders(run_dir, wanted):
    """Folders of the offset bench's mismatch samples at typical, by sample number.

    A run with --at names its folders after the change as well (tt_rrl_level_0.0_sample_3).
    """
    folders = {}
    for folder in (Path(run_dir) / "spec" / "offset").glob(f"{TYPICAL}_*sample_*"):
        match = re.fullmatch(rf"{TYPICAL}(_.+)?_sample_(\d+)", folder.name)
        if match and folder.is_dir():
            folders[int(match.group(2))] = folder
    if len(folders) != wanted:
        raise DatasheetError(f"{run_dir}: {len(folders)} offset samples at {TYPICAL}, the row asks for {wanted}")
    return dict(sorted(folders.items()))


def ripple_samples(run_dir, wanted, level):
    """Tone and raw peak to peak of each offset sample, by sample number, from a run with rrl_level = level."""
    samples = {}
    for sample, folder in offset_folders(run_dir, wanted).items():
        post = folder / "post.log"
        if not post.exists():
            raise DatasheetError(f"{post}: no such file")
        found = deck_parameters(folder).get("rrl_level")
        if found is None:
            raise DatasheetError(f"{folder}: its deck sets no rrl_level")
        if found != level:
            raise DatasheetError(f"{folder}: its deck ran with rrl_level = {number(found)}, this table needs {level}")
        figures = printed_figures(post)
        samples[sample] = {name: pick(figures, name, post) for name, _ in RIPPLE_FIGURES}
    return samples


def ripple_runs(args, rows):
    """Offset samples of the sign-off run (rrl at 1) and of make ripple-off (rrl at 0), and the latter's commit."""
    wanted = rows["ripple_rrl"]["samples"]
    if not Path(args.ripple_off).is_dir():
        raise DatasheetError(f"{args.ripple_off}: no such run; `make ripple-off` simulates the {wanted} offset "
                             "samples with rrl at 0, which the ripple table and histogram compare with the sign-off run")
    running = ripple_samples(args.run, wanted, 1)
    held = ripple_samples(args.ripple_off, wanted, 0)
    if list(running) != list(held):
        raise DatasheetError(f"{args.ripple_off}: samples {list(held)}, the sign-off run has {list(running)}; "
                             "both must draw the same mismatch")
    for folder in offset_folders(args.ripple_off, wanted).values():
        curve_commit(folder, bench_inputs(args.config, "offset", folder), remedy="make ripple-off")
    return running, held, tree_commit()


def spread(samples, name):
    """Mean of one figure over the samples, and its worst (largest) value with the sample it comes from."""
    values = {sample: figures[name] for sample, figures in samples.items()}
    worst = max(values, key=values.get)
    return sum(values.values()) / len(values), values[worst], worst


def ripple_reduction_db(running, held):
    """How far the loop lowers the tone: the worst sample with rrl at 0 against the worst with rrl at 1."""
    _, loop, _ = spread(running, "tone_mvpp")
    _, plain, _ = spread(held, "tone_mvpp")
    if loop <= 0 or plain <= 0:
        raise DatasheetError(f"worst tone {loop} mVppd with the loop and {plain} mVppd without, not both positive")
    return 20 * math.log10(plain / loop)


def ripple_loop_table(running, held, labels):
    body = []
    for name, label in RIPPLE_FIGURES:
        stats = [spread(samples, name) for samples in (running, held)]
        body.append([f"{label}, mean", *(number(mean) for mean, _, _ in stats)])
        body.append([f"{label}, worst", *(f"{number(worst)} (sample {sample})" for _, worst, sample in stats)])
    header = ["Output ripple, balanced bridge, high range (mVppd)", f"rrl = 1, {labels[0]}", f"rrl = 0, {labels[1]}"]
    return table(header, body)


def block_area(drawn_runs, block):
    report = Path(drawn_runs) / block / "report.json"
    if not report.exists():
        raise DatasheetError(f"{report}: no such file; run signoff on signoff/{block}.toml")
    figures = json.loads(report.read_text()).get("figures", {})
    if f"{block}.area_um2" not in figures:
        raise DatasheetError(f"{report}: no {block}.area_um2")
    return figures[f"{block}.area_um2"]


def area_table(drawn_runs, commit=None):
    rows = [[block, f"{block_area(drawn_runs, block):,.0f}", f"signoff/{block}.toml",
             commit or signoff_commit(Path(drawn_runs) / block)] for block in DRAWN]
    return table(["Block", "Area (um2)", "DRC, LVS and extraction in", "Commit"], rows)


RATIOS = (("hi", "high", 100), ("mid", "mid", 100 / 3), ("lo", "low", 10))


def ratio_table(drawn_runs, corners):
    """Cin/Cfb of each range and side on the extracted ccia_capnet, from its cap_ratio bench at each corner."""
    rows = []
    for corner in corners:
        log = Path(drawn_runs) / "ccia_capnet" / "spec" / "cap_ratio" / corner["name"] / "run.log"
        if not log.exists():
            raise DatasheetError(f"{log}: no such file; run signoff on signoff/ccia_capnet.toml")
        printed = dict(re.findall(r"^(ratio_[pn]_\w+|cross_ff_\w+) = (\S+)\s*$", log.read_text(), flags=re.M))
        cells = [corner["name"]]
        for key, _, target in RATIOS:
            try:
                sides = [float(printed[f"ratio_{side}_{key}"]) for side in "pn"]
                cross = float(printed[f"cross_ff_xp_fn_{key}"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{log}: no readable ratio of range {key}") from None
            cells.append(f"{sides[0]:.5g} / {sides[1]:.5g} ({100 * (sum(sides) / 2 / target - 1):+.3f} %)")
            cells.append(f"{cross:.3g}")
        rows.append(cells)
    header = ["Corner"]
    for _, name, target in RATIOS:
        header += [f"{name} range, xp / xn side (against {number(target)})", f"{name} range, xp to fn (fF)"]
    return table(header, rows)


def figure_caption(path):
    """Caption that the curves step wrote into the PNG."""
    from PIL import Image
    if not Path(path).exists():
        raise DatasheetError(f"{path}: no such file; run make datasheet")
    with Image.open(path) as image:
        caption = image.text.get("Description")
    if not caption:
        raise DatasheetError(f"{path}: no caption in its metadata")
    return caption


def control_note(run_dir):
    cells = Path(run_dir) / "spec" / "top" / TYPICAL / "cells.spice"
    if not cells.exists():
        raise DatasheetError(f"{cells}: no such file")
    if "ccia_ctrl" in cells.read_text():
        return ""
    return ("In the runs named here the top level still makes settle and hi from rst_n and range with "
            "kit inverters, so settle falls with rst_n and the curves do not show the synchroniser's delay.")


def fill(template, fields):
    def replace(match):
        if match.group(1) not in fields:
            raise DatasheetError(f"template: unknown field {match.group(1)}")
        return str(fields[match.group(1)])

    text = re.sub(r"\{\{(\w+)\}\}", replace, template)
    unused = [name for name in fields if "{{" + name + "}}" not in template]
    if unused:
        raise DatasheetError(f"template: no place for {', '.join(unused)}")
    return text


def tables(args):
    corners, rows = load_config(args.config)
    run_dir = args.run
    values = read_values(run_dir / "spec" / "values.csv")
    commit = args.commit or signoff_commit(run_dir)
    benches = {rows[name]["figure"].split(".")[0] for name, _, _ in ELECTRICAL if name in rows}
    labels = {bench: bench_label(run_dir, bench) for bench in sorted(benches)}
    running, held, held_commit = ripple_runs(args, rows)
    ripple_labels = [f"sign-off run, commit {commit}", f"make ripple-off, commit {held_commit}"]

    fields = {
        "commit": commit,
        "corners": corner_table(corners),
        "pins": pin_table(ROOT / "ip" / "pocketbridgeamp.spice"),
        "operating": operating_table(corners),
        "electrical": electrical_table(rows, values, corners, labels),
        "model": model_section(run_dir, corners, rows),
        "power": power_table(run_dir, corners),
        "ripple": ripple_table(values, corners),
        "ripple_loop": ripple_loop_table(running, held, ripple_labels),
        "ripple_reduction": f"{ripple_reduction_db(running, held):.1f}",
        "offset_samples": rows["offset_hi"]["samples"],
        "areas": area_table(args.drawn_runs, args.commit),
        "ratios": ratio_table(args.drawn_runs, corners),
        "top_netlist": labels["top"],
        "control_note": control_note(run_dir),
    }
    for name in FIGURES:
        fields[f"caption_{name}"] = figure_caption(args.doc / f"{name}.png")
    text = fill(args.template.read_text(), fields)
    template = os.path.relpath(args.template, ROOT)
    header = f"<!-- Generated by pocketbridgeamp/datasheet.py from {template}; edit that file, not this one. -->\n"
    args.out.write_text(header + text)
    print(f"wrote {os.path.relpath(args.out, ROOT)} from {os.path.relpath(run_dir, ROOT)} (commit {commit})")


# Curves

def tone_gains(folder):
    """Complex gain at every tone of a freq bench, fitted over one period of f0 on the raw output."""
    params = deck_parameters(folder)
    period, base, start = need(params, "period", "f0", "t_window")
    length = 1 / base
    if abs(length / period - round(length / period)) > 1e-6:
        raise DatasheetError(f"{folder}: 1/f0 is not a whole number of clock periods")
    time, differential, _, _, settle = differential_output(str(folder))
    measure.settle_clear(time, settle, start, start + length, 0.5)
    source_time, (source,) = measure.read_columns(Path(folder) / "bridge.txt", 1)

    grid = start + np.arange(int(round(length / 5e-9))) * 5e-9
    output = np.interp(grid, time, differential)
    bridge = np.interp(grid, source_time, source)
    spectrum = np.abs(np.fft.rfft(bridge)) / len(grid)
    below_nyquist = int(round(1 / (2 * period * base)))
    tones = np.nonzero(spectrum[1:below_nyquist] > 0.1 * spectrum.max())[0] + 1
    if len(tones) == 0:
        raise DatasheetError(f"{folder}: no tone in the bridge voltage")

    # The fit carries a drift, so the loop's slow settling is not taken for the lowest tone. The drift
    # is a staircase of clock periods, because a straight ramp would pick up the chopper ripple.
    phase = 2 * np.pi * base * (grid - start)
    columns = [np.ones_like(grid), np.floor((grid - start) / period) * period / length]
    for k in tones:
        columns += [np.cos(k * phase), np.sin(k * phase)]
    basis = np.stack(columns, axis=1)

    def phasors(signal):
        fit = np.linalg.lstsq(basis, signal, rcond=None)[0]
        return fit[2::2] - 1j * fit[3::2]

    return tones * base, phasors(output) / phasors(bridge)


def corner_frequency(frequency, gain):
    """Where |gain| first falls 3 dB below its value at the lowest tone (None if it never does)."""
    level = 20 * np.log10(np.abs(gain) / abs(gain[0]))
    below = np.nonzero(level < -3)[0]
    if len(below) == 0:
        return None
    k = below[0]
    fraction = (-3 - level[k - 1]) / (level[k] - level[k - 1])
    return float(np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1])))


def freq_curve(args, plt):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    sources, notes = [], []
    for bench, label in (("freq_hi", "high range"), ("freq_lo", "low range")):
        folder = Path(args.runs) / bench / "spec" / bench / TYPICAL
        frequency, gain = tone_gains(folder)
        magnitude.semilogx(frequency / 1e3, 20 * np.log10(np.abs(gain)), "o-", label=label)
        phase.semilogx(frequency / 1e3, np.degrees(np.angle(gain)), "o-", label=label)
        sources.append((bench, folder, CURVE_CONFIG, "curve"))
        corner = corner_frequency(frequency, gain)
        notes.append(f"the {label} falls 3 dB below its {frequency[0] / 1e3:g} kHz gain at {corner / 1e3:.0f} kHz"
                     if corner else f"the {label} stays within 3 dB up to {frequency[-1] / 1e3:g} kHz")
    magnitude.set_ylabel("Gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (kHz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    title = "Closed-loop gain against frequency, both ranges, choppers running"
    note = " and ".join(notes)
    return fig, title, sources, f"{note[0].upper()}{note[1:]}. {BLOCKS_NOTE}"


def noise_curve(args, plt):
    folder = Path(args.runs) / "noise" / "spec" / "noise_spectrum" / TYPICAL
    frequency, (inoise, _) = measure.read_columns(folder / "spectrum.txt", 2)
    at_chop = float(np.exp(np.interp(math.log(200e3), np.log(frequency), np.log(inoise))))
    corners, _ = load_config(args.config)
    temperature = next(corner["temp"] for corner in corners if corner["name"] == TYPICAL)
    bridge = math.sqrt(4 * 1.380649e-23 * (273.15 + temperature) * 5e3)
    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.loglog(frequency, 1e9 * inoise, label="choppers held in phase 1")
    axis.axhline(1e9 * bridge, color="gray", linestyle="--", label="5 kOhm bridge alone")
    axis.plot([200e3], [1e9 * at_chop], "o", label=f"200 kHz: {1e9 * at_chop:.1f} nV/rtHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    title = ("Input-referred noise, high range, estimate from .noise with the choppers held "
             "(ngspice has no periodic noise analysis)")
    return fig, title, [("noise_spectrum", folder, CURVE_CONFIG, "curve")]


def step_curve(args, plt):
    folder = Path(args.run) / "spec" / "top" / TYPICAL
    params = deck_parameters(folder)
    period, flip, end, average = need(params, "period", "t_flip", "t_end", "average")
    time, differential, _, _, settle = differential_output(str(folder))
    count = int(round(end / period))
    averages = measure.period_averages(time, differential, 0.0, period, count)
    start = flip - int(average) * period
    window = (time >= start) & (time <= flip)
    ripple = differential[window].max() - differential[window].min()

    fig, (whole, zoom) = plt.subplots(1, 2, figsize=(8.0, 3.6), gridspec_kw={"width_ratios": [2, 1]})
    whole.plot(1e6 * time, differential, linewidth=0.4, label="outp - outn")
    whole.step(1e6 * period * np.arange(1, count + 1), averages, where="pre", label="clock-period averages")
    whole.fill_between(1e6 * time, 0, 1, where=settle > 0.5, transform=whole.get_xaxis_transform(),
                       color="gray", alpha=0.2, label="settle high")
    whole.axvline(1e6 * flip, color="gray", linestyle=":")
    whole.set_xlabel("Time (us)")
    whole.set_ylabel("Output (V)")
    whole.legend(fontsize=8)
    zoom.plot(1e6 * time[window], 1e3 * differential[window], linewidth=0.6)
    zoom.set_xlabel("Time (us)")
    zoom.set_ylabel("Output (mV)")
    zoom.set_title(f"ripple {1e3 * ripple:.0f} mVppd", fontsize=9)
    for axis in (whole, zoom):
        axis.grid(True, alpha=0.3)
    title = "Output from power-up with a full-scale bridge, then a bridge step, high range"
    return fig, title, [("top", folder, CONFIG, "signoff")]


def thd_curve(args, plt):
    folders = sorted((Path(args.runs) / "thd" / "spec" / "thd_sweep").glob(f"{TYPICAL}_amplitude_*"))
    if not folders:
        raise DatasheetError(f"{args.runs}/thd: no runs of bench thd_sweep")
    reference = Path(args.run) / "spec" / "thd_hi" / TYPICAL
    points = []
    for folder in folders + [reference]:
        figures = printed_figures(folder / "post.log")
        points.append((pick(figures, "vout_ppd", folder), pick(figures, "thd_db", folder)))
    sweep = sorted(points[:-1])

    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot([p[0] for p in sweep], [p[1] for p in sweep], "o-", label="thd_sweep")
    axis.plot([points[-1][0]], [points[-1][1]], "s", label="thd_hi, whole IP, sign-off run")
    axis.axhline(-60, color="gray", linestyle="--", label="limit at 1.6 Vppd")
    axis.set_xlabel("Output amplitude (Vppd)")
    axis.set_ylabel("THD (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    sources = [("thd_sweep", folder, CURVE_CONFIG, "curve") for folder in folders] + [("thd_hi", reference, CONFIG, "signoff")]
    title = "THD of a 2 kHz tone against output amplitude, high range"
    return fig, title, sources, BLOCKS_NOTE


def offset_curve(args, plt):
    _, rows = load_config(args.config)
    wanted = rows["offset_hi"]["samples"]
    folders = list(offset_folders(args.run, wanted).values())
    offsets = np.array([pick(printed_figures(folder / "post.log"), "vos_uv", folder) for folder in folders])
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    low, high = rows["offset_hi"]["min"], rows["offset_hi"]["max"]
    edges = np.arange(5 * math.floor(min(low, offsets.min()) / 5), 5 * math.ceil(max(high, offsets.max()) / 5) + 5, 5)
    axis.hist(offsets, bins=edges, edgecolor="black")
    for value, style in ((mean - 3 * sigma, ":"), (mean + 3 * sigma, ":"), (low, "--"), (high, "--")):
        axis.axvline(value, color="gray", linestyle=style)
    axis.set_xlabel("Residual input offset (uV)")
    axis.set_ylabel("Samples")
    axis.set_title(f"mean {mean:+.1f} uV, sigma {sigma:.1f} uV (dotted: 3 sigma, dashed: limit)", fontsize=9)
    axis.grid(True, alpha=0.3)
    title = f"Residual input offset of {wanted} mismatch samples, high range, clock duty 50.2 %"
    return fig, title, [("offset", folder, CONFIG, "signoff") for folder in folders]


def ripple_curve(args, plt):
    _, rows = load_config(args.config)
    running, held, _ = ripple_runs(args, rows)
    loop = np.array([figures["tone_mvpp"] for figures in running.values()])
    plain = np.array([figures["tone_mvpp"] for figures in held.values()])
    limit = rows["ripple_rrl"]["max"]
    low = min(loop.min(), plain.min(), limit) / 1.5
    high = max(loop.max(), plain.max(), limit) * 1.5
    edges = np.geomspace(low, high, 31)

    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.hist(plain, bins=edges, color="tab:gray", edgecolor="black", label="rrl = 0, loop held")
    axis.hist(loop, bins=edges, color="tab:blue", edgecolor="black", alpha=0.8, label="rrl = 1, loop running")
    axis.axvline(limit, color="black", linestyle="--", label=f"ripple_rrl limit, {number(limit)} mVppd")
    axis.set_xscale("log")
    axis.set_xlabel("200 kHz tone of the differential output (mVppd)")
    axis.set_ylabel("Samples")
    axis.set_title(f"worst {loop.max():.3g} mVppd with the loop and {plain.max():.3g} mVppd without, "
                   f"{ripple_reduction_db(running, held):.1f} dB", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    title = (f"200 kHz output tone of {len(loop)} mismatch samples, high range, balanced bridge, "
             "ripple-reduction loop running and held")
    wanted = rows["ripple_rrl"]["samples"]
    sources = [("offset", folder, CONFIG, "signoff") for folder in offset_folders(args.run, wanted).values()]
    sources += [("offset", folder, CONFIG, "ripple-off") for folder in offset_folders(args.ripple_off, wanted).values()]
    return fig, title, sources


CURVES = {
    "gain_frequency": freq_curve,
    "noise_spectrum": noise_curve,
    "bridge_step": step_curve,
    "thd_amplitude": thd_curve,
    "offset_histogram": offset_curve,
    "ripple_histogram": ripple_curve,
}
FIGURES = list(CURVES)
BLOCKS_NOTE = ("The curve benches wire the blocks as the top level does but drive settle, hi, lo, freeze "
               "and clear themselves, leaving out the control logic, which has no part in the signal path "
               "once settle has fallen and the loop's freeze has ended.")


def read_toml(path, root=ROOT):
    file = root / path
    if not file.exists():
        raise DatasheetError(f"{path}: no such file")
    with open(file, "rb") as handle:
        return tomllib.load(handle)


def same_setup(curve_config, config, root=ROOT):
    """Fail unless the curves simulate the very cells, layouts and options of the sign-off."""
    curve, signoff = read_toml(curve_config, root), read_toml(config, root)
    for key in ("spice", "library", "cell"):
        if curve.get(key) != signoff.get(key):
            raise DatasheetError(f"{curve_config}: [{key}] differs from that of {config}")


def included(path, root=ROOT):
    file = root / path
    if file.suffix not in (".sp", ".spice") or not file.exists():
        return []
    return re.findall(r"^\.include\s+(\S+)", file.read_text(), re.MULTILINE | re.IGNORECASE)


def bench_inputs(config, bench, folder, root=ROOT):
    """Files that a run depends on: the deck and what it includes, each cell that the run holds, the measurements."""
    setup = read_toml(config, root)
    decks = {entry["name"]: entry.get("deck") for entry in setup.get("bench", [])}
    if not decks.get(bench):
        raise DatasheetError(f"{config}: no deck for bench {bench}")
    files = [decks[bench], *included(decks[bench], root), "pocketbridgeamp/benches.py",
             "pocketbridgeamp/measure.py", "pocketbridgeamp/spice.py"]

    library = setup.get("library", {})
    entries = {entry["name"]: entry for entry in setup.get("cell", [])}
    cells = Path(folder) / "cells.spice"
    if not cells.exists():
        raise DatasheetError(f"{cells}: no such file")
    held = set(re.findall(r"^\.subckt\s+(\S+)", cells.read_text(), re.MULTILINE | re.IGNORECASE))
    for name in library.get("cells", []):
        if name not in held:
            continue
        entry = entries.get(name, {})
        source = entry.get("layout") or entry.get("schematic") or library["schematic"].format(cell=name)
        files += [source, *included(source, root)]
    return files


def corner_of(folder, corners):
    name = Path(folder).name
    matches = [corner["name"] for corner in corners if name == corner["name"] or name.startswith(corner["name"] + "_")]
    if not matches:
        raise DatasheetError(f"{folder}: no corner in its name")
    return max(matches, key=len)


def provenance(sources, args, corners):
    """One phrase for each distinct run behind a curve: netlist, bench, configuration, corner, commit.

    A source names its run: "signoff" (the sign-off run), "curve" (make datasheet) or "ripple-off".
    """
    phrases = []
    for bench, folder, config, run in sources:
        if run == "signoff":
            commit, where = args.commit or signoff_commit(args.run), "the sign-off run"
        elif run == "ripple-off":
            commit = curve_commit(folder, bench_inputs(config, bench, folder), remedy="make ripple-off")
            where = f"signoff sim of {config} with rrl at 0 (make ripple-off)"
        else:
            commit, where = curve_commit(folder, bench_inputs(config, bench, folder)), f"signoff sim of {config}"
        phrase = f"{netlist_label(folder)}, bench {bench} in {where}, {corner_of(folder, corners)}, commit {commit}"
        if phrase not in phrases:
            phrases.append(phrase)
    return "; ".join(phrases)


def curves(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners, _ = load_config(args.config)
    same_setup(CURVE_CONFIG, args.config)
    for name, draw in CURVES.items():
        fig, title, sources, *note = draw(args, plt)
        source = provenance(sources, args, corners)
        caption = " ".join([f"{title}.", f"{source[0].upper()}{source[1:]}.", *note])
        fig.suptitle(f"{title}\n{source}", fontsize=7, wrap=True)
        fig.tight_layout()
        path = args.doc / f"{name}.png"
        fig.savefig(path, dpi=100, metadata={"Description": caption, "Software": "pocketbridgeamp/datasheet.py"})
        plt.close(fig)
        size = path.stat().st_size
        if size > 150_000:
            raise DatasheetError(f"{path}: {size} bytes, more than 150 kB")
        print(f"wrote {os.path.relpath(path, ROOT)} ({size // 1000} kB): {caption}")


def check(args):
    same_setup(CURVE_CONFIG, args.config)
    for run in (args.run, *(args.drawn_runs / block for block in DRAWN)):
        print(f"{os.path.relpath(run, ROOT)}: commit {args.commit or signoff_commit(run)}")
    _, rows = load_config(args.config)
    *_, commit = ripple_runs(args, rows)
    print(f"{os.path.relpath(args.ripple_off, ROOT)}: commit {commit}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pocketbridgeamp.datasheet")
    parser.add_argument("step", choices=["check", "curves", "tables"])
    parser.add_argument("--run", default=SIGNOFF_RUN, help="sign-off run of pocketbridgeamp")
    parser.add_argument("--drawn-runs", default=DRAWN_RUNS, help="folder of the drawn blocks' sign-off runs")
    parser.add_argument("--runs", default=CURVE_RUNS, help="folder of the curve runs")
    parser.add_argument("--ripple-off", default=RIPPLE_OFF_RUN, help="offset samples with rrl at 0, from make ripple-off")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--template", default=TEMPLATE)
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--doc", default="doc", help="folder of the curves")
    parser.add_argument("--commit", help="commit of the sign-off run, when its inputs differ from the tree")
    args = parser.parse_args(argv)
    for name in ("run", "drawn_runs", "runs", "ripple_off", "template", "out", "doc"):
        setattr(args, name, ROOT / getattr(args, name))
    try:
        {"check": check, "curves": curves, "tables": tables}[args.step](args)
    except (DatasheetError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
