"""Supply dips and ramps of the whole circuit with EN tied high, written to doc/review/restart_runs.rst.

python3 -m plavon.review_restart post CASE is the post script of the restart_CASE benches of
signoff/review.toml, and python3 -m plavon.review_restart OUT writes the document from their run folders in OUT.
"""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from plavon import post
from plavon.measure import MeasureError, average, first_crossing, first_settled_edge, last_rise, load_wrdata
from plavon.review_runs import ROOT, corners, rst_table, run_folder

DECKS = ROOT / "benches" / "review"
CIRCUIT = DECKS / "restart_circuit.spice"
TOP = ROOT / "spice" / "plavon.spice"
OUT = ROOT / "build" / "review" / "restart"
DOC = ROOT / "doc" / "review" / "restart_runs.rst"
RECORD = "restart.txt"
TARGET = "make review-restart"
CORNERS = ["ss_1p08V_0C", "ff_1p32V_70C"]
US = 1e-6

# the decks' instance of plavon_units, port by port; a port not listed gets a net of its own name
PORT_NETS = {"VDD_BIAS": "vdd_bias", "VDD_CORE": "vdd", "VDD_CTRL": "vdd", "VSS": "0", "EN": "en", "CLK": "clk"}
PROBES = ["v(vdd)", "v(clk)", "i(vbias)", "v(xdut.vg)"]
# nets recorded once the top has them
OPTIONAL_NETS = ["BIASOK", "READY"]
FLOOR = 0.3   # logic levels are undefined below this supply
READY_PERIOD_PCT = 1.0   # READY's guarantee: every CLK period after its rise within 1 % of the settled one

# case timing: the dips begin after READY has risen at both corners, and each record runs long enough
# past the supply's return for READY's count and a few periods after it
DIP_START = 320 * US
DIP_LENGTH = 200 * US
DIP_EDGE = 3 * US
AFTER = 420 * US
BOTTOM_WINDOW = 20 * US
LIMIT_US = 1000


@dataclass
class Case:
    name: str
    about: str
    ramp: float
    dip_level: float = None

    def params(self, vdd):
        level = vdd if self.dip_level is None else self.dip_level
        # a ramp case keeps the deck's dip, flat and past the end of the record
        start = DIP_START if self.dip_level is not None else self.ramp + 2 * AFTER
        return {"ramp": self.ramp, "dip_start": start, "dip_level": level,
                "dip_length": DIP_LENGTH, "dip_edge": DIP_EDGE}

    @property
    def back(self):
        """When the supply is back at its level, by the source."""
        if self.dip_level is None:
            return self.ramp
        return DIP_START + 2 * DIP_EDGE + DIP_LENGTH

    @property
    def stop(self):
        return self.back + AFTER


CASES = [Case("ramp_10us", "power-up with a 10 us supply ramp", 10 * US),
         Case("ramp_1ms", "power-up with a 1 ms supply ramp", 1000 * US),
         Case("dip_0p5V", "supply dip to 0.5 V for 200 us", 10 * US, 0.5),
         Case("dip_0p3V", "supply dip to 0.3 V for 200 us", 10 * US, 0.3)]


@dataclass
class Result:
    case: Case
    corner: str
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


# top netlist

def units_ports(text):
    """Port names of plavon_units in the top netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+plavon_units\s+(.*)$", joined, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise MeasureError(f"{TOP}: no .subckt plavon_units line")
    return [port for port in match.group(1).split() if "=" not in port]


def units_body(text):
    match = re.search(r"^\.subckt\s+plavon_units\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise MeasureError(f"{TOP}: no plavon_units body")
    return match.group(1)


def instance_and_probes(text):
    """The deck's xdut line for the top's plavon_units, and the vectors to record."""
    ports = units_ports(text)
    nets = [PORT_NETS.get(port.upper(), port.lower()) for port in ports]
    line = "xdut " + " ".join(nets) + " plavon_units"
    probes = list(PROBES)
    body_nets = {field.upper() for field in units_body(text).split()}
    for name in OPTIONAL_NETS:
        if name in (port.upper() for port in ports):
            probes.append(f"v({name.lower()})")
        elif name in body_nets:
            probes.append(f"v(xdut.{name.lower()})")
    return line, probes


def check_circuit(text, circuit):
    """The probes of the records, once the decks' instance is seen to follow the top."""
    line, probes = instance_and_probes(text)
    found = [" ".join(row.split()) for row in circuit.splitlines() if row.lower().startswith("xdut ")]
    if found != [line]:
        raise MeasureError(f"{CIRCUIT.name}: the instance {found} does not follow the top, which needs {line!r}")
    return probes


