"""Signoff command bench of the stock OpenROAD flow of plavon_ready: python3 -m plavon.flow_bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from plavon.cpu import line as cpu_line

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
STA = ROOT / "flow" / "sta.tcl"
SDC = ROOT / "flow" / "plavon_ready.sdc"
DESIGN = "plavon_ready"
PLATFORM = "ihp-sg13g2"
CORNERS = ["slow", "fast"]

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$")
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
SLACK = re.compile(r"^(setup|hold)_slack_ns\s*=\s*(\S+)\s*$")
MAKE_VALUE = re.compile(r"^([A-Z_]+): (.*)$")
# check_setup warns in this form about unclocked registers, untimed ports and loops
UNTIMED = re.compile(r"^Warning: There (is|are) ")
# slack beyond this means no path was timed at all (OpenSTA reports infinity then)
NO_PATH_NS = 1e6


class FlowError(RuntimeError):
    """A flow or timing run that failed, or a report that could not be read."""


# report parsers

def route_violations(log_text, drc_text):
    """Violations left by the detailed router: its last count in the log, which must agree with the
    entries of its DRC report."""
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = ROUTE_COUNT.search(line)
        if match is None:
            raise FlowError(f"unreadable violation count: {line.strip()}")
        try:
            counts.append(int(match.group(1)))
        except ValueError:
            raise FlowError(f"unreadable violation count: {line.strip()}") from None
    if not counts:
        raise FlowError("the route log holds no violation count")
    entries = len(DRC_ENTRY.findall(drc_text))
    if entries != counts[-1]:
        raise FlowError(f"the route log counts {counts[-1]} violations, its DRC report lists {entries}")
    return counts[-1]


def slacks(text):
    """Worst setup and hold slack in ns from the log of flow/sta.tcl."""
    untimed = [line for line in text.splitlines() if UNTIMED.match(line)]
    if untimed:
        raise FlowError("the constraints leave paths untimed: " + "; ".join(untimed))
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if match is None:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"{kind} slack reported twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {kind} slack: {line.strip()}") from None
        if not abs(found[kind]) < NO_PATH_NS:
            raise FlowError(f"{kind} slack {value}: no path was timed")
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack in the timing log")
    return found["setup"], found["hold"]


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text()


def make_values(text, names):
    """Values of the flow's variables as its print-NAME targets write them."""
    values = {}
    for line in text.splitlines():
        match = MAKE_VALUE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow sets no " + ", ".join(missing))
    return values


# runs

def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")
    return Path(log).read_text()


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(out):
    out = Path(out).resolve()
    flow = out / "flow"
    results = flow / "results" / PLATFORM / DESIGN / "base"
    reports = flow / "reports" / PLATFORM / DESIGN / "base"
    logs = flow / "logs" / PLATFORM / DESIGN / "base"

    # flow
    wall, cpu = time.monotonic(), child_cpu()
    run([RUN, flow], out / "flow.log")
    wall, cpu = time.monotonic() - wall, child_cpu() - cpu
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU")

    # routing
    violations = route_violations(read_report(logs / "5_2_route.log"), read_report(reports / "5_route_drc.rpt"))

    # timing, one corner a session
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    libs = make_values(run([RUN, flow] + [f"print-{name}" for name in names], out / "flow_vars.log"), names)
    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    worst = {}
    for corner, name in zip(CORNERS, names):
        env = dict(os.environ, PLAVON_LIBS=" ".join(libs[name]), PLAVON_ODB=str(results / "6_final.odb"),
                   PLAVON_SPEF=str(results / "6_final.spef"), PLAVON_SDC=str(SDC))
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", STA], out / f"sta_{corner}.log", env)
        setup, hold = slacks(text)
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        worst[corner] = min(setup, hold)

    print(f"route_violations = {violations}")
    print(f"worst_slack_slow_ns = {worst['slow']:.4f}")
    print(f"worst_slack_fast_ns = {worst['fast']:.4f}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the run (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.out:
        print("flow_bench: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        measure(args.out)
    except (FlowError, OSError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    status = main(sys.argv[1:])
    print(cpu_line())
    sys.exit(status)
