"""Signoff command bench of the bias unit: start-up time and return ratio of its self-biased loop."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from plavon.cpu import line as cpu_line
from plavon.measure import MeasureError, average, first_crossing, load_wrdata

ROOT = Path(__file__).resolve().parent.parent
STARTUP_DECK = ROOT / "benches" / "bias_startup.sp"
STATE_DECK = ROOT / "benches" / "bias_loop_state.sp"
LOOP_DECK = ROOT / "benches" / "bias_loop.sp"
STARTUP_FILE = "bias_startup.txt"
STARTUP_COLUMNS = ["time", "v(vdd)", "i(vsense)"]
LOOP_NETLIST = "loop_cells.spice"
LOOP_COLUMNS = ["frequency", "v_re", "v_im", "i_re", "i_im"]

# core states of the loop deck, as values of its param core_state
CORE_STATES = {"reset": 1, "ramp": 0}
# length of the power-up that seeds each DC solution
STATE_TIME = "100u"

MIN_VDD = 1.08
# At the lowest supply the source resistance holds v(vdd) some uV under 1.08 V for good, so the
# supply counts as up 1 mV below it. On the 10 us ramp that is 10 ns early.
SUPPLY_SLACK = 1e-3
BAND = 0.01
# The comparator kicks the bias twice a clock period, by up to half its current for about a
# microsecond, so the current is averaged over one nominal clock period before the band is applied.
WINDOW = 1 / 32768

# The loop is broken at the gates of MP2, which mirror PB into the VG diode.
LOOP_CELL = "plavon_bias"
LOOP_DEVICE = re.compile(r"(?i)xmp2(_\d+)?")
LOOP_NET = "PB"
PROBE = ["* loop probe, voltage injection in series and current injection at the gate side",
         "vloop pb_loop PB dc 0 ac {loop_v}",
         "iloop 0 pb_loop dc 0 ac {loop_i}"]

# A coarse match against the end of the start-up run, to tell the zero-current state apart.
OP_TOLERANCE = 0.1

# ngspice falls back on a short transient when every DC method fails, and its end point need not be
# a DC state of the high-impedance nodes, so the loop is not measured there.
TRANSIENT_OP = re.compile(r"(?i)transient op started")

FATAL = re.compile(r"error|timestep too small|singular matrix|aborted|not found|no such|cannot|can't", re.I)


class BenchError(RuntimeError):
    """A simulation that failed, so the bench exits non-zero."""


class NoFigure(MeasureError):
    """A circuit that ran but did not settle where a figure can be read. Its figure prints as nan,
    which fails the row as a circuit failure rather than as a broken bench."""


def insert_probe(netlist):
    """The netlist with the MP2 gates of plavon_bias moved from PB onto the probe node pb_loop."""
    block = re.search(rf"(?ims)^\.subckt\s+{LOOP_CELL}\s.*?^\.ends\b[^\n]*", netlist)
    if not block:
        raise BenchError(f"no subcircuit {LOOP_CELL} in the netlist")
    lines = block[0].split("\n")
    moved = 0
    for n, line in enumerate(lines):
        words = line.split()
        if not words or not LOOP_DEVICE.fullmatch(words[0]):
            continue
        if len(words) < 6 or words[2].upper() != LOOP_NET:
            raise BenchError(f"{words[0]} in {LOOP_CELL} has no gate on {LOOP_NET}: {line}")
        words[2] = "pb_loop"
        lines[n] = " ".join(words)
        moved += 1
    if moved == 0:
        raise BenchError(f"no MP2 device in {LOOP_CELL}, so the loop cannot be broken")
    probed = "\n".join(lines[:-1] + PROBE + lines[-1:])
    return netlist[:block.start()] + probed + netlist[block.end():]


def final_state(path):
    """.nodeset line with every node voltage at the last point of a wrdata file of all vectors."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or len(lines[0]) != len(lines[-1]):
        raise MeasureError(f"{path}: no complete record")
    try:
        last = [float(value) for value in lines[-1]]
    except ValueError:
        raise MeasureError(f"{path}: last row is not numbers") from None
    # branch currents and the devices' own inner nodes are left to the solver
    pairs = [f"v({name})={value:.6g}" for name, value in zip(lines[0][1:], last[1:]) if "#" not in name and name != "time"]
    if not pairs or not all(np.isfinite(last)):
        raise MeasureError(f"{path}: no finite node voltages")
    return "\n".join([".nodeset"] + [f"+ {pair}" for pair in pairs])