# measurement

def level_high(t, level, supply, when):
    """Whether a logic level stands above half the supply at time when."""
    return float(np.interp(when, t, level)) > 0.5 * float(np.interp(when, t, supply))


def check_ready(data, key, case, t_back, result):
    """READY's guarantee in one record: high before a dip, low when the supply is back from it, and
    every CLK period after its last rise within READY_PERIOD_PCT of the settled period."""
    t, supply, ready = data["time"], data["v(vdd)"], data[key]
    if case.dip_level is not None:
        if not level_high(t, ready, supply, DIP_START):
            result.failures.append("READY was not high when the dip began, so the case does not test it")
        if level_high(t, ready, supply, t_back):
            result.failures.append("READY was high when the supply was back")
    record = {"time": t, "v(vdd)": supply, "v(clk)": data["v(clk)"], "v(ready)": ready}
    try:
        error = post.ready_period_error_pct(record, case.name)
    except MeasureError as failure:
        result.failures.append(f"READY's period error: {failure}")
        return
    result.figures["ready_period_error_pct"] = error
    if error > READY_PERIOD_PCT:
        result.failures.append(f"a CLK period after READY's rise lies {error:.2f} % from the settled one, "
                               f"limit {READY_PERIOD_PCT:g} %")


def measure(data, case, vdd, result):
    """Restart time and bias levels of one record; failures go into result."""
    t, supply, clk = data["time"], data["v(vdd)"], data["v(clk)"]
    bias, vg = data["i(vbias)"], data["v(xdut.vg)"]
    level = min(post.MIN_VDD, vdd - post.SUPPLY_MARGIN)
    low, high = 0.1 * post.MIN_VDD, 0.9 * post.MIN_VDD

    if case.dip_level is not None:
        bottom_end = DIP_START + DIP_EDGE + DIP_LENGTH
        window = (bottom_end - BOTTOM_WINDOW, bottom_end)
        result.figures["bias_bottom_na"] = average(t, bias, *window) * 1e9
        result.figures["vg_bottom_mv"] = average(t, vg, *window) * 1e3
        result.figures["supply_bottom_v"] = average(t, supply, *window)
        before = t < DIP_START
        try:
            _, half = first_settled_edge(t[before], clk[before], low, high, 0.0)
            result.figures["period_before_us"] = 2 * half / US
        except MeasureError as error:
            result.failures.append(f"the clock had not settled before the dip: {error}")
        rising = t > bottom_end
        t_back = first_crossing(t[rising], supply[rising], level)
    else:
        t_back = first_crossing(t, supply, level)
    result.figures["supply_back_us"] = t_back / US

    # BIASOK may rise while the supply is still on its way back, so its figure can be negative
    for name in OPTIONAL_NETS:
        key = f"v(xdut.{name.lower()})" if f"v(xdut.{name.lower()})" in data else f"v({name.lower()})"
        if key in data and case.dip_level is not None:
            # low is judged against the supply, so a level that follows the supply down stays high; a
            # level that holds its state through the bottom may fall only on the supply's way back
            below = (t > DIP_START) & (t <= t_back) & (supply > FLOOR) & (data[key] < 0.5 * supply)
            if below.any():
                i = int(below.argmax())
                result.figures[f"{name.lower()}_fall_us"] = (t[i] - DIP_START) / US
                result.figures[f"{name.lower()}_fall_v"] = float(supply[i])
                result.figures[f"{name.lower()}_fall_rising"] = float(t[i] > DIP_START + DIP_EDGE + DIP_LENGTH)
        if key in data:
            try:
                up = last_rise(t, data[key], supply, t_back + LIMIT_US * US)
                result.figures[f"{name.lower()}_us"] = (up - t_back) / US
            except MeasureError as error:
                result.failures.append(f"{name} after the supply was back: {error}")
        if key in data and name == "READY":
            check_ready(data, key, case, t_back, result)

    try:
        edge, half = first_settled_edge(t, clk, low, high, t_back)
    except MeasureError as error:
        result.failures.append(f"no restart: {error}")
        return
    result.figures["restart_us"] = (edge - t_back) / US
    result.figures["period_us"] = 2 * half / US
    window = (t[-1] - 2 * half, t[-1])
    result.figures["bias_na"] = average(t, bias, *window) * 1e9
    result.figures["vg_mv"] = average(t, vg, *window) * 1e3
    if result.figures["restart_us"] > LIMIT_US:
        result.failures.append(f"restart after {result.figures['restart_us']:.1f} us, limit {LIMIT_US} us")


