"""Datasheet curves, the results values file and the README's and datasheet's results tables"""

import csv
import dataclasses
import io
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plavon import plot  # noqa: E402
from plavon.measure import MeasureError, load_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "build" / "sweeps"
DOC = ROOT / "doc"
LAYOUT_PICTURE = "plavon_core_layout.png"
DATASHEET = DOC / "datasheet.md"
README = ROOT / "README.md"
VALUES = DOC / "results.csv"
CORNERS = ["ss_1p08V_0C", "tt", "ff_1p32V_70C"]
COLORS = {"ss_1p08V_0C": "tab:blue", "tt": "tab:green", "ff_1p32V_70C": "tab:red"}
TEMPS = (0, 27, 50, 70)
SUPPLY_TEMPS = (0, 27, 70)
CONFIGS = ("plavon", "plavon_core", "crossing_rows")
TABLE_START = "<!-- results table: written by make datasheet -->"
TABLE_END = "<!-- end of results table -->"
EXTRACTED_MARK = "* plavon_core, extracted by Magic"
# what each bench simulates, beyond the core extracted in every transistor run
NETLISTS = {"logic": "RTL in Icarus", "flow": "routed in OpenROAD", "model": "model, fitted to the extracted core"}
MISMATCH_ROW = "drift_mismatch"
# the condition of a row whose figure holds more than its name says, written after its name in both tables
HYSTERESIS_CONDITION = "on 1.5 mV/us supply ramps, decision delay included"
CONDITIONS = {"vok_hysteresis": HYSTERESIS_CONDITION}
SAMPLE = re.compile(r"\bsample (\d+)$")
VALUE_COLUMNS = ["commit", "config", "row", "corner", "value", "unit", "min", "max", "stretch", "samples",
                 "worst_sample", "simulated"]

# README table: label, rows, limit and figure; the limit formats the rows' Figures, the figure their values
README_CONFIG = "plavon"
README_ROWS = [
    ("Settled full-swing cycles in 480 us", ["function"], "at least {0.minimum:g}", "{0:.0f}"),
    ("Frequency", ["frequency"], "{0.minimum:.2f} to {0.maximum:.2f} kHz", "{0:.2f} kHz"),
    ("Power (the row holds at tt)", ["power"], "at most {0.maximum:g} nW", "{0:.1f} nW"),
    ("Drift, 0 to 70 C against 27 C, 1.2 V", ["drift"], "within ±{0.maximum:g} %", "{0:.2f} %"),
    ("Worst drift of {samples} mismatch samples, tt", ["drift_mismatch"], "within ±{0.maximum:g} %",
     "{0:.2f} % (sample {sample})"),
    ("Supply sensitivity, worst of 0, 27 and 70 C", ["supply"], "at most {0.maximum:g} %/V", "{0:.2f} %/V"),
    ("First settled clock edge after 1.08 V, later of two ramps", ["startup"], "at most {0.maximum:g} us",
     "{0:.1f} us"),
    ("READY's CLK edge after BIASOK, both ramps (project row)", ["ready_cycle"], "exactly {0.maximum:g}", "{0:.0f}"),
    ("CLK period after READY's rise against the settled period, both ramps", ["ready_period"],
     "within {0.maximum:g} %", "{0:.3f} %"),
    ("Falling VOK above the supply where the period moves 1 %", ["vok_margin"], "at least {0.minimum:g} mV",
     "{0:.0f} mV"),
    (f"VOK hysteresis {HYSTERESIS_CONDITION}; BIASOK low after a 1.1 to 0.7 V drop in 5 us",
     ["vok_hysteresis", "vok_delay"],
     "at least {0.minimum:g} mV; at most {1.maximum:g} us", "{0:.0f} mV; {1:.2f} us"),
    ("Supply monitor current", ["monitor_current"], "at most {0.maximum:g} nA", "{0:.2f} nA"),
    ("Reference start-up within 1 %", ["bias_startup"], "at most {0.maximum:g} us", "{0:.1f} us"),
    ("Reference return ratio, DC to 10 MHz", ["bias_loop_gain"], "at most {0.maximum:g}", "{0:.2f}"),
    ("Model period against the transistors", ["model_period"], "within {0.maximum:g} %", "{0:.2f} %"),
    ("Model frequency (project row, at tt)", ["model_frequency"], "{0.minimum:.2f} to {0.maximum:.2f} kHz",
     "{0:.2f} kHz"),
    ("READY testbench, failed checks and unknown outputs", ["logic_failures", "logic_unknown_outputs"],
     "{0.maximum:g} and {1.maximum:g}", "{0:.0f} and {1:.0f}"),
    ("Routing violations, worst slack at the slow and fast Liberty corners, 5 % derate",
     ["flow_violations", "flow_slack_slow", "flow_slack_fast"], "{0.maximum:g}, at least {1.minimum:g} ns",
     "{0:.0f} violations; {1:.2f} ns slow, {2:.2f} ns fast"),
]


