# ============================================================================
# datasheet.py  datasheet curves and results from a sign-off run
# ============================================================================

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

from . import MeasurementError, rectifier, spice_run, waveform, wake

CONFIG = spice_run.ROOT / "signoff" / "pirogue_rect.toml"
DOC = spice_run.ROOT / "doc"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LEVELS = (2.8, 3.0, 3.6)
LOADS = (500, 1000, 2000, 5000)
NOMINAL_LOAD = 1000
NOMINAL_LEVEL = 3.0
CODE_COLUMNS = ["cycle", "time_s", "code_on_a", "code_off_a", "code_on_b", "code_off_b", "cal_busy"]
FIRST_TABLE = 5

SIZE = (6.4, 4.0)
DPI = 80
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:orange", "ff_hot": "tab:red"}

# Benches whose figures come from the model or from the logic alone
MODEL_BENCHES = {"calmodel": "model", "logic": "model", "model": "model and extracted half"}
LOGIC_BENCHES = {"reset": "RTL in Icarus", "flow": "routed logic"}
EXTRACTED_MARK = "half_core, extracted by the project"


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def run_folder(run, bench, corner, conditions=None):
    """Folder of one plain run of a bench, by corner and numeric conditions.

    signoff names the folder after the corner and each condition in
    alphabetical order (tt_rload_500_vpk_3.0); mismatch samples carry a
    further _sample_N and are never taken.
    """
    conditions = dict(sorted((conditions or {}).items()))
    parent = Path(run) / "spec" / bench
    pattern = re.compile(re.escape(corner) + "".join(f"_{re.escape(name)}_([^_]+)" for name in conditions) + "$")
    for folder in sorted(parent.glob(f"{corner}*")):
        found = pattern.fullmatch(folder.name)
        if found and folder.is_dir() and all(_same(text, value) for text, value in zip(found.groups(), conditions.values())):
            return folder
    wanted = " ".join([corner, *(f"{name}={value}" for name, value in conditions.items())])
    raise MeasurementError(f"{parent}: no run of bench {bench} at {wanted}")


def _same(text, value):
    try:
        return math.isclose(float(text), value, rel_tol=1e-9)
    except ValueError:
        return False


def read_figures(folder):
    """Figures printed as 'name = number' in a run's logs, each name with its values in order."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise MeasurementError(f"{folder}: no run.log, post.log or command.log")
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            name, equals, value = line.partition("=")
            if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name.strip()):
                continue
            try:
                found.setdefault(name.strip(), []).append(float(value.split()[0]))
            except (ValueError, IndexError):
                continue
    return found


def printed(folder, name):
    """One printed figure of a run; its first value where it is printed more than once."""
    values = read_figures(folder).get(name)
    if not values or not math.isfinite(values[0]):
        raise MeasurementError(f"{folder}: no figure {name}")
    return values[0]


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def level_curves(run):
    """PCE and VCR at each input peak, by corner."""
    curves = {}
    for corner in CORNERS:
        folders = [run_folder(run, "rect", corner, {"vpk": level}) for level in LEVELS]
        curves[corner] = {
            "pce_pct": np.array([printed(folder, "pce_pct") for folder in folders]),
            "vcr": np.array([printed(folder, "vcr") for folder in folders]),
        }
    return curves


def load_curve(run):
    """PCE at each load at tt and 3.0 V peak, the 1 kOhm point from the pce row's run."""
    values = []
    for load in LOADS:
        if load == NOMINAL_LOAD:
            folder = run_folder(run, "rect", "tt", {"vpk": NOMINAL_LEVEL})
        else:
            try:
                folder = run_folder(run, "rect", "tt", {"rload": load, "vpk": NOMINAL_LEVEL})
            except MeasurementError as error:
                raise MeasurementError(f"{error} (row pce_load is not in this run)") from None
        values.append(printed(folder, "pce_pct"))
    return np.array(LOADS, dtype=float), np.array(values)