def bench(case):
    return f"restart_{case.name}"


def evaluate(out, case, corner, probes):
    result = Result(case, corner)
    try:
        folder = run_folder(out, bench(case), corner, list(corners()))
        data = load_wrdata(folder / RECORD, ["time"] + probes)
        measure(data, case, corners()[corner]["vdd"], result)
    except MeasureError as error:
        result.failures.append(str(error))
    return result


def post_main(name):
    """Figures of one case's run, for signoff's report; a miss is judged by the document's writer."""
    case = next((c for c in CASES if c.name == name), None)
    if case is None:
        print(f"restart: no case {name}", file=sys.stderr)
        return 2
    try:
        probes = check_circuit(TOP.read_text(), CIRCUIT.read_text())
        data = load_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / RECORD, ["time"] + probes)
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (MeasureError, KeyError, ValueError) as error:
        print(f"restart: {error}", file=sys.stderr)
        return 1
    result = Result(case, os.environ.get("SIGNOFF_CORNER", ""))
    try:
        measure(data, case, vdd, result)
    except MeasureError as error:
        result.failures.append(str(error))
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    for failure in result.failures:
        print(f"restart, {case.name}: {failure}", file=sys.stderr)
    return 0


# report

def number(figures, key, digits):
    return f"{figures[key]:.{digits}f}" if key in figures else "-"


DESIGN = f"""\
With EN tied high the bias takes its enable from RUN, so nothing but the supply starts the clock.
The bias unit's start-up must bring the reference up after a power-up ramp of any speed and after
a brown-out that leaves the loop collapsed while RUN stays high. These runs check that on the whole
circuit (schematic, with the estimated wire loads) at the slow and fast corners, one deck a case.

The supply comes from a source of 1 kohm with 100 pF of decoupling, EN is tied to VDD through 10 kohm
and CLK drives a kit inverter input and 20 fF. The dips start at {DIP_START / US:.0f} us, after a 10 us
power-up ramp and after READY has risen at both corners, fall from the corner's supply in {DIP_EDGE / US:.0f} us, stay at 0.5 V or 0.3 V for
{DIP_LENGTH / US:.0f} us and rise again in {DIP_EDGE / US:.0f} us. Each record runs {AFTER / US:.0f} us past the
end of the supply's ramp or dip."""

RULES = f"""\
The supply is back where VDD reaches 1.08 V on its way up (within 2 mV of the corner's supply where
that is 1.08 V itself). The restart is timed from there to the first full-swing rising CLK edge after
which every half-period lies within 10 % of the settled one to the end of the record, as the startup
row measures it. A case passes when that edge exists and comes within {LIMIT_US} us. Note that the record
ends {AFTER / US:.0f} us after the supply is back, so a clock that settles later than that is a miss
here although the limit would allow it. Bias current and VG are averaged over the bottom's last
{BOTTOM_WINDOW / US:.0f} us and over the last settled period of the record.

READY must mean a valid clock. In every case each CLK period that starts at or after READY's last
rise lies within {READY_PERIOD_PCT:g} % of the settled period at the end of the record, as the startup
bench's ready_period_error row measures it (column READY error). In a dip READY must also be high when
the dip begins and low when the supply is back, so that the always-on domain has seen it fall. Levels
are judged against the supply, and only while the supply stands above {FLOOR:g} V."""


