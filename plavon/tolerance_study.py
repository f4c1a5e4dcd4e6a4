"""Simulator tolerance study on the osc deck: python3 -m plavon.tolerance_study [--run] [LABEL ...]"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from plavon.cpu_table import CPU_LINE
from plavon.measure import MeasureError, load_wrdata, periods, settle
from plavon.post import SETTLE_SKIP

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "plavon.toml"
OUT = ROOT / "build" / "tolerance"
DOC = ROOT / "doc" / "tolerance_study.rst"
CORNERS = ("tt", "ss_1p08V_0C", "ff_1p32V_70C")
VDD = {"tt": 1.2, "ss_1p08V_0C": 1.08, "ff_1p32V_70C": 1.32}
REFERENCE = "tight"
# the bar: the mean settled period, and each settled period against its namesake, within this
# share of the tight run's
PERIOD_BAR = 1e-4

# option sets, tightest first
SETS = {
    "tight": "reltol=1e-5 abstol=1e-15 chgtol=1e-15 method=gear",
    "abstol1e-14": "reltol=1e-5 abstol=1e-14 chgtol=1e-14 method=gear",
    "reltol3e-5": "reltol=3e-5 abstol=1e-15 chgtol=1e-15 method=gear",
    "reltol3e-5_abstol1e-14": "reltol=3e-5 abstol=1e-14 chgtol=1e-14 method=gear",
    "reltol1e-4": "reltol=1e-4 abstol=1e-15 chgtol=1e-15 method=gear",
    "reltol2e-5": "reltol=2e-5 abstol=1e-15 chgtol=1e-15 method=gear",
    "trap": "reltol=1e-5 abstol=1e-15 chgtol=1e-15 method=trap",
    "reltol3e-5_trap": "reltol=3e-5 abstol=1e-15 chgtol=1e-15 method=trap",
    "reltol2e-5_trap": "reltol=2e-5 abstol=1e-15 chgtol=1e-15 method=trap",
}

STOPPED = re.compile(r"Timestep too small; time = \S+")


def config_copy(label):
    """signoff/plavon.toml with the label's options, in its own folder under build/tolerance."""
    text = CONFIG.read_text()
    changed, count = re.subn(r'(?m)^options = ".*"$', f'options = "{SETS[label]}"', text)
    if count != 1:
        raise MeasureError(f"{CONFIG}: expected one [spice] options line, found {count}")
    folder = OUT / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plavon.toml").write_text(changed)
    return folder / "plavon.toml"


def simulate(label):
    config = config_copy(label)
    out = OUT / label / "run"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "osc", "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(len(CORNERS)), "--out", str(out.relative_to(ROOT))]
    log = OUT / label / "sim.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    # a run that misses a row still leaves its record, so the exit code is noted and the files judged
    return result.returncode


def run_folder(label, corner):
    matches = sorted((OUT / label / "run").glob(f"**/osc/{corner}"))
    if len(matches) != 1:
        raise MeasureError(f"{label}: expected one osc run folder for {corner}, found {len(matches)}")
    return matches[0]


def settled(label, corner):
    """Time points, periods, settled count and CPU seconds (None for a log from before the decks
    printed them) of one run."""
    folder = run_folder(label, corner)
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    stopped = STOPPED.search(text)
    if stopped:
        raise MeasureError(f"the run stopped, {stopped[0]}")
    record = load_wrdata(folder / "osc.txt", ["time", "v(clk)"])
    sequence = periods(record["time"], record["v(clk)"], VDD[corner])
    cpu = CPU_LINE.findall(text)
    return len(record["time"]), sequence, settled_count(sequence), float(cpu[-1]) if cpu else None


def compare(reference, candidate):
    """Deviation of the mean settled period, and the largest of any settled period from the tight
    run's period of the same number, both as shares of the tight run's. The sequences count from the
    first period of the record, so a period is compared with its namesake."""
    reference, candidate = np.asarray(reference, float), np.asarray(candidate, float)
    settled_from = max(reference.size - settled_count(reference), candidate.size - settled_count(candidate))
    count = min(reference.size, candidate.size)
    if count <= settled_from:
        raise MeasureError("no settled period in both records")
    pairs = slice(settled_from, count)
    worst = float(np.max(np.abs(candidate[pairs] / reference[pairs] - 1)))
    mean = float(np.mean(candidate[settled_from:]) / np.mean(reference[settled_from:]) - 1)
    return worst, mean