def read_codes(path):
    """Columns of a calmodel code trajectory."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such code trajectory")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0][1].split() != CODE_COLUMNS:
        raise MeasurementError(f"{path}: the first line must name the columns {' '.join(CODE_COLUMNS)}")
    rows = waveform.numbers(path, lines[1:], len(CODE_COLUMNS))
    if len(rows) < 2:
        raise MeasurementError(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: cycles run backwards")
    return {name: table[:, index] for index, name in enumerate(CODE_COLUMNS)}


def code_trajectories(run):
    return {corner: read_codes(run_folder(run, "calmodel", corner) / "calmodel_codes.txt") for corner in CORNERS}


def release_times(folder):
    """Power-down and release instants given to the wake measurement of a run."""
    command = Path(folder) / "post.log.cmd"
    if not command.is_file():
        raise MeasurementError(f"{command}: no measurement command")
    words = command.read_text().replace("'", " ").split()
    found = {}
    for option in ("--t-pd", "--t-release"):
        if option not in words[:-1]:
            raise MeasurementError(f"{command}: no {option}")
        found[option] = float(words[words.index(option) + 1])
    return found["--t-pd"], found["--t-release"]


def wake_run(run):
    folder = run_folder(run, "wake", "tt", {"vpk": NOMINAL_LEVEL})
    t_pd, t_release = release_times(folder)
    columns = waveform.read(folder / "wake.txt", wake.COLUMNS)
    return folder, columns, t_pd, t_release


# ---------------------------------------------------------------------------
# Pictures
# ---------------------------------------------------------------------------

def plot_levels(curves, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner, values in curves.items():
        left.plot(LEVELS, values["pce_pct"], "o-", color=COLOURS[corner], label=corner)
        right.plot(LEVELS, values["vcr"], "o-", color=COLOURS[corner], label=corner)
    left.axhline(75, color="grey", linestyle="--", linewidth=1)
    right.axhline(0.85, color="grey", linestyle="--", linewidth=1)
    left.set_ylabel("PCE, %")
    right.set_ylabel("VCR")
    for axes in (left, right):
        axes.set_xlabel("input peak, V")
        axes.set_xticks(LEVELS)
        axes.grid(alpha=0.3)
    right.legend(fontsize=7)
    figure.suptitle("rect bench, extracted half, after calibration", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_load(loads, pce, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(loads, pce, "o-", color=COLOURS["tt"])
    axes.axhline(75, color="grey", linestyle="--", linewidth=1)
    axes.set_xticks(loads)
    axes.set_xticklabels([f"{load:g}" for load in loads])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("load, Ohm (with 1 nF)")
    axes.set_ylabel("PCE, %")
    axes.grid(alpha=0.3)
    axes.set_title("rect bench, tt, 3.0 V peak, extracted half, after calibration", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_wake(columns, t_pd, t_release, wake_us, path):
    time = columns["time"]
    edges = rectifier.rising_crossings(time, columns["vin"])
    pce = wake.cycle_efficiency(time, columns, edges)
    middle = 0.5 * (edges[:-1] + edges[1:])
    shown = time >= t_pd - 1e-6

    figure, (top, centre, bottom) = plt.subplots(3, 1, figsize=SIZE, sharex=True)
    top.plot(time[shown] * 1e6, columns["vout"][shown], color="tab:blue", linewidth=0.8)
    top.set_ylabel("VRECT, V")
    kept = middle >= t_pd - 1e-6
    centre.plot(middle[kept] * 1e6, pce[kept], ".-", color="tab:green", markersize=3, linewidth=0.8)
    centre.set_ylabel("PCE, %")
    bottom.plot(time[shown] * 1e6, columns["ibias"][shown] * 1e6, color="tab:orange", linewidth=0.8)
    bottom.set_ylabel("bias, uA")
    bottom.set_xlabel("us")
    for axes in (top, centre, bottom):
        axes.axvspan(t_pd * 1e6, t_release * 1e6, color="grey", alpha=0.2)
        axes.axvline((t_release + wake_us * 1e-6) * 1e6, color="black", linestyle=":", linewidth=1)
        axes.grid(alpha=0.3)
    top.set_title("wake bench, tt, 3.0 V peak, extracted half: power-down shaded, wake-up dotted", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_codes(trajectories, path, limit=100):
    """Codes against gate cycles from the reset's release, each corner lifted a little so that none hides another."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    end = limit + 5
    for number, (corner, codes) in enumerate(trajectories.items()):
        released = np.nonzero(codes["cal_busy"] > 0.5)[0]
        if not len(released):
            raise MeasurementError(f"{corner}: CAL_BUSY never rises in the code trajectory")
        first = released[0]
        cycles = np.append(codes["cycle"][first:], end)
        lift = 0.08 * (number - 1.5)
        for axes, edge in ((top, "on"), (bottom, "off")):
            for half, style in (("a", "-"), ("b", ":")):
                steps = codes[f"code_{edge}_{half}"][first:]
                axes.step(cycles, np.append(steps, steps[-1]) + lift, where="post", color=COLOURS[corner],
                          linestyle=style, label=f"{corner}, half {half.upper()}")
    top.set_ylabel("on code")
    bottom.set_ylabel("off code")
    bottom.set_xlabel("gate cycles from the first gate edge")
    for axes in (top, bottom):
        axes.axvline(limit, color="grey", linestyle="--", linewidth=1)
        axes.set_ylim(-0.5, 7.5)
        axes.set_yticks(range(8))
        axes.grid(alpha=0.3)
    top.legend(fontsize=6, ncol=4, loc="upper right")
    top.set_title("calmodel bench, rect_cal on the model fitted at each corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Results table
# ---------------------------------------------------------------------------

def read_values(path):
    """Rows of spec/values.csv, each as {row, where, value, unit, netlist}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        absent = [name for name in ("row", "where", "value", "unit", "netlist") if name not in (table.fieldnames or [])]
        if absent:
            raise MeasurementError(f"{path}: no column {', '.join(absent)}")
        rows = []
        for line in table:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}:{table.line_num}: value {line['value']!r} is not a number") from None
            rows.append({**line, "value": value})
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def specification_rows(config=CONFIG):
    """Rows of the sign-off configuration, each marked whether the locked specification holds it."""
    config = Path(config)
    own = tomllib.loads(config.read_text())
    limits = tomllib.loads((spice_run.ROOT / own["include"]).read_text()) if "include" in own else {}
    return ([{**row, "locked": True} for row in limits.get("spec", [])]
            + [{**row, "locked": False} for row in own.get("spec", [])])


def margin(row, value):
    """Distance inside the row's limits, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides, default=0.0)


def worst(row, values):
    """The entry of values with the least margin, first in order where two are equal."""
    if not values:
        raise MeasurementError(f"row {row['name']}: no values")
    return min(values, key=lambda entry: margin(row, entry["value"]))


def limit_text(row):
    unit = row.get("unit", "")
    unit = unit if unit in ("", "%") else f" {unit}"
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"exactly {low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "none"


def source(run, row, entry):
    """Model, schematic or extracted half, for the run behind an entry of values.csv."""
    bench = row["figure"].rpartition(".")[0]
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench]
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    name = re.sub(r"[^\w.+-]", "_", re.sub(r",.*", "", entry["where"]))
    folder = Path(run) / "spec" / bench
    found = [folder / name] if (folder / name).is_dir() else sorted(folder.glob(f"{name}_sample_*"))
    cells = (found or [folder / name])[0] / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells}: no netlist for row {row['name']}")
    return "extracted half" if EXTRACTED_MARK in cells.read_text(errors="replace")[:4000] else entry["netlist"]


