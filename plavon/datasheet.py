"""Datasheet curves and results table: python3 -m plavon.datasheet RUN_ROOT"""

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plavon.measure import MeasureError, load_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "build" / "sweeps"
DOC = ROOT / "doc"
DATASHEET = DOC / "datasheet.md"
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


def run_label(run_root):
    commit = subprocess.run(["git", "-C", str(run_root), "rev-parse", "--short", "HEAD"],
                            stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True).stdout.strip()
    if not commit:
        raise MeasureError(f"{run_root}: not a git checkout, so the run cannot be named")
    return f"signoff run of {commit}"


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


def mismatch_plot(spec, label):
    samples = sorted((spec / "drift").glob("tt_vdd_1.2_sample_*"))
    if not samples:
        raise MeasureError(f"{spec / 'drift'}: no mismatch samples")
    figure, axis = plt.subplots(figsize=(5, 3.4))
    worst, worst_drift = None, -1.0
    for folder in samples:
        points = figures(folder / "post.log")
        khz = [points[f"freq_{t}_khz"] for t in TEMPS]
        axis.plot(TEMPS, deviation(khz, khz[1]), color="0.7", linewidth=0.8)
        if points["drift_pct"] > worst_drift:
            worst, worst_drift = (folder.name.rsplit("_", 1)[1], khz), points["drift_pct"]
    axis.plot(TEMPS, deviation(worst[1], worst[1][1]), "o-", color="tab:red",
              label=f"worst, sample {worst[0]} ({worst_drift:.2f} %)")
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


# results table

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def rows_of(config):
    text = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    rows = list(text.get("spec", []))
    if "include" in text:
        rows += tomllib.loads((ROOT / text["include"]).read_text()).get("spec", [])
    return rows


def netlist_of(row):
    bench = row["figure"].split(".")[0]
    return NETLISTS.get(bench, "extracted core")


def results_table(run_root, label):
    lines = [TABLE_START, "",
             f"Figures from the {label}. Each cell holds the worst value at that corner over the row's "
             "conditions (temperatures, supplies or mismatch samples).", "",
             "| Row | Limit | Unit | ss_1p08V_0C | tt | ff_1p32V_70C | Simulated |", "|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        values = run_root / "build" / "signoff" / config / "spec" / "values.csv"
        if not values.is_file():
            raise MeasureError(f"{values}: no such file")
        with values.open() as handle:
            records = list(csv.DictReader(handle))
        for row in rows_of(config):
            mine = [record for record in records if record["row"] == row["name"]]
            cells = []
            for corner in CORNERS:
                found = [float(record["value"]) for record in mine if record["where"].split()[0].startswith(corner)]
                if not found:
                    cells.append("")
                    continue
                worst = min(found) if "min" in row and "max" not in row else max(found)
                cells.append(f"{worst:.4g}")
            if not any(cells):
                cells = ["not run"] + [""] * 2
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                         + f" | {netlist_of(row) if config != 'plavon_core' else 'extracted core alone'} |")
    return "\n".join(lines + ["", TABLE_END])


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m plavon.datasheet RUN_ROOT (a checkout after make test)", file=sys.stderr)
        return 2
    run_root = Path(argv[0]).resolve()
    spec = run_root / "build" / "signoff" / "plavon" / "spec"
    try:
        label = run_label(run_root)
        temperature_plot(spec, label)
        supply_plot(spec, label)
        startup_plot(spec, label)
        mismatch_plot(spec, label)
        leakage_plot(label)
        table = results_table(run_root, label)
    except (MeasureError, KeyError) as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    text = DATASHEET.read_text()
    if TABLE_START not in text or TABLE_END not in text:
        print(f"datasheet: {DATASHEET} has no results table markers", file=sys.stderr)
        return 1
    head, rest = text.split(TABLE_START, 1)
    DATASHEET.write_text(head + table + rest.split(TABLE_END, 1)[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
