"""Enable and start-up runs of the whole circuit, checked and written to doc/review/enable_runs.rst.

python3 -m plavon.review_enable bench is the enable bench of signoff/review.toml, which places the EN edges of
its later runs on the clock of its first. python3 -m plavon.review_enable post prints the clock of one plain
enable deck, and python3 -m plavon.review_enable OUT checks every run in OUT and writes the document.
"""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from plavon.bias_bench import BenchError
from plavon.measure import MeasureError, average, edges, first_crossing, load_wrdata
from plavon.review_runs import ROOT, command_deck, corners, environment, failed, rst_table, run_folder, simulate

DECKS = ROOT / "benches" / "review"
OUT = ROOT / "build" / "review" / "enable"
DOC = ROOT / "doc" / "review" / "enable_runs.rst"
TARGET = "make review-enable"
RECORD = "enable.txt"
VECTORS = ["time", "v(clk)", "v(en)", "v(xdut.vg)", "v(xdut.vc1)", "v(xdut.rst)", "v(xdut.run)", "i(vsup)"]
CORNERS = ["tt", "ss_1p08V_0C", "ff_1p32V_70C"]

# limits, as fractions of the supply where not given in volts or seconds
FULL_LOW, FULL_HIGH = 0.1, 0.9
RUNT = 0.1
WIDTH_TOL = 0.03
HELD_VC1 = 0.02
RST_HELD = 0.9
OFF_FRACTION = 0.05
GAP = 1.5
SHORT = 0.5
MIN_CYCLES = 3
EARLY_PULSES = 2

# bench timing, set by the decks' supply ramp and the review's choices
SUPPLY_UP = 4.5e-6
OFF_TIME = 40e-6
OFF_WINDOW = 15e-6
REST_SETTLE = 2e-6
CLK_SETTLE = 0.5e-6
GLITCH = 5e-6
GLITCH_DELAY = 2e-6
RESTART_PERIODS = 5


@dataclass
class Result:
    name: str
    corner: str
    about: str
    figures: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    facts: list = field(default_factory=list)
    error: str = ""

    @property
    def passed(self):
        return not self.failures and not self.error

    def figure(self, label, value, unit, digits=3):
        self.figures.append((label, value, unit, digits))


def load_record(path):
    return load_wrdata(path, VECTORS)


# waveform measures

def pulses(t, clk, vdd):
    """Complete full-swing high phases as rows of (rise, fall) mid-crossing times."""
    rises = edges(t, clk, FULL_LOW * vdd, FULL_HIGH * vdd)
    falls = edges(t, clk, FULL_LOW * vdd, FULL_HIGH * vdd, rising=False)
    rows = []
    for k, rise in enumerate(rises):
        later = falls[falls > rise]
        if later.size and (k == len(rises) - 1 or later[0] < rises[k + 1]):
            rows.append((rise, later[0]))
    return np.array(rows, dtype=float).reshape(-1, 2)