def fill(deck, values):
    """Deck text with each $NAME of values replaced, and no placeholder left over."""
    text = deck
    for name in sorted(values, key=len, reverse=True):
        text = text.replace(f"${name}", str(values[name]))
    left = re.findall(r"\$[A-Z_]+", text)
    if left:
        raise BenchError(f"no value for {', '.join(sorted(set(left)))} in the deck")
    return text


def run_ngspice(deck_text, folder, name):
    """Runs one deck in folder; returns the log text, or raises BenchError on any ngspice failure."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    log.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [line.strip() for line in (text + done.stdout).splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad or not text:
        raise BenchError(f"{log}: ngspice exit {done.returncode}; " + "; ".join(bad[:3]))
    return text


def printed(log, name):
    """The value that a control block printed as 'name = number'."""
    found = re.findall(rf"(?im)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} values of {name}, need exactly one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def window_average(t, y, window, step):
    """(centres, averages) of y over windows of the given length, slid by step along the record."""
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    centres = np.arange(t[0] + window / 2, t[-1] - window / 2, step)
    if centres.size < 2:
        raise MeasureError(f"the record of {t[-1] - t[0]:g} s holds no two windows of {window:g} s")
    upper = np.interp(centres + window / 2, t, integral)
    lower = np.interp(centres - window / 2, t, integral)
    return centres, (upper - lower) / window


def settling_time(t, y, final, band=BAND):
    """Time at which y enters |y - final| <= band * |final| for the last time, interpolated."""
    if not (np.isfinite(final) and final != 0):
        raise MeasureError(f"final value {final} cannot set a band")
    excess = np.abs(y - final) - band * abs(final)
    out = np.flatnonzero(excess > 0)
    if out.size == 0:
        raise MeasureError("within the band from the start of the record, so no start-up was recorded")
    j = out[-1]
    if j == len(t) - 1:
        raise MeasureError("outside the band at the end of the record")
    return float(t[j] + excess[j] / (excess[j] - excess[j + 1]) * (t[j + 1] - t[j]))


def startup(record, final):
    """Start-up time in us: from the supply reaching MIN_VDD, less SUPPLY_SLACK, to the window-averaged current entering
    the band around final for good.

    final is the current at the DC operating point. The end of the record is no final value,
    because a current that still creeps up by a percent over a time constant of 100 us looks
    flat there."""
    t, current = record["time"], record["i(vsense)"]
    try:
        t_up = first_crossing(t, record["v(vdd)"], MIN_VDD - SUPPLY_SLACK)
    except MeasureError as failure:
        raise MeasureError(f"v(vdd): {failure}") from None
    centres, smooth = window_average(t, current, WINDOW, WINDOW / 100)
    try:
        t_in = settling_time(centres, smooth, final)
    except MeasureError as failure:
        raise NoFigure(f"bias current: {failure}") from None
    return (t_in - t_up) * 1e6


def return_ratio(v1, i1, v2, i2):
    """Tian's return ratio from a voltage-injection run (v1, i1) and a current-injection run (v2, i2).

    v is the voltage of the probe's gate side, and i the current that the probe's voltage source
    carries from the gate side to the driving side. Positive is negative feedback."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def loop_files(state=""):
    """Names of the voltage- and current-injection results of a loop deck, for one core state."""
    suffix = f"_{state}" if state else ""
    return (f"loop_v{suffix}.txt", f"loop_i{suffix}.txt")


def read_loop(folder, state=""):
    """(frequency, complex return ratio) from the two AC runs of a loop deck."""
    runs = [load_wrdata(str(Path(folder) / name), LOOP_COLUMNS) for name in loop_files(state)]
    frequency = runs[0]["frequency"]
    if not np.array_equal(frequency, runs[1]["frequency"]):
        raise MeasureError("the two injection runs have different frequencies")
    (v1, i1), (v2, i2) = [(run["v_re"] + 1j * run["v_im"], run["i_re"] + 1j * run["i_im"]) for run in runs]
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = return_ratio(v1, i1, v2, i2)
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("the return ratio is not finite at every frequency")
    return frequency, ratio


def largest(ratio):
    """Largest magnitude of the return ratio over the sweep."""
    magnitude = np.abs(np.asarray(ratio))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise MeasureError("no finite return ratio")
    return float(np.max(magnitude))