# inputs

def figures(path):
    """name = value lines of a bench's post.log or output."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: unreadable figure line: {line}") from None
    if not found:
        raise MeasureError(f"{path}: no figures")
    return found


def sweep(name):
    path = SWEEPS / name
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; make sweeps writes it")
    rows = [line.split() for line in path.read_text().splitlines()[2:] if line.strip()]
    try:
        temp, vdd, khz = (list(map(float, column)) for column in zip(*rows))
    except ValueError:
        raise MeasureError(f"{path}: unreadable sweep") from None
    return temp, vdd, khz


def review_table(path, keys):
    """{key: [kHz at 0, 27, 50, 70 C]} from a generated review table, key being its leading columns."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == keys + 5 and words[0] in CORNERS:
            try:
                found[tuple(words[:keys])] = [float(word) for word in words[keys:keys + 4]]
            except ValueError:
                raise MeasureError(f"{path}: unreadable row: {line}") from None
    if not found:
        raise MeasureError(f"{path}: no rows")
    return found


def deviation(values, reference):
    return [100 * (value / reference - 1) for value in values]


def check_extracted(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file() or EXTRACTED_MARK not in cells.read_text():
        raise MeasureError(f"{folder}: the run did not simulate the extracted core")


# curves

def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=80)
    plt.close(figure)


def temperature_plot(spec, label):
    leakoff = review_table(DOC / "review" / "leakoff_drift.rst", 1)
    figure, (kilohertz, percent) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        color = COLORS[corner]
        for scale, style in (("1", "-"), ("0", "--")):
            temp, _, khz = sweep(f"temp_{corner}_leak_{scale}.txt")
            reference = khz[temp.index(27.0)]
            name = f"{corner} model, leakage {'on' if scale == '1' else 'held off'}"
            kilohertz.plot(temp, khz, style, color=color, label=name)
            percent.plot(temp, deviation(khz, reference), style, color=color)
        folder = spec / "drift" / f"{corner}_vdd_1.2"
        check_extracted(folder)
        points = figures(folder / "post.log")
        khz = [points[f"freq_{t}_khz"] for t in TEMPS]
        kilohertz.plot(TEMPS, khz, "o", color=color, label=f"{corner} extracted core")
        percent.plot(TEMPS, deviation(khz, khz[1]), "o", color=color)
        off = leakoff[(corner,)]
        percent.plot(TEMPS, deviation(off, off[1]), "x", color=color, markersize=8)
    percent.plot([], [], "kx", label="held off, schematic (review run)")
    kilohertz.set(xlabel="temperature (C)", ylabel="frequency (kHz)", title=f"1.2 V, points from the {label}")
    percent.set(xlabel="temperature (C)", ylabel="change from 27 C (%)", title="lines: model, make sweeps")
    percent.axhspan(-2, 2, color="0.9", zorder=0)
    kilohertz.legend(fontsize=5.5, loc="upper left", bbox_to_anchor=(0.01, 0.9))
    percent.legend(fontsize=7)
    for axis in (kilohertz, percent):
        axis.grid(alpha=0.3)
    save(figure, "datasheet_temperature.png")