def extremes(t, v, t0, t1):
    """Lowest and highest value of v over [t0, t1], the ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t1 > t0):
        raise MeasureError(f"empty window [{t0:g}, {t1:g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] not inside record [{t[0]:g}, {t[-1]:g}]")
    inside = v[(t > t0) & (t < t1)]
    ends = np.interp([t0, t1], t, v)
    values = np.concatenate((inside, ends))
    return float(values.min()), float(values.max())


def falling_crossing(t, v, level, after):
    """First time after `after` that v falls through level."""
    keep = t >= after
    return first_crossing(t[keep], -v[keep], -level)


def rising_crossing(t, v, level, after):
    keep = t >= after
    return first_crossing(t[keep], v[keep], level)


def clock_after(t, clk, vdd, start):
    """The clock from its first full-swing rising edge after start to the end of the record."""
    rises = edges(t, clk, FULL_LOW * vdd, FULL_HIGH * vdd)
    after = rises[rises > start]
    if after.size == 0:
        raise MeasureError(f"no full-swing CLK rising edge after {start * 1e6:.2f} us")
    spacing = np.diff(after)
    return {"first": float(after[0]), "cycles": int(after.size - 1),
            "longest": float(spacing.max()) if spacing.size else math.inf,
            "tail": float(t[-1] - after[-1])}


def judge_clock(result, clock, period, what):
    """Full-swing cycles that keep coming until the end of the record."""
    result.figure(f"{what}: full-swing cycles", clock["cycles"], "", 0)
    if clock["cycles"] < MIN_CYCLES:
        result.failures.append(f"{what}: {clock['cycles']} full-swing cycles, need {MIN_CYCLES}")
        return
    result.figure(f"{what}: longest period", clock["longest"] * 1e6, "us")
    if clock["longest"] > GAP * period:
        result.failures.append(f"{what}: a period of {clock['longest'] * 1e6:.2f} us, "
                               f"more than {GAP} times the reference {period * 1e6:.2f} us")
    if clock["tail"] > GAP * period:
        result.failures.append(f"{what}: CLK stopped, last rising edge {clock['tail'] * 1e6:.2f} us "
                               "before the end of the record")


def judge_widths(result, data, vdd, ref, start, what):
    """High phases that begin after start and are shorter than SHORT of the normal one."""
    rows = pulses(data["time"], data["v(clk)"], vdd)
    rows = rows[rows[:, 0] > start]
    if rows.size == 0:
        return
    widths = rows[:, 1] - rows[:, 0]
    result.figure(f"{what}: shortest high phase", widths.min() * 1e6, "us")
    for (rise, fall), width in zip(rows, widths):
        if width < SHORT * ref["width"]:
            result.failures.append(f"{what}: a CLK high phase of {width * 1e6:.3f} us at {rise * 1e6:.2f} us, "
                                   f"shorter than {pct(SHORT)} of the normal {ref['width'] * 1e6:.2f} us")


def high_phases_while_low(result, data, vdd, en_fall, en_rise):
    for rise, fall in pulses(data["time"], data["v(clk)"], vdd):
        if en_fall < rise < en_rise:
            result.facts.append(f"CLK made a full-swing high phase from {rise * 1e6:.2f} to {fall * 1e6:.2f} us "
                                "after EN fell.")


def reference(data, vdd):
    """Period, high width and supply current of the plain power-up, after its early pulses."""
    t, clk = data["time"], data["v(clk)"]
    rows = pulses(t, clk, vdd)
    rises = edges(t, clk, FULL_LOW * vdd, FULL_HIGH * vdd)
    if rises.size < EARLY_PULSES + 3 or len(rows) < EARLY_PULSES + 2:
        raise MeasureError(f"reference: {rises.size} rising edges and {len(rows)} complete high phases, "
                           f"too few beyond the first {EARLY_PULSES}")
    period = float(np.median(np.diff(rises[EARLY_PULSES:])))
    width = float(np.median(rows[EARLY_PULSES:, 1] - rows[EARLY_PULSES:, 0]))
    current = average(t, -data["i(vsup)"], rises[-3], rises[-1])
    return {"period": period, "width": width, "current": current, "rises": rises, "pulses": rows}


def supply_current(data, t0, t1):
    return average(data["time"], -data["i(vsup)"], t0, t1)


# checks, one a run

def check_power(result, data, vdd, ref):
    t, clk = data["time"], data["v(clk)"]
    clock = clock_after(t, clk, vdd, SUPPLY_UP)
    result.figure("first full-swing CLK edge", clock["first"] * 1e6, "us")
    judge_clock(result, clock, ref["period"], "after power-up")
    result.figure("period", ref["period"] * 1e6, "us")
    result.figure("high phase", ref["width"] * 1e6, "us")
    result.figure("supply current, running", ref["current"] * 1e9, "nA", 1)
    early = ref["pulses"][:EARLY_PULSES]
    widths = ", ".join(f"{(fall - rise) * 1e6:.2f} us at {rise * 1e6:.2f} us" for rise, fall in early)
    result.facts.append(f"The first high phases after power-up: {widths}.")


def check_vgload(result, data, vdd, ref):
    t = data["time"]
    clock = clock_after(t, data["v(clk)"], vdd, SUPPLY_UP)
    result.figure("first full-swing CLK edge", clock["first"] * 1e6, "us")
    judge_clock(result, clock, ref["period"], "with VG loaded")
    judge_widths(result, data, vdd, ref, SUPPLY_UP, "with VG loaded")
    vg = data["v(xdut.vg)"]
    final = float(np.mean(vg[t > t[-1] - ref["period"]]))
    vg_up = first_crossing(t, vg, 0.9 * final)
    # the reset is held from power-up until BIASOK rises, so the first reset is the first rise after that
    rst = data["v(xdut.rst)"]
    start = SUPPLY_UP
    if np.interp(SUPPLY_UP, t, rst) > 0.5 * vdd:
        start = falling_crossing(t, rst, 0.5 * vdd, SUPPLY_UP)
        result.figure("held reset released", start * 1e6, "us")
    trip = rising_crossing(t, rst, 0.5 * vdd, start)
    result.figure("VG at 90 % of its final value", vg_up * 1e6, "us")
    result.figure("first RST", trip * 1e6, "us")
    if trip < vg_up:
        result.facts.append("The first reset came while VG was still rising, the lost-reset case.")
    else:
        result.facts.append("VG had settled before the first reset, so the lost-reset case was not reached.")


def check_glitch(result, data, vdd, ref):
    t = data["time"]
    en_fall = falling_crossing(t, data["v(en)"], 0.5 * vdd, SUPPLY_UP)
    en_rise = rising_crossing(t, data["v(en)"], 0.5 * vdd, en_fall)
    result.figure("EN low", f"{en_fall * 1e6:.2f} to {en_rise * 1e6:.2f}", "us")
    run_low, _ = extremes(t, data["v(xdut.run)"], en_fall, en_rise)
    if run_low > 0.5 * vdd:
        result.facts.append(f"RUN stayed high (lowest {run_low:.2f} V) because CLK was high, "
                            "so the bias never saw the EN pulse.")
    else:
        result.facts.append(f"RUN fell to {run_low:.2f} V, so the bias was turned off and restarted.")
    high_phases_while_low(result, data, vdd, en_fall, en_rise)
    clock = clock_after(t, data["v(clk)"], vdd, en_rise)
    result.figure("restart, EN rise to first CLK edge", (clock["first"] - en_rise) * 1e6, "us")
    judge_clock(result, clock, ref["period"], "after EN rose")
    judge_widths(result, data, vdd, ref, en_rise, "after EN rose")


def judge_rest(result, data, vdd, ref, clk_from, rest, en_rise):
    """CLK low from clk_from, C1 held discharged and the supply current down from rest, until EN rises."""
    t = data["time"]
    _, clk_high = extremes(t, data["v(clk)"], clk_from, en_rise)
    result.figure("CLK peak while disabled", clk_high, "V")
    if clk_high > RUNT * vdd:
        result.failures.append(f"CLK reached {clk_high:.3f} V while disabled, more than {pct(RUNT)} of VDD")
    _, vc1_high = extremes(t, data["v(xdut.vc1)"], rest + REST_SETTLE, en_rise)
    rst_low, _ = extremes(t, data["v(xdut.rst)"], rest + REST_SETTLE, en_rise)
    result.figure("VC1 peak while disabled", vc1_high * 1e3, "mV")
    result.figure("RST lowest while disabled", rst_low, "V")
    if vc1_high > HELD_VC1:
        result.failures.append(f"VC1 reached {vc1_high * 1e3:.1f} mV while disabled, limit {HELD_VC1 * 1e3:.0f} mV")
    if rst_low < RST_HELD * vdd:
        result.failures.append(f"RST fell to {rst_low:.3f} V while disabled")
    start = en_rise - OFF_WINDOW
    if start < rest + REST_SETTLE:
        raise MeasureError(f"EN rose {(en_rise - rest) * 1e6:.1f} us after CLK came to rest, "
                           f"too soon for the {OFF_WINDOW * 1e6:.0f} us current window")
    off = supply_current(data, start, en_rise)
    result.figure("supply current, disabled", off * 1e9, "nA", 1)
    if off > OFF_FRACTION * ref["current"]:
        result.failures.append(f"disabled supply current {off * 1e9:.1f} nA, more than {pct(OFF_FRACTION)} "
                               f"of the running {ref['current'] * 1e9:.1f} nA")


def judge_restart(result, data, vdd, ref, en_rise, label):
    clock = clock_after(data["time"], data["v(clk)"], vdd, en_rise)
    result.figure(label, (clock["first"] - en_rise) * 1e6, "us")
    judge_clock(result, clock, ref["period"], "after EN rose")
    judge_widths(result, data, vdd, ref, en_rise, "after EN rose")


def check_high(result, data, vdd, ref):
    t, clk = data["time"], data["v(clk)"]
    en_fall = falling_crossing(t, data["v(en)"], 0.5 * vdd, SUPPLY_UP)
    en_rise = rising_crossing(t, data["v(en)"], 0.5 * vdd, en_fall)
    result.figure("EN low", f"{en_fall * 1e6:.2f} to {en_rise * 1e6:.2f}", "us")
    rows = pulses(t, clk, vdd)
    cut = [k for k, (rise, fall) in enumerate(rows) if rise < en_fall < fall]
    if not cut:
        raise MeasureError(f"EN fell at {en_fall * 1e6:.2f} us outside every complete CLK high phase")
    k = cut[0]
    normal = rows[EARLY_PULSES:k, 1] - rows[EARLY_PULSES:k, 0]
    if normal.size == 0:
        raise MeasureError(f"no normal high phase before EN fell, beyond the first {EARLY_PULSES}")
    width = rows[k, 1] - rows[k, 0]
    usual = float(np.median(normal))
    result.figure("high phase when EN fell", width * 1e6, "us")
    result.figure("normal high phase", usual * 1e6, "us")
    result.figure("difference", 100 * (width / usual - 1), "%", 2)
    if abs(width / usual - 1) > WIDTH_TOL:
        result.failures.append(f"the high phase when EN fell lasted {width * 1e6:.2f} us against "
                               f"{usual * 1e6:.2f} us, outside {pct(WIDTH_TOL)}")
    judge_rest(result, data, vdd, ref, rows[k, 1] + CLK_SETTLE, rows[k, 1], en_rise)
    judge_restart(result, data, vdd, ref, en_rise, "restart, EN rise to first CLK edge")


def check_low(result, data, vdd, ref):
    t, clk = data["time"], data["v(clk)"]
    en_fall = falling_crossing(t, data["v(en)"], 0.5 * vdd, SUPPLY_UP)
    en_rise = rising_crossing(t, data["v(en)"], 0.5 * vdd, en_fall)
    result.figure("EN low", f"{en_fall * 1e6:.2f} to {en_rise * 1e6:.2f}", "us")
    if np.interp(en_fall, t, clk) > RUNT * vdd:
        raise MeasureError(f"CLK was not low when EN fell at {en_fall * 1e6:.2f} us")
    high_phases_while_low(result, data, vdd, en_fall, en_rise)
    judge_rest(result, data, vdd, ref, en_fall, en_fall, en_rise)
    judge_restart(result, data, vdd, ref, en_rise, "restart, EN rise to first CLK edge")


def check_late(result, data, vdd, ref):
    t, clk = data["time"], data["v(clk)"]
    en_rise = rising_crossing(t, data["v(en)"], 0.5 * vdd, 0.0)
    result.figure("EN rise", en_rise * 1e6, "us")
    _, clk_high = extremes(t, clk, SUPPLY_UP, en_rise)
    result.figure("CLK peak before EN rose", clk_high, "V")
    if clk_high > RUNT * vdd:
        result.failures.append(f"CLK reached {clk_high:.3f} V before EN rose, more than {pct(RUNT)} of VDD")
        for rise, fall in pulses(t, clk, vdd):
            if rise < en_rise:
                result.facts.append(f"CLK made a full-swing high phase from {rise * 1e6:.2f} to "
                                    f"{fall * 1e6:.2f} us with EN low.")
    off = supply_current(data, en_rise - OFF_WINDOW, en_rise)
    result.figure("supply current, disabled", off * 1e9, "nA", 1)
    if off > OFF_FRACTION * ref["current"]:
        result.failures.append(f"disabled supply current {off * 1e9:.1f} nA, more than {pct(OFF_FRACTION)} "
                               f"of the running {ref['current'] * 1e9:.1f} nA")
    judge_restart(result, data, vdd, ref, en_rise, "first full-swing CLK edge after EN rose")


# runs

@dataclass
class Plan:
    name: str
    deck: str
    about: str
    check: object
    params: dict = field(default_factory=dict)
    stop: float = 0.0
    corner: str = "tt"
    folder: Path = None
    missing: str = ""


def deck_patch(deck, params, stop):
    """Replacements for the deck's .param line of EN edges and its tran stop time."""
    body = (DECKS / deck).read_text()
    patch = {}
    if params:
        line = next((ln for ln in body.splitlines() if ln.startswith(".param en_")), None)
        if line is None:
            raise MeasureError(f"{deck}: no .param line of EN edges")
        patch[line] = ".param " + " ".join(f"{k}={v * 1e6:.3f}u" for k, v in params.items())
    if stop:
        line = next((ln for ln in body.splitlines() if ln.startswith("tran ")), None)
        if line is None:
            raise MeasureError(f"{deck}: no tran line")
        fields = line.split()
        fields[2] = f"{stop * 1e6:.0f}u"
        patch[line] = " ".join(fields)
    return patch