def report_items(path):
    """Verdict of the run, its failed checks, and each item of its spec check by row."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such report")
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        items = checks["spec"]["items"]
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    except (KeyError, TypeError):
        raise MeasurementError(f"{path}: no spec check with items") from None
    failed = [name for name, check in checks.items() if check.get("status") in ("fail", "error")]
    return report.get("verdict", ""), failed, {item["name"]: item for item in items if "name" in item}


def status(row, chosen, item):
    """met, missed or open for a binding row, from report.json; stretch rows from their value."""
    if row.get("stretch"):
        if chosen is None:
            return "stretch, not measured"
        return "stretch, " + ("met" if margin(row, chosen["value"]) >= 0 else "missed")
    if item is None:
        raise MeasurementError(f"row {row['name']} has no item in report.json, so the run is older than the configuration")
    if item.get("status") == "error" or chosen is None:
        return "not measured: " + " ".join(str(item.get("text", "")).split()[:20])
    passed = item.get("status") == "pass"
    if passed != (margin(row, chosen["value"]) >= 0):
        raise MeasurementError(f"row {row['name']}: report.json and values.csv disagree")
    if passed:
        return "met"
    return "missed, open item" if "pending" in item else "missed"


def results(run, rows, values, items):
    """One line of the results table for each row."""
    by_row = {}
    for entry in values:
        by_row.setdefault(entry["row"], []).append(entry)
    lines = []
    for row in rows:
        entries = by_row.get(row["name"], [])
        chosen = worst(row, entries) if entries else None
        lines.append({
            "name": row["name"], "about": row.get("about", ""), "limit": limit_text(row), "locked": row["locked"],
            "value": f"{chosen['value']:.4g}" if chosen else "",
            "where": place(chosen["where"]) if chosen else "",
            "source": source(run, row, chosen) if chosen else "",
            "status": status(row, chosen, items.get(row["name"])),
        })
    return lines


def place(where):
    """signoff's point (ss_hot vpk=3.0 sample 3) in words (ss_hot, 3.0 V peak, seed 3)."""
    words = re.sub(r"\bsample (\d+)", r"seed \1", where)
    words = re.sub(r"\bvpk=([0-9.]+)", r"\1 V peak", words)
    return re.sub(r" (?=\S+=|\d+(\.\d+)? V peak|seed )", ", ", words)


