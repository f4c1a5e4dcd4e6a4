"""Runs one ngspice deck of the project at one corner, outside signoff, for the review targets."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "plavon.limits.toml"
CONFIG = ROOT / "signoff" / "plavon.toml"
CELLS = ["plavon_bias", "plavon_core", "plavon_ctrl"]

CORNER_LIBS = [("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
               ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_{cap}"),
               ("cornerHBT.lib", "hbt_{hbt}"), ("cornerDIO.lib", "dio_{process}")]

# ngspice prints these on a run that must not count
FATAL = re.compile(r"error|timestep too small|singular matrix|aborted|not found|no such", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def corners():
    table = {}
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        entry = {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                 "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
                 "hbt": corner.get("hbt", "typ"), "params": corner.get("params", {})}
        table[corner["name"]] = entry
    return table


def spice_settings():
    spice = tomllib.loads(CONFIG.read_text()).get("spice", {})
    includes = [os.path.expandvars(path) for path in spice.get("include", [])]
    return spice.get("options", ""), includes


def header(corner, temp=None, vdd=None, mismatch=False, netlists="build/schematic"):
    """Model and parameter lines as signoff writes them for a corner."""
    entry = corners()[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f"* {corner}"]
    for lib, section in CORNER_LIBS:
        section = section.format(**entry)
        if mismatch and lib.startswith("cornerMOS"):
            section += "_mismatch"
        lines.append(f".lib {models / lib} {section}")
    options, includes = spice_settings()
    lines.append(f".option seed=1 {options}")
    lines.append(f".temp {entry['temp'] if temp is None else temp}")
    lines.append(f".param vdd={entry['vdd'] if vdd is None else vdd}")
    for name, value in entry["params"].items():
        lines.append(f".param {name}={value}")
    lines += [f'.include "{path}"' for path in includes]
    lines += [f'.include "{ROOT / netlists / cell}.spice"' for cell in CELLS]
    return "\n".join(lines) + "\n"


def run(deck, folder, corner="tt", temp=None, vdd=None, patch=None, netlists="build/schematic"):
    """Writes folder/run.sp from the deck and runs ngspice there; returns the log text.

    patch, if given, maps text in the deck body to its replacement, and netlists names the
    folder of cell netlists, for held-off variants."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = Path(deck).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    for old, new in (patch or {}).items():
        if old not in body:
            raise RunError(f"{deck}: nothing to replace for {old!r}")
        body = body.replace(old, new)
    (folder / "run.sp").write_text(title + "\n" + header(corner, temp, vdd, netlists=netlists) + body)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        raise RunError(f"{folder}/run.log: ngspice exit {result.returncode}; " + "; ".join(bad[:3]))
    return log


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--netlists", default="build/schematic")
    args = parser.parse_args(argv)
    try:
        run(args.deck, args.folder, args.corner, args.temp, args.vdd, netlists=args.netlists)
    except RunError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