def evaluate(plan, vdd, ref):
    if plan.missing:
        result = Result(plan.name, plan.corner, plan.about)
        result.failures.append(plan.missing)
        return result
    error = "; ".join(failed(Path(plan.folder) / "run.log")[:3])
    result = Result(plan.name, plan.corner, plan.about, error=error)
    try:
        data = load_record(Path(plan.folder) / RECORD)
    except MeasureError as problem:
        result.failures.append(str(problem))
        return result
    if error:
        result.facts.append(f"The record ends at {data['time'][-1] * 1e6:.2f} us.")
    try:
        plan.check(result, data, vdd, ref)
    except MeasureError as problem:
        result.failures.append(str(problem))
    return result


RUNS = {"power": ("enable_power.sp", "power-up with EN high, the reference", check_power),
        "vgload": ("enable_vgload.sp", "power-up with EN high and 1 pF on VG", check_vgload),
        "glitch": ("enable_glitch.sp", "EN low for 5 us while the bias settles (12 to 17 us)", check_glitch),
        "glitch_low": ("enable_glitch.sp", "EN low for 5 us in the first CLK low phase", check_glitch),
        "high": ("enable_high.sp", "EN falls in the middle of a CLK high phase, then rises", check_high),
        "low": ("enable_low.sp", "EN falls in the middle of a CLK low phase, then rises", check_low),
        "late": ("enable_late.sp", "EN low for 50 us from power-up, then high", check_late)}