def write_doc(results):
    rows = []
    for r in results:
        f = r.figures
        rows.append((r.case.name, r.corner, number(f, "supply_back_us", 1), number(f, "restart_us", 1),
                     number(f, "period_us", 2), number(f, "bias_bottom_na", 1), number(f, "vg_bottom_mv", 0),
                     number(f, "bias_na", 1), number(f, "vg_mv", 0), number(f, "ready_period_error_pct", 3),
                     "pass" if r.passed else "MISS"))
    header = ("Case", "Corner", "Back (us)", "Restart (us)", "Period (us)", "Bias at bottom (nA)",
              "VG at bottom (mV)", "Bias (nA)", "VG (mV)", "READY error (%)", "Result")
    lines = [f".. Generated by {TARGET} from plavon/review_restart.py. Do not edit.", "",
             "Restart after supply ramps and dips", "===================================", "",
             DESIGN, "", "Results", "-------", "",
             f"Every figure comes from the schematic, made by ``{TARGET}``, which runs the restart benches of",
             "signoff/review.toml with signoff sim and --schematic, like the other review runs. The",
             "restart is counted from the time in the column Back, and the bottom columns apply to the dips alone.", ""]
    lines += rst_table(header, rows)
    lines.append("")
    extra = [r for r in results if any(k.endswith("_us") and k.split("_")[0].upper() in OPTIONAL_NETS
                                       for k in r.figures)]
    for r in extra:
        for name in OPTIONAL_NETS:
            key = f"{name.lower()}_us"
            if key in r.figures:
                when = r.figures[key]
                if r.case.dip_level is not None and (r.figures["supply_back_us"] + when) * US < DIP_START:
                    lines += [f"In {r.case.name} at {r.corner}, {name} stayed high through the dip.", ""]
                    continue
                side = "after" if when >= 0 else "before"
                lines += [f"In {r.case.name} at {r.corner}, {name} rose {abs(when):.1f} us {side} the supply "
                          "was back.", ""]
    for r in results:
        if r.case.dip_level is None:
            continue
        for name in OPTIONAL_NETS:
            key = f"{name.lower()}_fall_us"
            if key in r.figures:
                where = "on its way back up" if r.figures[name.lower() + "_fall_rising"] else "in the dip"
                lines += [f"In {r.case.name} at {r.corner}, {name} fell below half the supply "
                          f"{r.figures[key]:.1f} us after the dip began, with the supply at "
                          f"{r.figures[name.lower() + '_fall_v']:.3f} V {where}.", ""]
            elif f"{name.lower()}_us" in r.figures:
                lines += [f"In {r.case.name} at {r.corner}, {name} did not fall below half the supply "
                          f"while the supply stood above {FLOOR:g} V, from the dip's start until the supply was back.",
                          ""]
    for r in results:
        if "period_before_us" in r.figures and "period_us" in r.figures:
            change = 100 * (r.figures["period_us"] / r.figures["period_before_us"] - 1)
            lines += [f"In {r.case.name} at {r.corner} the settled period was {r.figures['period_before_us']:.2f} us "
                      f"before the dip and {r.figures['period_us']:.2f} us after it ({change:+.2f} %).", ""]
    for r in results:
        for failure in r.failures:
            lines += [f"Missed, {r.case.name} at {r.corner}: {failure}.", ""]
    lines += ["Pass rule", "---------", "", RULES, ""]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(lines).rstrip() + "\n")


def main(argv):
    if len(argv) == 2 and argv[0] == "post":
        return post_main(argv[1])
    if len(argv) > 1:
        print("usage: python3 -m plavon.review_restart [post CASE | OUT]", file=sys.stderr)
        return 2
    out = Path(argv[0]) if argv else OUT
    try:
        probes = check_circuit(TOP.read_text(), CIRCUIT.read_text())
    except MeasureError as error:
        print(f"restart: {error}", file=sys.stderr)
        return 1
    results = [evaluate(out, case, corner, probes) for corner in CORNERS for case in CASES]
    write_doc(results)
    print(DOC.read_text())
    return 0 if all(r.passed for r in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
