"""Signoff command bench of the READY logic: python3 -m plavon.logic_bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from plavon.cpu import line as cpu_line

ROOT = Path(__file__).resolve().parent.parent
TOP = "plavon_ready_tb"
SOURCES = [ROOT / "rtl" / "plavon_ready.sv", ROOT / "model" / "plavon.sv",
           ROOT / "benches" / "logic" / "plavon_ready_tb.sv"]

# hand-typed nominal values until model/plavon_tt.params is extracted and committed
PARAMS = ROOT / "model" / "plavon_tt.params"

MARKER = "plavon_ready_tb done"
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"(\w+)\s*=\s*(.*)")


class BenchError(RuntimeError):
    pass


def parse(text):
    """failures and unknown_outputs of the testbench, each printed once, with the marker as the last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != MARKER:
        raise BenchError(f"the run did not end with '{MARKER}'")
    figures = {}
    for line in lines[:-1]:
        match = FIGURE_LINE.fullmatch(line)
        if not match or match[1] not in FIGURES:
            continue
        name, value = match[1], match[2]
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled figure line: {line}")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return figures


def run_tool(command, folder, log_name):
    log = Path(folder) / log_name
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def run(folder, params=PARAMS):
    """Compiles and runs the testbench in folder, and returns its figures and its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(params).resolve()
    if not params.is_file():
        raise BenchError(f"no parameter file {params}")
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    compile_log = run_tool(["iverilog", "-g2012", "-s", TOP, f'-P{TOP}.PARAMS="{params}"', "-o", str(image),
                            *map(str, SOURCES)], folder, "iverilog.log")
    # Icarus reports an unsupported construct as 'sorry' and may still write an image
    if re.search(r"(?i)\bsorry\b|\berror\b", compile_log):
        raise BenchError(f"iverilog reported a problem, see {folder / 'iverilog.log'}")
    output = run_tool(["vvp", "-n", str(image)], folder, "vvp.log")
    if re.search(r"(?m)^(FATAL|ERROR|VVP error)", output):
        raise BenchError(f"vvp reported an error, see {folder / 'vvp.log'}")
    return parse(output), output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the self-checking testbench of plavon_ready in Icarus.")
    parser.add_argument("--dir", help="working folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--params", default=PARAMS, help="parameter file of the oscillator model")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic bench: SIGNOFF_DIR is not set and no --dir given", file=sys.stderr)
        return 2
    try:
        figures, output = run(folder, args.params)
    except BenchError as failure:
        print(f"logic bench: {failure}", file=sys.stderr)
        return 1

    # reasons on stderr, so that stdout holds the figures alone
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    status = main()
    print(cpu_line())
    sys.exit(status)