LATER = ["glitch", "glitch_low", "high", "low", "late"]
# the runs whose EN edges the enable bench places on the reference's clock; the others are plain decks
PLACED = ("glitch_low", "high", "low")


def plans_after(ref):
    """The runs after the reference, with EN edges placed on its clock where a run needs them."""
    plans = {name: Plan(name, *RUNS[name]) for name in LATER}
    if ref is None:
        return list(plans.values())
    rows, period = ref["pulses"], ref["period"]
    high_rise, high_fall = rows[-1]
    low_start, low_end = rows[-2, 1], rows[-1, 0]
    first_low = rows[0, 1]
    fall = 0.5 * (high_rise + high_fall)
    plans["high"].params = {"en_fall": fall, "en_rise": high_fall + OFF_TIME}
    fall = 0.5 * (low_start + low_end)
    plans["low"].params = {"en_fall": fall, "en_rise": fall + OFF_TIME}
    for name in ("high", "low"):
        plans[name].stop = plans[name].params["en_rise"] + RESTART_PERIODS * period
    plans["glitch_low"].params = {"en_fall": first_low + GLITCH_DELAY, "en_rise": first_low + GLITCH_DELAY + GLITCH}
    return list(plans.values())


def clock_facts(result, plan, vdd):
    """The full-swing CLK and RST edges of a record that could not be judged."""
    if plan.missing:
        result.facts.append(f"No record to describe: {plan.missing}.")
        return
    try:
        data = load_record(Path(plan.folder) / RECORD)
    except MeasureError as problem:
        result.facts.append(f"No record to describe: {problem}.")
        return
    t = data["time"]
    for name in ("v(clk)", "v(xdut.rst)"):
        rises = edges(t, data[name], FULL_LOW * vdd, FULL_HIGH * vdd)
        times = ", ".join(f"{x * 1e6:.2f}" for x in rises[:8])
        made = f"{rises.size} full-swing rising edges (at {times} us)" if rises.size else "no full-swing rising edge"
        peak = extremes(t, data[name], SUPPLY_UP, t[-1])[1]
        result.facts.append(f"{name} made {made} in {t[-1] * 1e6:.0f} us, and its peak after "
                            f"{SUPPLY_UP * 1e6:.1f} us was {peak:.3f} V.")