def cell(text):
    return " ".join(str(text).split()) or " "


def list_table(title, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 16 30 12 9 16 12 10", ""]
    heading = ["Row", "What it is", "Limit", "Worst", "Where", "From", "Status"]
    for line in [heading] + [[line["name"], line["about"], line["limit"], line["value"], line["where"],
                              line["source"], line["status"]] for line in lines]:
        out.append(f"   * - {cell(line[0])}")
        out += [f"     - {cell(item)}" for item in line[1:]]
    return out


def write_results(lines, verdict, failed, path, first=FIRST_TABLE):
    specification = [line for line in lines if line["locked"]]
    own = [line for line in lines if not line["locked"]]
    checks = f" Its {' and '.join(failed)} {'check' if len(failed) == 1 else 'checks'} failed." if failed else ""
    text = [".. Generated by pirogue_meas/datasheet.py from the sign-off run's spec/values.csv and report.json;"
            " do not edit by hand.", ""]
    text += [f"The sign-off run ended SIGNOFF {verdict}.{checks} Table {first} gives every row of the"
             " specification with its worst value, and table {second} the rows of the design reviews and of the"
             " blocks.".format(second=first + 1), ""]
    text += list_table(f"Table {first}. Rows of the specification", specification) + [""]
    text += list_table(f"Table {first + 1}. Rows of the design reviews and blocks", own) + [""]
    Path(path).write_text("\n".join(text))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def draw(run, doc):
    """Each picture and the results table in turn; the errors of those that failed."""
    run, doc = Path(run), Path(doc)
    if not (run / "spec").is_dir():
        raise MeasurementError(f"{run}: no spec folder, so not a finished sign-off run")

    def levels():
        plot_levels(level_curves(run), doc / "pce_vcr_vpk.png")

    def load():
        plot_load(*load_curve(run), doc / "pce_load.png")

    def wake_up():
        folder, columns, t_pd, t_release = wake_run(run)
        plot_wake(columns, t_pd, t_release, printed(folder, "wake_us"), doc / "wake_tt.png")

    def codes():
        plot_codes(code_trajectories(run), doc / "calmodel_codes.png")

    def table():
        verdict, failed, items = report_items(run / "report.json")
        lines = results(run, specification_rows(), read_values(run / "spec" / "values.csv"), items)
        write_results(lines, verdict, failed, doc / "datasheet_results.rst")

    errors = []
    for name, step in (("pce_vcr_vpk", levels), ("pce_load", load), ("wake_tt", wake_up),
                       ("calmodel_codes", codes), ("datasheet_results", table)):
        try:
            step()
        except MeasurementError as error:
            errors.append(f"{name}: {error}")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves and results table from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/pirogue_rect", help="folder of a finished sign-off run")
    parser.add_argument("--doc", default=str(DOC), help="folder to write into")
    args = parser.parse_args(argv)
    try:
        errors = draw(args.run, args.doc)
    except MeasurementError as error:
        errors = [str(error)]
    for error in errors:
        print(f"Error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
