"""Signoff command bench of the real-number model: python3 -m plavon.model_bench"""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from plavon import model_extract as extract
from plavon.bias_bench import BenchError, fill, run_ngspice
from plavon.cpu import line as cpu_line
from plavon.measure import MeasureError, frequency_khz, load_wrdata, periods, settle

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CLOCK_DECK = ROOT / "benches" / "clock.sp"
MODEL = [ROOT / "model" / "plavon.sv", ROOT / "model" / "plavon_tb.sv"]

TEMPS = (0, 27, 50, 70)
NAMES = ("vb", "tau_rc", "tcmp", "trst", "vres", "c1", "c2", "ln_ileak")

# ngspice processes at once: one chain of loop and share runs for each supply end, and the whole circuit
JOBS = 3

# DC sweep of VC1 through the trip. Most points converge only through ngspice's transient start, and
# with 1 mV steps one point at ss, 1.32 V, 27 C went through a singular matrix on the way.
TRIP_SWEEP = "0.05 0.45 2m"
# the loop run starts from power-up and needs about five ramps before they agree
LOOP_STOP = "130u"
# share run: the bias settles with RST and SW closed until T0, then ten ramps follow
SHARE_T0 = 40e-6
SHARE_RAMPS = 10
EDGE = 10e-9
# the control's share pulse, which the share run copies
SW_DELAY, SW_WIDTH = 20e-9, 400e-9
# test current into VC1 in ramp 1, about a seventh of the ramp current
IINJ = 2e-9
# settled edges of the model, as in model/plavon_tb.sv
MODEL_EDGES = 16
SETTLE_SKIP = 1


def tag(temp, vdd):
    return f"{temp:g}_{vdd:.2f}"


def condition_lines(temp, vdd, **params):
    # alterparam takes effect at the next reset, and reset sets the corner's temperature again, so
    # every run resets after its parameters and sets its temperature last
    lines = [f"alterparam vsupply={vdd:g}"] + [f"alterparam {name}={value:.9g}" for name, value in params.items()]
    return lines + ["reset", f"option temp={temp:g}"]


def trip_runs(conditions):
    lines = []
    for temp, vdd in conditions:
        lines += condition_lines(temp, vdd)
        lines += [f"dc vforce {TRIP_SWEEP}", f"wrdata trip_{tag(temp, vdd)}.txt v(cmp) v(biasok)"]
    return "\n".join(lines)


def loop_runs(conditions):
    lines = []
    for temp, vdd in conditions:
        lines += condition_lines(temp, vdd)
        lines += [f"tran 10n {LOOP_STOP} 0 200n",
                  f"wrdata loop_{tag(temp, vdd)}.txt v(vc1) v(cmp) v(rst) v(swc) v(biasok)"]
    return "\n".join(lines)


def share_runs(conditions, timing):
    lines = []
    for temp, vdd in conditions:
        period, trst = timing[(temp, vdd)]
        lines += condition_lines(temp, vdd, tp=period, trst=trst)
        stop = SHARE_T0 + SHARE_RAMPS * period
        lines += [f"tran 5n {stop:.9g} 0 100n", f"wrdata share_{tag(temp, vdd)}.txt v(vc1) v(rst) v(sw) v(biasok)"]
    return "\n".join(lines)


def share_sources():
    """PWL sources of the share run, with times in the deck's parameters. Ramp k starts at t0 + k tp."""
    def start(k):
        return f"t0+{k}*tp"

    high, edge = "{vsupply}", f"{EDGE:g}"
    rst = ["0", high]
    for k in range(SHARE_RAMPS):
        rst += [f"{{{start(k)}}}", high, f"{{{start(k)}+{edge}}}", "0",
                f"{{{start(k + 1)}-trst-{edge}}}", "0", f"{{{start(k + 1)}-trst}}", high]
    # SW closed while the bias settles, open for ramps 0 and 1, closed through ramp 2 and its reset,
    # a share pulse after each reset of ramps 3 to 8, open in ramp 9
    sw = ["0", high, "{t0-100n}", high, f"{{t0-100n+{edge}}}", "0",
          f"{{{start(2)}+dsw}}", "0", f"{{{start(2)}+dsw+{edge}}}", high]
    for k in range(3, 9):
        if k > 3:
            sw += [f"{{{start(k)}+dsw}}", "0", f"{{{start(k)}+dsw+{edge}}}", high]
        sw += [f"{{{start(k)}+dsw+tsw}}", high, f"{{{start(k)}+dsw+tsw+{edge}}}", "0"]
    inj = ["0", "0", f"{{{start(1)}}}", "0", f"{{{start(1)}+{edge}}}", "{iinj}",
           f"{{{start(2)}-trst-{edge}}}", "{iinj}", f"{{{start(2)}-trst}}", "0"]

    def source(name, nodes, points):
        pairs = [f"+ {points[i]} {points[i + 1]}" for i in range(0, len(points), 2)]
        return "\n".join([f"{name} {nodes} pwl("] + pairs + ["+ )"])

    return "\n".join([source("vrst", "rsts 0", rst), source("vsw", "sws 0", sw),
                      "* test current into VC1", source("iinj", "0 vc1", inj)])