def bench(folder, header, netlist, vdd):
    """The reference power-up, then the runs whose EN edges follow its clock, one at a time.
    A run that fails leaves its record for the writer and the bench goes on; the failures are returned."""
    folder = Path(folder)
    errors = []

    def run(plan):
        deck = command_deck(DECKS / plan.deck, header, netlist, deck_patch(plan.deck, plan.params, plan.stop))
        try:
            simulate(deck, folder / plan.name)
        except BenchError as error:
            errors.append(f"{plan.name}: {error}")

    run(Plan("power", *RUNS["power"]))
    ref = reference(load_record(folder / "power" / RECORD), vdd)
    for plan in plans_after(ref):
        if plan.name in PLACED:
            run(plan)
    return ref, errors


def bench_main():
    try:
        folder, header, netlist, vdd = environment("DIR", "HEADER", "NETLIST", "VDD")
        ref, errors = bench(folder, header, netlist, float(vdd))
    except (BenchError, MeasureError) as error:
        print(f"enable bench: {error}", file=sys.stderr)
        return 1
    print(f"period_us = {ref['period'] * 1e6:.6g}")
    print(f"high_phase_us = {ref['width'] * 1e6:.6g}")
    print(f"running_current_na = {ref['current'] * 1e9:.6g}")
    for error in errors:
        print(f"enable bench: {error}", file=sys.stderr)
    return 1 if errors else 0