def supply_plot(spec, label):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, temp in zip(axes, SUPPLY_TEMPS):
        for corner in CORNERS:
            color = COLORS[corner]
            _, vdd, khz = sweep(f"supply_{corner}_{temp}C.txt")
            reference = khz[min(range(len(vdd)), key=lambda i: abs(vdd[i] - 1.2))]
            axis.plot(vdd, deviation(khz, reference), color=color, label=f"{corner} model")
            folder = spec / "supply" / f"{corner}_temp_{temp}"
            check_extracted(folder)
            points = figures(folder / "post.log")
            khz = [points[f"freq_{key}_khz"] for key in ("lo", "nom", "hi")]
            axis.plot([1.08, 1.2, 1.32], deviation(khz, khz[1]), "o", color=color)
        axis.set(xlabel="supply (V)", title=f"{temp} C")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("change from 1.2 V (%)")
    axes[0].legend(fontsize=7, title=f"points: extracted core,\n{label}", title_fontsize=7)
    save(figure, "datasheet_supply.png")


def startup_plot(spec, label):
    folder = spec / "startup" / "tt"
    check_extracted(folder)
    record = load_wrdata(str(folder / "startup_10us.txt"), ["time", "v(vdd)", "v(clk)", "v(ready)"])
    time_us = record["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 4))
    for axis, name in zip(axes, ("v(vdd)", "v(clk)", "v(ready)")):
        axis.plot(time_us, record[name], color="tab:blue")
        axis.set_ylabel(name[2:-1].upper() + " (V)")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"start-up at tt, 27 C, 10 us supply ramp, extracted core, {label}", fontsize=9)
    save(figure, "datasheet_startup.png")


def mismatch_samples(spec):
    """{sample: (temperatures, kHz, drift %)} of the mismatch bench's runs, or of the drift bench's before it."""
    bench = "mismatch" if (spec / "mismatch").is_dir() else "drift"
    folders = list((spec / bench).glob("tt_vdd_1.2_sample_*"))
    if not folders:
        raise MeasureError(f"{spec / bench}: no mismatch samples")
    found = {}
    for folder in sorted(folders, key=lambda folder: int(folder.name.rsplit("_", 1)[1])):
        check_extracted(folder)
        points = figures(folder / "post.log")
        temps = sorted(int(match[1]) for key in points if (match := re.fullmatch(r"freq_(-?\d+)_khz", key)))
        if 27 not in temps or "drift_pct" not in points:
            raise MeasureError(f"{folder / 'post.log'}: no frequency at 27 C or no drift_pct")
        khz = [points[f"freq_{temp}_khz"] for temp in temps]
        found[folder.name.rsplit("_", 1)[1]] = (temps, deviation(khz, khz[temps.index(27)]), points["drift_pct"])
    return found


def mismatch_plot(spec, label):
    samples = mismatch_samples(spec)
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for temps, percent, _ in samples.values():
        axis.plot(temps, percent, color="0.7", linewidth=0.8)
    worst = max(samples, key=lambda sample: samples[sample][2])
    temps, percent, drift = samples[worst]
    axis.plot(temps, percent, "o-", color="tab:red", label=f"worst, sample {worst} ({drift:.2f} %)")
    axis.plot([], [], color="0.7", label=f"{len(samples)} samples")
    axis.axhspan(-2.5, 2.5, color="0.93", zorder=0)
    axis.set(xlabel="temperature (C)", ylabel="change from 27 C (%)",
             title=f"mismatch at tt, 1.2 V, {label}")
    axis.title.set_fontsize(8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "datasheet_mismatch.png")


def leakage_plot(label):
    scaled = review_table(DOC / "review" / "leak_sensitivity.rst", 2)
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for scale, color in (("0.5", "tab:blue"), ("1", "tab:green"), ("2", "tab:red")):
            temp, _, khz = sweep(f"temp_{corner}_leak_{scale}.txt")
            axis.plot(temp, deviation(khz, khz[temp.index(27.0)]), color=color, label=f"model x{scale}")
            points = scaled[(corner, scale)]
            axis.plot(TEMPS, deviation(points, points[1]), "o", color=color)
        axis.axhspan(-2, 2, color="0.93", zorder=0)
        axis.set(xlabel="temperature (C)", title=corner)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("change from 27 C (%)")
    axes[0].legend(fontsize=7, title="points: schematic,\nmake review-leak", title_fontsize=7)
    save(figure, "datasheet_leakage.png")