def settled_count(sequence):
    return settle(sequence, skip=SETTLE_SKIP).size


def table(labels):
    rows = []
    for corner in CORNERS:
        _, ref, _, _ = settled(REFERENCE, corner)
        for label in labels:
            try:
                points, values, count, cpu = settled(label, corner)
            except MeasureError as error:
                rows.append((label, corner, None, None, None, None, None, str(error)))
                continue
            worst, mean = compare(ref, values)
            rows.append((label, corner, count, mean, worst, points, cpu, ""))
    return rows


def write(rows):
    rule = "=======================  ============  =======  =========  =========  ======  ======"
    lines = [
        ".. generated by python3 -m plavon.tolerance_study from the run folders under build/tolerance",
        "",
        "Simulator tolerance study",
        "=========================",
        "",
        "The osc deck (whole circuit with the READY gates, core extracted, 440 us from power-up) was run at",
        "the three locked corners with each option set below, through ``signoff sim`` on a copy of",
        "signoff/plavon.toml that differs only in its [spice] options. Each record's periods go through the",
        "same settling test as the osc bench (successive periods within 0.02 % to the end, at least four, the",
        "first period skipped). Each settled period is compared with the tight run's period of the same",
        "number (Worst, the largest deviation), and the mean of the settled periods, which is the bench's",
        "figure, with the tight run's mean (Mean). An option set passes where it completes at every corner",
        f"and both stay within {PERIOD_BAR * 100:g} %. Points counts the time points of the record, which sets the CPU time and",
        "does not depend on what else the machine runs. CPU s is the run's own ``cpu seconds`` line, taken",
        "with other runs sharing the machine, and n/a for a log from before the decks printed it.",
        "",
        rule,
        "Options                  Corner        Settled  Mean ppm   Worst ppm  Points  CPU s",
        rule,
    ]
    verdicts = {}
    for label, corner, count, mean, worst, points, cpu, error in rows:
        if count is None:
            lines.append(f"{label:<23}  {corner:<12}  failed: {error}")
            verdicts[label] = False
            continue
        seconds = "n/a" if cpu is None else f"{cpu:.0f}"
        lines.append(f"{label:<23}  {corner:<12}  {count:>7}  {mean * 1e6:>9.1f}  {worst * 1e6:>9.1f}  "
                     f"{points:>6}  {seconds:>5}")
        verdicts[label] = verdicts.get(label, True) and worst <= PERIOD_BAR and abs(mean) <= PERIOD_BAR
    lines.append(rule)
    lines += ["", "Option sets:", ""]
    for label in dict.fromkeys(label for label, *_ in rows):
        verdict = "passes" if verdicts[label] else "fails"
        lines.append(f"- {label}: ``{SETS[label]}``, {verdict}")
    chosen = re.search(r'(?m)^options = "(.*)"$', CONFIG.read_text())
    lines += ["", f"signoff/plavon.toml now runs every bench with ``{chosen[1] if chosen else 'no options line'}``."]
    DOC.write_text("\n".join(lines) + "\n")
    return verdicts


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("labels", nargs="*", default=list(SETS))
    parser.add_argument("--run", action="store_true", help="simulate the sets whose run folders are missing")
    parser.add_argument("--jobs", type=int, default=2, help="option sets simulated at once")
    args = parser.parse_args(argv)
    unknown = [label for label in args.labels if label not in SETS]
    if unknown:
        print(f"unknown option sets: {', '.join(unknown)}", file=sys.stderr)
        return 2
    labels = [REFERENCE] + [label for label in args.labels if label != REFERENCE]
    if args.run:
        todo = [label for label in labels if not (OUT / label / "run").is_dir()]
        with ThreadPoolExecutor(args.jobs) as pool:
            for label, code in zip(todo, pool.map(simulate, todo)):
                print(f"{label}: signoff sim exit {code}")
    try:
        verdicts = write(table(labels))
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    for label, ok in verdicts.items():
        print(f"{label}: {'within' if ok else 'outside'} {PERIOD_BAR * 100:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