def post_main():
    """The clock of one plain enable deck, which needs no reference run."""
    try:
        data = load_record(Path(os.environ.get("SIGNOFF_DIR", ".")) / RECORD)
        vdd = float(os.environ["SIGNOFF_VDD"])
        clock = clock_after(data["time"], data["v(clk)"], vdd, SUPPLY_UP)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1
    print(f"first_edge_us = {clock['first'] * 1e6:.6g}")
    print(f"full_swing_cycles = {clock['cycles']}")
    if clock["cycles"]:
        print(f"longest_period_us = {clock['longest'] * 1e6:.6g}")
    return 0


def collect(out):
    """Every run of the review, judged against the reference power-up at tt."""
    def located(name, bench, corner="tt", sub=""):
        plan = Plan(name, *RUNS[name], corner=corner)
        try:
            plan.folder = run_folder(out, bench, corner, list(corners())) / sub
        except MeasureError as problem:
            plan.missing = str(problem)
        return plan

    power = located("power", "enable", sub="power")
    first = [power] + [located("vgload", "enable_vgload", corner) for corner in CORNERS]
    later = [located(name, "enable", sub=name) if name in PLACED else located(name, f"enable_{name}")
             for name in LATER]
    vdd = {corner: corners()[corner]["vdd"] for corner in CORNERS}
    try:
        if power.missing:
            raise MeasureError(power.missing)
        ref = reference(load_record(power.folder / RECORD), vdd["tt"])
    except MeasureError as problem:
        log = [] if power.missing else failed(power.folder / "run.log")
        lost = Result(power.name, power.corner, power.about, error="; ".join(log[:3]))
        lost.failures.append(str(problem))
        clock_facts(lost, power, vdd["tt"])
        unjudged = []
        for plan in first[1:] + later:
            result = Result(plan.name, plan.corner, plan.about)
            result.failures.append("not judged, because the reference run (power at tt) failed")
            clock_facts(result, plan, vdd[plan.corner])
            unjudged.append(result)
        return [lost] + unjudged
    return [evaluate(plan, vdd[plan.corner], ref) for plan in first + later]


# report

def value_text(value, digits):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)) or digits == 0:
        return f"{value:.0f}"
    return f"{value:.{digits}f}"


def print_table(results):
    print(f"{'run':<12} {'corner':<14} {'result':<6} figures")
    for r in results:
        status = "pass" if r.passed else "FAIL"
        figures = "; ".join(f"{label} {value_text(v, d)} {unit}".rstrip() for label, v, unit, d in r.figures[:4])
        print(f"{r.name:<12} {r.corner:<14} {status:<6} {figures}")
        for line in ([r.error] if r.error else []) + r.failures:
            print(f"{'':<34}{line}")