# results values

@dataclasses.dataclass
class Figure:
    config: str
    row: str
    corner: str
    value: float
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int
    worst_sample: str
    simulated: str


def run_commit(run_root):
    def git(*words):
        return subprocess.run(["git", "-C", str(run_root), *words], capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    commit = head.stdout.strip()
    if head.returncode or not commit:
        raise MeasureError(f"{run_root}: not a git checkout, so the run cannot be named")
    # a tracked file that differs from the commit makes the run someone's work tree, not that commit's
    changed = git("status", "--porcelain", "--untracked-files=no")
    if changed.returncode or changed.stdout.strip():
        raise MeasureError(f"{run_root}: tracked files differ from {commit}, so the run is not that commit's:\n"
                           + (changed.stdout or changed.stderr).rstrip())
    return commit


def toml(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as failure:
        raise MeasureError(f"{path}: {failure}") from None


def rows_of(run_root, config):
    text = toml(Path(run_root) / "signoff" / f"{config}.toml")
    rows = list(text.get("spec", []))
    if "include" in text:
        rows += toml(Path(run_root) / text["include"]).get("spec", [])
    return rows


def signoff_values(path):
    """[(row, where, value)] of the values.csv that signoff leaves in a run's spec folder."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise MeasureError(f"{path}: no row, where and value columns")
        found = []
        for entry in reader:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: unreadable value of row {entry['row']}: {entry['value']}") from None
            if not math.isfinite(value) or not (entry["where"] or "").split():
                raise MeasureError(f"{path}: row {entry['row']} has no finite value or no corner")
            found.append((entry["row"], entry["where"], value))
    return found


def margin(value, minimum, maximum):
    return min(value - minimum if minimum is not None else math.inf,
               maximum - value if maximum is not None else math.inf)


def worst(values, minimum, maximum):
    """The (value, where) with the least margin to the limits; ties go to the first where in sort order."""
    return min(values, key=lambda pair: (margin(pair[0], minimum, maximum), pair[1]))


def simulated(spec, row):
    bench = row["figure"].split(".")[0]
    if bench in NETLISTS:
        return NETLISTS[bench]
    netlists = sorted((spec / bench).glob("*/cells.spice"))
    if not netlists:
        raise MeasureError(f"{spec / bench}: no run folder with its cells.spice")
    extracted = {EXTRACTED_MARK in path.read_text() for path in netlists}
    if extracted == {True}:
        return "extracted core"
    if extracted == {False}:
        return "schematic"
    raise MeasureError(f"{spec / bench}: some runs simulated the extracted core and some the schematic")


def corner_order(corner):
    column = column_of(corner)
    return (CORNERS.index(column) if column else len(CORNERS), corner)


def collect(run_root, configs=CONFIGS):
    """The worst figure of every row at every corner of a run, with its limits and what was simulated."""
    found = []
    for config in configs:
        spec = Path(run_root) / "build" / "signoff" / config / "spec"
        values = signoff_values(spec / "values.csv")
        for row in rows_of(run_root, config):
            mine = [(value, where) for name, where, value in values if name == row["name"]]
            if not mine:
                raise MeasureError(f"{spec / 'values.csv'}: no values of row {row['name']}")
            # the mismatch bench replaces the drift bench's samples, and its runs must then feed the row
            if row["name"] == MISMATCH_ROW and (spec / "mismatch").is_dir() and not row["figure"].startswith("mismatch."):
                raise MeasureError(f"{spec}: the run holds mismatch runs, but {MISMATCH_ROW} reads {row['figure']}")
            kind = simulated(spec, row)
            corners = {}
            for value, where in mine:
                corners.setdefault(where.split()[0], []).append((value, where))
            for corner in sorted(corners, key=corner_order):
                value, where = worst(corners[corner], row.get("min"), row.get("max"))
                samples = {where for _, where in corners[corner] if SAMPLE.search(where)}
                sample = SAMPLE.search(where)
                found.append(Figure(config, row["name"], corner, value, row.get("unit", ""), row.get("min"),
                                    row.get("max"), bool(row.get("stretch")), len(samples),
                                    sample[1] if sample else "", kind))
    return found


def number_text(value):
    return "" if value is None else f"{value:.10g}"


def write_values(path, commit, found):
    text = io.StringIO()
    text.write(f"# Generated by make datasheet (python3 -m plavon.datasheet) from the signoff run of {commit}. "
               "Do not edit.\n")
    table = csv.writer(text, lineterminator="\n")
    table.writerow(VALUE_COLUMNS)
    for figure in found:
        table.writerow([commit, figure.config, figure.row, figure.corner, f"{figure.value:.10g}", figure.unit,
                        number_text(figure.minimum), number_text(figure.maximum), int(figure.stretch),
                        figure.samples, figure.worst_sample, figure.simulated])
    Path(path).write_text(text.getvalue())


def read_values(path):
    """(commit, [Figure]) of a results values file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; make datasheet RUN_ROOT=DIR writes it")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise MeasureError(f"{path}: the first line must say where the values come from")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != VALUE_COLUMNS:
        raise MeasureError(f"{path}: columns {reader.fieldnames}, expected {VALUE_COLUMNS}")
    commits, found = set(), []
    for number, entry in enumerate(reader, 3):
        try:
            if None in entry or None in entry.values():
                raise ValueError
            figure = Figure(entry["config"], entry["row"], entry["corner"], float(entry["value"]), entry["unit"],
                            float(entry["min"]) if entry["min"] else None,
                            float(entry["max"]) if entry["max"] else None,
                            {"0": False, "1": True}[entry["stretch"]], int(entry["samples"]),
                            entry["worst_sample"], entry["simulated"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}, line {number}: unreadable: {lines[number - 1]}") from None
        if not math.isfinite(figure.value) or not all((figure.config, figure.row, figure.corner, figure.simulated)):
            raise MeasureError(f"{path}, line {number}: no finite value, or a name left empty")
        commits.add(entry["commit"])
        found.append(figure)
    if not found:
        raise MeasureError(f"{path}: no values")
    if len(commits) != 1 or not all(commits):
        raise MeasureError(f"{path}: values of {len(commits)} runs, expected one")
    keys = [(figure.config, figure.row, figure.corner) for figure in found]
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}: a row holds two values at one corner")
    return commits.pop(), found


# results tables

def column_of(corner):
    """The table column of a corner: a locked corner, or a crossing named after one (ss_1p08V_0C_bcs)."""
    for column in CORNERS:
        if corner == column or corner.startswith(column + "_"):
            return column
    return None


def limit_text(minimum, maximum):
    parts = []
    if minimum is not None:
        parts.append(f"at least {minimum:g}")
    if maximum is not None:
        parts.append(f"at most {maximum:g}")
    return ", ".join(parts)


def by_row(found):
    rows = {}
    for figure in found:
        column = column_of(figure.corner)
        if column is None:
            raise MeasureError(f"{figure.config} {figure.row}: corner {figure.corner} has no column in the table")
        cells = rows.setdefault((figure.config, figure.row), {})
        if column in cells:
            raise MeasureError(f"{figure.config} {figure.row}: two values in the {column} column")
        cells[column] = figure
    return rows


def datasheet_table(commit, found):
    configs = ", ".join(dict.fromkeys(f"signoff/{figure.config}.toml" for figure in found))
    lines = [TABLE_START, "",
             f"Figures from the signoff run of {commit} ({configs}). Each cell holds the worst value at that "
             "corner over the row's conditions (temperatures, supplies, ramps or mismatch samples).", "",
             "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Simulated | Configuration |",
             "|---" * (len(CORNERS) + 5) + "|"]
    for (config, row), cells in by_row(found).items():
        first = next(iter(cells.values()))
        values = [f"{cells[column].value:.4g}" if column in cells else "" for column in CORNERS]
        kinds = ", ".join(sorted({figure.simulated for figure in cells.values()}))
        condition = f" ({CONDITIONS[row]})" if row in CONDITIONS else ""
        lines.append(f"| {row}{condition}{' (stretch)' * first.stretch} | {limit_text(first.minimum, first.maximum)} | "
                     f"{first.unit} | " + " | ".join(values) + f" | {kinds} | {config} |")
    return "\n".join(lines + ["", TABLE_END])


def readme_table(commit, found):
    rows = by_row(figure for figure in found if figure.config == README_CONFIG)
    lines = [TABLE_START, "",
             f"Figures from the signoff run of {commit}, configuration signoff/{README_CONFIG}.toml. Each cell holds "
             "the worst value at that corner over the row's conditions.", "",
             "| Row | Limit | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C | Simulated |",
             "|---|---|---|---|---|---|"]
    for label, names, limit, text in README_ROWS:
        missing = [name for name in names if (README_CONFIG, name) not in rows]
        if missing:
            raise MeasureError(f"no values of row {', '.join(missing)} for the README table")
        cells = [rows[(README_CONFIG, name)] for name in names]
        values = []
        for column in CORNERS:
            held = [row[column] for row in cells if column in row]
            if held and len(held) < len(cells):
                raise MeasureError(f"README line {label!r}: some of {', '.join(names)} have no value at {column}")
            values.append(text.format(*(figure.value for figure in held), sample=held[0].worst_sample)
                          if held else "")
        first = [next(iter(row.values())) for row in cells]
        kinds = ", ".join(sorted({figure.simulated for row in cells for figure in row.values()}))
        lines.append(f"| {label.format(samples=first[0].samples)} | {limit.format(*first)} | "
                     + " | ".join(values) + f" | {kinds} |")
    return "\n".join(lines + ["", TABLE_END])


def replaced(path, table):
    text = Path(path).read_text()
    if text.count(TABLE_START) != 1 or text.count(TABLE_END) != 1 or text.index(TABLE_START) > text.index(TABLE_END):
        raise MeasureError(f"{path}: expected one pair of results table markers")
    head, rest = text.split(TABLE_START)
    return head + table + rest.split(TABLE_END)[1]


def write_tables(values=VALUES, datasheet=DATASHEET, readme=README):
    commit, found = read_values(values)
    # both files are checked before either is written, so the two tables never come from different values
    texts = {datasheet: replaced(datasheet, datasheet_table(commit, found)),
             readme: replaced(readme, readme_table(commit, found))}
    for path, text in texts.items():
        Path(path).write_text(text)


def copy_layout_picture(run_root):
    """The core's layout picture that make layout drew in the run's checkout, into doc/."""
    source = Path(run_root) / "build" / "layout" / LAYOUT_PICTURE
    if not source.is_file():
        raise MeasureError(f"{source}: no such file; make layout draws it")
    (DOC / LAYOUT_PICTURE).write_bytes(source.read_bytes())


def main(argv):
    if argv == ["--tables"]:
        try:
            write_tables()
        except MeasureError as failure:
            print(f"datasheet: {failure}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python3 -m plavon.datasheet RUN_ROOT (a checkout after make test)\n"
              "       python3 -m plavon.datasheet --tables (the two tables again from doc/results.csv)",
              file=sys.stderr)
        return 2
    run_root = Path(argv[0]).resolve()
    spec = run_root / "build" / "signoff" / "plavon" / "spec"
    try:
        commit = run_commit(run_root)
        found = collect(run_root)
        label = f"signoff run of {commit}"
        temperature_plot(spec, label)
        supply_plot(spec, label)
        startup_plot(spec, label)
        mismatch_plot(spec, label)
        leakage_plot(label)
        plot.plot(spec / "osc" / "tt" / "osc.txt", DOC / "osc_tt.png", run=label)
        copy_layout_picture(run_root)
        for path in (DATASHEET, README):
            replaced(path, "")
        write_values(VALUES, commit, found)
        write_tables()
    except (MeasureError, KeyError) as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
