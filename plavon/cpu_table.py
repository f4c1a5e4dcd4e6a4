"""CPU time of every bench run of a signoff run: python3 -m plavon.cpu_table RUN_ROOT SECTION [--sampled FILE]"""

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "cpu_time.md"
CONFIGS = ("plavon", "plavon_core", "crossing_rows")
CPU_LINE = re.compile(r"^cpu seconds: ([0-9.]+)\s*$", re.M)
LOGS = ("run.log", "command.log")
SAMPLE = re.compile(r"_sample_(\d+)$")


class TableError(RuntimeError):
    pass


def run_key(relative):
    """(stage, bench, run) of a run folder below a configuration's folder, or None.

    Runs of the specification sit at spec/BENCH/RUN, those of a fault at the same place below
    faults/NAME/run."""
    parts = Path(relative).parts
    for index in range(len(parts) - 2):
        if parts[index] == "spec":
            # a fault's copy runs in faults/NAME/run
            prefix = parts[:index - 1] if index and parts[index - 1] == "run" else parts[:index]
            return "/".join(prefix) or "spec", parts[index + 1], parts[index + 2]
    return None


def corner_of(run):
    """The run's name without its mismatch sample, and the sample number or None."""
    match = SAMPLE.search(run)
    return (run[:match.start()], int(match[1])) if match else (run, None)


def from_logs(signoff_root):
    """{(config, stage, bench, run): CPU seconds} from the cpu line of every run's log."""
    found = {}
    for config in CONFIGS:
        folder = signoff_root / config
        if not folder.is_dir():
            raise TableError(f"{folder}: no such folder; the signoff run of {config} is missing")
        for run in sorted(path for path in folder.glob("**/spec/*/*") if path.is_dir()):
            key = run_key(run.relative_to(folder))
            if key is None:
                continue
            # a deck's output is run.log, a command bench's command.log
            logs = [run / name for name in LOGS if (run / name).is_file()]
            if not logs:
                raise TableError(f"{run}: no run.log or command.log")
            values = CPU_LINE.findall(logs[0].read_text(errors="replace"))
            if not values:
                raise TableError(f"{logs[0]}: no cpu seconds line")
            found[(config, *key)] = float(values[-1])
    if not found:
        raise TableError(f"{signoff_root}: no run logs")
    return found


def from_samples(path, signoff_root):
    """{(config, stage, bench, run): CPU seconds} from a file of sampled processes.

    Each line holds a process key, its command name, its working folder and its CPU seconds at the
    last sample; a process is charged to the run folder that holds its working folder."""
    found = defaultdict(float)
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise TableError(f"{path}: empty")
    for number, line in enumerate(lines, 1):
        fields = line.split("\t")
        if len(fields) != 4:
            raise TableError(f"{path}:{number}: expected four fields: {line!r}")
        _, _, folder, seconds = fields
        try:
            relative = Path(folder).relative_to(signoff_root)
            value = float(seconds)
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable line: {line!r}") from None
        config, rest = relative.parts[0], Path(*relative.parts[1:]) if len(relative.parts) > 1 else Path()
        key = run_key(rest)
        if key is None or config not in CONFIGS:
            continue
        found[(config, *key)] += value
    if not found:
        raise TableError(f"{path}: no process ran in a run folder of {signoff_root}")
    return dict(found)


def wall_seconds(signoff_root):
    """{config: seconds} of each configuration's signoff run, the sum of its checks' times in its report."""
    walls = {}
    for config in CONFIGS:
        report = signoff_root / config / "report.json"
        try:
            checks = json.loads(report.read_text())["checks"]
            walls[config] = sum(float(check["seconds"]) for check in checks.values())
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise TableError(f"{report}: no run time ({error})") from None
    return walls


def rows(cpu):
    """Table rows: configuration, stage, bench, corner, runs, CPU seconds; sorted for reading."""
    grouped = defaultdict(lambda: [0, 0.0])
    for (config, stage, bench, run), seconds in cpu.items():
        corner, _ = corner_of(run)
        entry = grouped[(config, stage, bench, corner)]
        entry[0] += 1
        entry[1] += seconds
    order = {config: index for index, config in enumerate(CONFIGS)}
    return sorted(((*key, count, seconds) for key, (count, seconds) in grouped.items()),
                  key=lambda row: (order[row[0]], row[1] != "spec", row[1], row[2], row[3]))


def table(cpu, walls, label):
    lines = [f"CPU time of each run, {label}. A line sums the runs of one bench at one corner, mismatch",
             "samples included.", "",
             "| Configuration | Stage | Bench | Corner | Runs | CPU s |", "|---|---|---|---|---|---|"]
    stage_sums = defaultdict(float)
    for config, stage, bench, corner, count, seconds in rows(cpu):
        lines.append(f"| {config} | {stage} | {bench} | {corner} | {count} | {seconds:.0f} |")
        stage_sums[(config, "specification" if stage == "spec" else "faults")] += seconds
    lines += ["", "| Configuration | Specification, CPU min | Faults, CPU min | Wall time of its signoff run, min |",
              "|---|---|---|---|"]
    for config in CONFIGS:
        lines.append(f"| {config} | {stage_sums[(config, 'specification')] / 60:.1f} | "
                     f"{stage_sums[(config, 'faults')] / 60:.1f} | {walls[config] / 60:.1f} |")
    total = sum(cpu.values())
    lines += ["", f"Sum of every run: {total / 60:.1f} CPU-minutes in {len(cpu)} runs."]
    return "\n".join(lines)


def markers(section):
    return (f"<!-- cpu table {section}: written by python3 -m plavon.cpu_table -->",
            f"<!-- end of cpu table {section} -->")


def write_between(doc, start, end, text):
    """Replaces what stands between the one pair of markers start and end in doc."""
    content = doc.read_text()
    if content.count(start) != 1 or content.count(end) != 1:
        raise TableError(f"{doc}: needs one pair of markers {start} and {end}")
    head, rest = content.split(start)
    _, tail = rest.split(end)
    doc.write_text(f"{head}{start}\n{text}\n{end}{tail}")


def write(doc, section, text):
    write_between(doc, *markers(section), text)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_root", type=Path, help="checkout whose build/signoff holds the runs")
    parser.add_argument("section", help="marker name of the table in the document, such as before or after")
    parser.add_argument("--sampled", type=Path, help="sampled processes, for runs whose logs have no cpu line")
    parser.add_argument("--label", default=None, help="words that name the run, for the table's first line")
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    signoff_root = (args.run_root / "build" / "signoff").resolve()
    try:
        cpu = from_samples(args.sampled, signoff_root) if args.sampled else from_logs(signoff_root)
        text = table(cpu, wall_seconds(signoff_root), args.label or f"from {signoff_root}")
        write(args.doc, args.section, text)
    except (TableError, OSError) as error:
        print(f"cpu table: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