DESIGN = """\
The bias takes its enable from RUN, which plavon_ctrl holds high while EN or CLK is high.
A high phase that is under way when EN falls therefore runs to its normal end, and the bias,
the comparator and the control logic turn off only after CLK has fallen. While RUN is low, RST
is asserted and C1 is held discharged. When EN rises again, the bias restarts and the clock
resumes from a discharged C1.

We check this on the whole circuit (schematic, with the estimated wire loads) in the runs below.
Every run powers up the supply through 10 ohm with a 5 us ramp and 100 pF of decoupling, and drives
EN through 10 kohm from a source with 10 ns edges. CLK drives a kit inverter input and 20 fF.
Every figure comes from the schematic, made by ``make review-enable`` at the corner given. The target
runs the enable benches of signoff/review.toml with signoff sim and --schematic: the enable bench
makes the reference power-up and the runs whose EN edges it places on that clock, and enable_glitch,
enable_late and enable_vgload are plain decks."""

def pct(fraction):
    return f"{100 * fraction:.0f} %"


RULES = f"""\
A run passes when all of the following hold, as they apply to it.

- A full-swing CLK edge goes from below {pct(FULL_LOW)} to above {pct(FULL_HIGH)} of VDD, or back,
  and is timed at 50 %.
- After a start or a restart, CLK makes at least {MIN_CYCLES} full-swing cycles, no period is longer
  than {GAP} times the reference period, and the last rising edge is no more than {GAP} periods
  before the end of the record.
- No high phase after a start or a restart is shorter than {pct(SHORT)} of the normal one.
- A high phase that EN cuts into lasts within {pct(WIDTH_TOL)} of the normal high phases of the same
  run (the median, leaving out the first {EARLY_PULSES} after power-up).
- While disabled, CLK stays below {pct(RUNT)} of VDD, and from {REST_SETTLE * 1e6:.0f} us after CLK has come
  to rest VC1 stays below {HELD_VC1 * 1e3:.0f} mV and RST above {pct(RST_HELD)} of VDD.
- The supply current averaged over the last {OFF_WINDOW * 1e6:.0f} us before EN rises is below
  {pct(OFF_FRACTION)} of the running current of the reference run.
- ngspice finishes the run without an error."""


def write_doc(results):
    lines = [f".. Generated by {TARGET} from plavon/review_enable.py. Do not edit.", "",
             "Enable and start-up runs", "========================", "", DESIGN, "", "Results", "-------", ""]
    rows = []
    for r in results:
        first = "; ".join(f"{label} {value_text(v, d)} {unit}".rstrip() for label, v, unit, d in r.figures[:2])
        rows.append((r.name, r.corner, "pass" if r.passed else "FAIL", first or "none"))
    lines += rst_table(("Run", "Corner", "Result", "Main figures"), rows)
    lines += [""]
    lines += ["Pass rules", "----------", "", RULES, ""]
    for r in results:
        title = f"{r.name} at {r.corner}"
        lines += [title, "-" * len(title), "",
                  f"{r.about[0].upper()}{r.about[1:]}. Made by ``{TARGET}``, {r.corner}, schematic. "
                  f"Result: {'pass' if r.passed else 'FAIL'}.", ""]
        if r.figures:
            lines += rst_table(("Figure", "Value", "Unit"),
                               [(label, value_text(v, d), unit or "-") for label, v, unit, d in r.figures])
            lines.append("")
        if r.error:
            lines += [f"ngspice did not finish: {r.error}", ""]
        for failure in r.failures:
            lines += [f"Failed: {failure}.", ""]
        for fact in r.facts:
            lines += [fact, ""]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(lines).rstrip() + "\n")


def main(argv):
    if argv == ["bench"]:
        return bench_main()
    if argv == ["post"]:
        return post_main()
    if len(argv) > 1:
        print("usage: python3 -m plavon.review_enable [bench | post | OUT]", file=sys.stderr)
        return 2
    results = collect(Path(argv[0]) if argv else OUT)
    print_table(results)
    write_doc(results)
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 0 if all(r.passed for r in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
