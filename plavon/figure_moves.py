"""Row figures of two signoff runs against a tenth of each margin: python3 -m plavon.figure_moves BEFORE AFTER"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from plavon.cpu_table import TableError, write_between

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "cpu_time.md"
CONFIGS = ("plavon", "plavon_core", "crossing_rows")
SHARE = 0.1
START = "<!-- figure moves: written by python3 -m plavon.figure_moves -->"
END = "<!-- end of figure moves -->"


class MoveError(RuntimeError):
    pass


def limits(config):
    """{row: (min, max)} of a configuration and the files it includes."""
    path = ROOT / "signoff" / f"{config}.toml"
    found = {}
    while path:
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            found[row["name"]] = (row.get("min"), row.get("max"))
        path = ROOT / data["include"] if "include" in data else None
    return found


def values(run_root, config):
    """{(row, where): value} of a configuration's values.csv."""
    path = Path(run_root) / "build" / "signoff" / config / "spec" / "values.csv"
    if not path.is_file():
        raise MoveError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                found[(record["row"], record["where"])] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise MoveError(f"{path}: unreadable record {record}") from None
    if not found:
        raise MoveError(f"{path}: no figures")
    return found


def margin(value, bounds):
    low, high = bounds
    distances = [abs(value - bound) for bound in (low, high) if bound is not None]
    if not distances:
        raise MoveError("a row with no limit")
    return min(distances)


def compare(before, after, bounds):
    """Rows of (row, where, before, after, move, allowed, within) for every figure of both runs."""
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise MoveError("figures in one run only: " + ", ".join(f"{row} at {where}" for row, where in missing))
    rows = []
    for key in sorted(before):
        row, where = key
        if row not in bounds:
            raise MoveError(f"row {row} has no limits")
        move = abs(after[key] - before[key])
        allowed = SHARE * margin(before[key], bounds[row])
        rows.append((row, where, before[key], after[key], move, allowed, move <= allowed))
    return rows


def table(compared, before_label, after_label):
    lines = [f"Each row figure of {before_label} (before) against {after_label} (after). A figure may move by a",
             f"tenth of its distance from its nearest limit before the cuts.", "",
             "| Configuration | Row | Where | Before | After | Move | Allowed | Within |", "|---|---|---|---|---|---|---|---|"]
    for config, rows in compared.items():
        for row, where, old, new, move, allowed, within in rows:
            lines.append(f"| {config} | {row} | {where} | {old:.6g} | {new:.6g} | {move:.3g} | {allowed:.3g} | "
                         f"{'yes' if within else 'no'} |")
    outside = sum(not row[-1] for rows in compared.values() for row in rows)
    lines += ["", f"{outside} of {sum(len(rows) for rows in compared.values())} figures moved by more than that."]
    return "\n".join(lines), outside


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", type=Path, help="checkout of the run before the cuts")
    parser.add_argument("after", type=Path, help="checkout of the run after them")
    parser.add_argument("--labels", nargs=2, default=("the first run", "the second run"))
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    try:
        compared = {config: compare(values(args.before, config), values(args.after, config), limits(config))
                    for config in CONFIGS}
        text, outside = table(compared, *args.labels)
        write_between(args.doc, START, END, text)
    except (MoveError, TableError, OSError) as error:
        print(f"figure moves: {error}", file=sys.stderr)
        return 1
    print(text)
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