def share_params():
    return (f".param vsupply=1.2 t0={SHARE_T0:g} tp=15u trst=60n dsw={SW_DELAY:g} tsw={SW_WIDTH:g} "
            f"iinj={IINJ:g}")


def deck(name, common, runs, **more):
    text = (DECKS / f"{name}.sp").read_text()
    return fill(text, common | {"RUNS": runs} | more)


def read_trip(folder, temp, vdd):
    record = load_wrdata(str(folder / f"trip_{tag(temp, vdd)}.txt"), ["v-sweep", "v(cmp)", "v(biasok)"])
    if not record["v(biasok)"][0] > 0.9 * vdd:
        raise BenchError(f"trip run at {temp} C, {vdd} V: BIASOK is low, so the bias is off")
    return extract.trip_voltage(record["v-sweep"], record["v(cmp)"], vdd)


def read_loop(folder, temp, vdd, vb):
    record = load_wrdata(str(folder / f"loop_{tag(temp, vdd)}.txt"), ["time", "v(vc1)", "v(cmp)", "v(rst)"])
    terms = extract.loop_ramp(record["time"], record["v(vc1)"], record["v(cmp)"], record["v(rst)"], vdd, vb)
    rises = extract.crossings(record["time"], record["v(rst)"], vdd / 2, rising=True)
    falls = extract.crossings(record["time"], record["v(rst)"], vdd / 2, rising=False)
    last = falls[-1]
    width = last - rises[rises < last][-1]
    return terms | {"rst_width": width}


def read_share(folder, temp, vdd, vb, period):
    record = load_wrdata(str(folder / f"share_{tag(temp, vdd)}.txt"), ["time", "v(vc1)", "v(rst)"])
    starts = extract.crossings(record["time"], record["v(rst)"], vdd / 2, rising=False)
    ends = SHARE_T0 + SHARE_RAMPS * period
    starts = np.append(starts, ends)
    return extract.share_terms(record["time"], record["v(vc1)"], starts, vb, IINJ)


