"""Decks of the review command benches, and the run folders and tables that doc/review/ is written from."""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

from plavon import post
from plavon.bias_bench import FATAL, BenchError, run_ngspice
from plavon.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "review.toml"

SETTING = re.compile(r"_([a-z][a-z_]*?)_(-?[0-9][0-9.e+-]*)")


def corners(config=CONFIG):
    """{name: corner table} of the review configuration."""
    return {corner["name"]: corner for corner in tomllib.loads(Path(config).read_text())["corner"]}


def settings(rest):
    """{name: value} of the settings that signoff appends to a run folder's corner name, or None."""
    found, position = {}, 0
    for match in SETTING.finditer(rest):
        if match.start() != position:
            return None
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            return None
        position = match.end()
    return found if position == len(rest) else None


def run_folders(out, bench, names):
    """[(corner, settings, folder)] of every run of a bench that signoff sim left in out, or in a folder
    of out when a target ran its benches in several calls."""
    tops = [path for path in [Path(out) / "spec" / bench, *sorted(Path(out).glob(f"*/spec/{bench}"))] if path.is_dir()]
    if not tops:
        raise MeasureError(f"{out}: bench {bench} was not run there")
    runs = []
    for folder in sorted(path for top in tops for path in top.iterdir() if path.is_dir()):
        for corner in sorted(names, key=len, reverse=True):
            if folder.name == corner or folder.name.startswith(corner + "_"):
                found = settings(folder.name[len(corner):])
                if found is not None:
                    runs.append((corner, found, folder))
                    break
    return runs


def run_folder(out, bench, corner, names, **at):
    """The one run folder of a bench at a corner with exactly the given settings."""
    found = [folder for name, settings_found, folder in run_folders(out, bench, names)
             if name == corner and settings_found.keys() == at.keys()
             and all(math.isclose(settings_found[key], value, rel_tol=1e-9) for key, value in at.items())]
    wanted = ", ".join(f"{key} = {value:g}" for key, value in at.items())
    where = f"{bench} at {corner}" + (f" with {wanted}" if wanted else "")
    if not found:
        raise MeasureError(f"{out}: no run of {where}")
    if len(found) > 1:
        raise MeasureError(f"{out}: {len(found)} runs of {where}: {', '.join(str(f) for f in found)}")
    return found[0]


def rst_table(header, rows, right=False):
    """Lines of a simple reStructuredText table, columns padded to their widest cell."""
    table = [[str(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[k]) for row in table) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.rjust(w) if right else cell.ljust(w) for cell, w in zip(row, widths)).rstrip()

    return [rule, line(table[0]), rule, *[line(row) for row in table[1:]], rule]


# Command benches

def environment(*names):
    """Values of SIGNOFF_ variables, by name without the prefix."""
    missing = [name for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise BenchError(f"{', '.join('SIGNOFF_' + name for name in missing)} not set; run the bench from signoff")
    return [os.environ[f"SIGNOFF_{name}"] for name in names]


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise BenchError(f"{where}: {text.count(old)} places for {old!r}, need exactly one")
    return text.replace(old, new)


def command_deck(deck, header, netlist, patch=None, temp=None, vdd=None):
    """A review deck with signoff's header and netlist after its title line.

    patch maps text of the deck to its replacement. A supply or temperature other than the corner's
    is set at the head of the control block, the supply first, because reset sets the corner's
    temperature again."""
    title, body = Path(deck).read_text().split("\n", 1)
    for old, new in (patch or {}).items():
        body = replace_once(body, old, new, deck)
    conditions = [f"alterparam vdd={vdd:.6g}", "reset"] if vdd is not None else []
    if temp is not None:
        conditions.append(f"option temp={temp:g}")
    if conditions:
        body = replace_once(body, ".control\n", ".control\n" + "\n".join(conditions) + "\n", deck)
    return "\n".join([title, f".include {header}", f".include {netlist}", body.replace("$ROOT", str(ROOT))])


def simulate(text, folder):
    """Runs one deck in a folder of its own; raises BenchError on any ngspice failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return run_ngspice(text, folder, "run")


def failed(log):
    """The lines of an ngspice log that void its run, empty if it has none; a missing log is one."""
    log = Path(log)
    if not log.is_file():
        return [f"{log}: no such file"]
    return [line.strip() for line in log.read_text(errors="replace").splitlines() if FATAL.search(line)]


def drift_bench(patch, name):
    """The drift deck of signoff/plavon.toml on a patched copy of the bench's netlist, at 1.2 V.

    patch takes the netlist's text and returns the copy's. Prints the drift figures, and returns the
    exit status of the command bench."""
    try:
        folder, header, netlist, vdd = environment("DIR", "HEADER", "NETLIST", "VDD")
        if not math.isclose(float(vdd), post.NOMINAL_VDD):
            raise BenchError(f"the drift deck is judged at {post.NOMINAL_VDD} V, and this run is at {vdd} V; "
                             f"run it with --at vdd={post.NOMINAL_VDD}")
        copy = Path(folder) / f"{name}.spice"
        copy.write_text(patch(Path(netlist).read_text()))
        runs = Path(folder) / "drift"
        simulate(command_deck(ROOT / "benches" / "drift.sp", header, copy), runs)
        figures = post.drift(str(runs))
    except (BenchError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure_name, value in figures:
        print(f"{figure_name} = {value:.9g}")
    return 0