def worst_state(gains):
    """(state, gain) of the core state with the largest return ratio."""
    if not gains or not all(np.isfinite(list(gains.values()))):
        raise MeasureError(f"no finite return ratio in every core state: {gains}")
    state = max(gains, key=gains.get)
    return state, gains[state]


def check_operating_point(op_current, end_current, state="", solved=True):
    """The loop must be measured at a DC state where the start-up run ended, not at the zero-current state."""
    where = f" in the {state} state" if state else ""
    if not solved:
        raise NoFigure(f"the loop deck found no DC solution{where}, only ngspice's transient stand-in")
    if not (end_current > 0 and abs(op_current / end_current - 1) <= OP_TOLERANCE):
        raise NoFigure(f"the loop deck's bias current {op_current * 1e9:.4g} nA{where} is not within "
                       f"{OP_TOLERANCE:.0%} of the current at the end of the start-up run, {end_current * 1e9:.4g} nA")


def check_ramp(vc1, vb):
    """In the ramp state VC1 must lie between ground and the trip, which is near VB."""
    if not 0 < vc1 < vb:
        raise NoFigure(f"VC1 = {vc1:.4g} V in the ramp state is not between 0 and VB = {vb:.4g} V")


def run_loop(folder, loop, state):
    """Operating point and return ratio of the loop deck in one core state."""
    names = loop | {"CORE_STATE": CORE_STATES[state], "STATE": state}
    run_ngspice(fill(STATE_DECK.read_text(), names | {"STATE_TIME": STATE_TIME}), folder, f"bias_loop_state_{state}")
    nodeset = final_state(folder / f"bias_loop_state_{state}.txt")
    log = run_ngspice(fill(LOOP_DECK.read_text(), names | {"NODESET": nodeset}), folder, f"bias_loop_{state}")
    point = {name: printed(log, f"op_{name}") for name in ("current", "vc1", "vb")}
    return point | {"solved": not TRANSIENT_OP.search(log), "ratio": read_loop(folder, state)[1]}


def bench(folder, header, netlist):
    folder = Path(folder)
    common = {"SIGNOFF_HEADER": header, "ROOT": ROOT}

    # start-up transient on the netlist as given
    run_ngspice(fill(STARTUP_DECK.read_text(), common | {"SIGNOFF_NETLIST": netlist}), folder, "bias_startup")
    record = load_wrdata(str(folder / STARTUP_FILE), STARTUP_COLUMNS)
    t = record["time"]
    end_current = average(t, record["i(vsense)"], t[-1] - WINDOW, t[-1])

    # loop on a probed copy, in each core state, from a power-up of the same circuit
    (folder / LOOP_NETLIST).write_text(insert_probe(Path(netlist).read_text()))
    loop = common | {"LOOP_NETLIST": folder / LOOP_NETLIST}
    runs = {state: run_loop(folder, loop, state) for state in CORE_STATES}

    figures = {"startup_us": math.nan, "loop_gain": math.nan}
    figures |= {f"loop_gain_{state}": math.nan for state in CORE_STATES}
    figures |= {"loop_gain_dc": math.nan, "current_na": runs["reset"]["current"] * 1e9}
    try:
        reset = runs["reset"]
        check_operating_point(reset["current"], end_current, "reset", reset["solved"])
        figures["startup_us"] = startup(record, reset["current"])
    except NoFigure as failure:
        print(f"bias bench: {failure}", file=sys.stderr)
    try:
        for state, run in runs.items():
            check_operating_point(run["current"], end_current, state, run["solved"])
            figures[f"loop_gain_{state}"] = largest(run["ratio"])
        check_ramp(runs["ramp"]["vc1"], runs["ramp"]["vb"])
        state, figures["loop_gain"] = worst_state({state: figures[f"loop_gain_{state}"] for state in CORE_STATES})
        figures["loop_gain_dc"] = float(runs[state]["ratio"][0].real)
    except NoFigure as failure:
        print(f"bias bench: {failure}", file=sys.stderr)
    return figures


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"bias bench: {missing} is not set; run it from signoff", file=sys.stderr)
        return 2
    try:
        figures = bench(folder, header, netlist)
    except (BenchError, MeasureError) as failure:
        print(f"bias bench: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    status = main()
    print(cpu_line())
    sys.exit(status)