def whole_circuit(folder, header, netlist, vdd):
    """Settled frequency of the whole circuit without the READY gates, in kHz."""
    title, body = CLOCK_DECK.read_text().split("\n", 1)
    text = "\n".join([title, ".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST", body])
    run_ngspice(fill(text, {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": ROOT}), folder, "clock")
    record = load_wrdata(str(folder / "clock.txt"), ["time", "v(clk)"])
    return frequency_khz(settle(periods(record["time"], record["v(clk)"], vdd), skip=SETTLE_SKIP))


def write_params(path, corner, fits, vdds):
    lines = [f"# Plavon model parameters at {corner}, written by python3 -m plavon.model_bench",
             "# name vdd c0 c1 c2, each c0 + c1 (T - 27) + c2 (T - 27)^2; ln_ileak is ln(A)"]
    for name in NAMES:
        for vdd in vdds:
            c0, c1, c2 = fits[(name, vdd)]
            lines.append(f"{name} {vdd:.4f} {c0:.10e} {c1:.10e} {c2:.10e}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params, temp, vdd, leak_scale=1.0, points=1, temp_step=0.0, vdd_step=0.0):
    """Settled periods in ns of the model from Icarus, one for each point."""
    binary = Path(folder) / "model.vvp"
    settings = {"PARAMS": f'"{params}"', "POINTS": points, "TEMP0": temp, "TEMP_STEP": temp_step,
                "VDD0": vdd, "VDD_STEP": vdd_step, "LEAK_SCALE": leak_scale, "EDGES": MODEL_EDGES}
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-Pplavon_tb.{name}={value}" for name, value in settings.items()]
    done = subprocess.run(command + [str(path) for path in MODEL], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog: {done.stdout.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return read_model_output(done.stdout, done.returncode, points)


def read_model_output(text, returncode, points):
    """{point: (temp, vdd, period_ns)} from the testbench's lines, each settled within 1 ppm."""
    if returncode != 0 or f"done {points}" not in text:
        raise BenchError(f"the model run did not finish: {text.strip()[-300:]}")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "point":
            continue
        try:
            index, temp, vdd = int(words[1]), float(words[3]), float(words[5])
            period, change = float(words[7]), float(words[9])
        except (IndexError, ValueError):
            raise BenchError(f"unreadable model line: {line}") from None
        if not (math.isfinite(period) and period > 0 and abs(change) < 1):
            raise BenchError(f"model period {period} ns at point {index} is not settled ({change} ppm)")
        found[index] = (temp, vdd, period)
    if sorted(found) != list(range(points)):
        raise BenchError(f"the model printed points {sorted(found)}, expected {points}")
    return found


def at(temp, vdd, read, *args):
    """read(*args), with the condition named in its failure."""
    try:
        return read(*args)
    except MeasureError as failure:
        raise BenchError(f"{read.__name__} at {temp} C, {vdd:.2f} V: {failure}") from None


def extract_supply(folder, common, temps, vdd, vbs):
    """Loop and share runs at one supply end, in a folder of their own; returns {temp: terms}."""
    folder.mkdir(parents=True, exist_ok=True)
    conditions = [(temp, vdd) for temp in temps]
    run_ngspice(deck("loop", common, loop_runs(conditions)), folder, "loop")
    terms = {temp: at(temp, vdd, read_loop, folder, temp, vdd, vbs[(temp, vdd)]) for temp in temps}
    timing = {(temp, vdd): (terms[temp]["period"], terms[temp]["rst_width"]) for temp in temps}
    run_ngspice(deck("share", common, share_runs(conditions, timing), SOURCES=share_sources()), folder, "share")
    for temp in temps:
        terms[temp] |= at(temp, vdd, read_share, folder, temp, vdd, vbs[(temp, vdd)], terms[temp]["period"])
        terms[temp]["vb"] = vbs[(temp, vdd)]
    return terms


def bench(folder, header, netlist, corner, temp, vdd, vdds):
    folder = Path(folder)
    common = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": ROOT}
    conditions = [(t, v) for v in vdds for t in TEMPS]

    run_ngspice(deck("trip", common, trip_runs(conditions)), folder, "trip")
    vbs = {(t, v): at(t, v, read_trip, folder, t, v) for t, v in conditions}

    with ThreadPoolExecutor(JOBS) as pool:
        (folder / "whole").mkdir(exist_ok=True)
        whole = pool.submit(whole_circuit, folder / "whole", header, netlist, vdd)
        ends = {v: pool.submit(extract_supply, folder / f"vdd_{v:.2f}", common, TEMPS, v, vbs) for v in vdds}
        terms = {v: future.result() for v, future in ends.items()}
        transistor_khz = whole.result()

    fits = {}
    for v in vdds:
        for name in NAMES:
            if name == "ln_ileak":
                fits[(name, v)] = extract.exponential(TEMPS, [terms[v][t]["ileak"] for t in TEMPS])
            else:
                fits[(name, v)] = extract.quadratic(TEMPS, [terms[v][t][name] for t in TEMPS])
    params = folder / f"plavon_{corner}.params"
    write_params(params, corner, fits, vdds)
    write_terms(folder / "terms.txt", terms, vdds)

    (temp_, vdd_, period_ns), = run_model(folder, params, temp, vdd).values()
    model_khz = 1e6 / period_ns
    error = (1 / model_khz - 1 / transistor_khz) * transistor_khz * 100
    here = corner_terms(fits, temp, vdd, vdds)
    return {"period_error_pct": abs(error), "period_error_signed_pct": error, "freq_khz": model_khz,
            "transistor_freq_khz": transistor_khz, "tau_rc_us": here["tau_rc"] * 1e6,
            "tcmp_ns": here["tcmp"] * 1e9, "trst_ns": here["trst"] * 1e9, "vres_uv": here["vres"] * 1e6,
            "vb_mv": here["vb"] * 1e3, "c1_pf": here["c1"] * 1e12, "c2_pf": here["c2"] * 1e12,
            "qleak_fc": here["ileak"] * period_ns * 0.5e-9 * 1e15,
            "share_ratio_worst": max(terms[v][t]["share_ratio"] for v in vdds for t in TEMPS)}


def corner_terms(fits, temp, vdd, vdds):
    """Every fitted term at temp and vdd, by the model's own interpolation."""
    out = {}
    for name in NAMES:
        ends = [extract.evaluate(fits[(name, v)], temp) for v in vdds]
        value = ends[0] + (ends[1] - ends[0]) * (vdd - vdds[0]) / (vdds[1] - vdds[0])
        out["ileak" if name == "ln_ileak" else name] = math.exp(value) if name == "ln_ileak" else value
    return out


def write_terms(path, terms, vdds):
    keys = ("vb", "tau_rc", "tcmp", "trst", "vres", "c1", "c2", "ileak", "qleak", "period", "slope", "share_ratio")
    lines = ["# block terms of the model bench, one row a temperature and supply end", "temp vdd " + " ".join(keys)]
    for v in vdds:
        for t in TEMPS:
            lines.append(f"{t} {v:.2f} " + " ".join(f"{terms[v][t][key]:.6e}" for key in keys))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        folder, header, netlist, corner = (os.environ[name] for name in
                                           ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        vdds = (float(os.environ["SIGNOFF_VDD_MIN"]), float(os.environ["SIGNOFF_VDD_MAX"]))
    except KeyError as missing:
        print(f"model bench: {missing} is not set; run it from signoff", file=sys.stderr)
        return 2
    try:
        figures = bench(folder, header, netlist, corner, temp, vdd, vdds)
    except (BenchError, MeasureError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    status = main()
    print(cpu_line())
    sys.exit(status)
