"""Block review of the comparator, timing core and LCBC.

python3 -m plavon.review_core bench is the core bench of signoff/review.toml, which runs every deck of the
review at one corner, each planned from the runs before it. python3 -m plavon.review_core OUT measures the
run folders that signoff sim left in OUT and writes doc/review/core_figures.rst.
"""

import math
import sys
from pathlib import Path

import numpy as np

from plavon.bias_bench import BenchError
from plavon.measure import (MeasureError, average, check_settled, crossing, load_wrdata, reset_windows, slope,
                            tcmp, window)
from plavon.review_runs import ROOT, command_deck, corners, environment, rst_table, run_folder, simulate

CORNERS = ("tt", "ss_1p08V_0C", "ff_1p32V_70C")
TEMPS = (0, 27, 70)
VRES_CASES = (("ss_1p08V_0C", 0), ("tt", 70), ("ff_1p32V_70C", 70))
BENCHES = ROOT / "benches" / "review"
OUT = ROOT / "build" / "review" / "core"
DOC = ROOT / "doc" / "review" / "core_figures.rst"
TARGET = "make review-core"

# ramp slope is fitted where VC1 runs from 10 % to 90 % of VB
RAMP_LOW, RAMP_HIGH = 0.1, 0.9
# the measured ramps leave RST low this much longer than the ramp time found with SW low
TLOW_MARGIN = 1.25
# the ramp and trip decks hold VC1 low for their first 250 us while the bias starts
SETTLE = 250e-6
# VB must stay this close to its median where it is used; the CMP edges kick it by about 1 %
VB_BAND_RAMP, VB_BAND_TRIP = 0.02, 0.005
# cap bench window inside its 1 to 11 us ramp
CAP_WINDOW = (3e-6, 9e-6)
# off-currents are read just after the start, before C2 moves off its start value
LEAK_WINDOW = (0.1e-6, 0.6e-6)
# VRES is read this long before the end of the reset pulse, some RON C1 time constants
VRES_LEAD = 20e-9
# a current below the simulator's absolute tolerance is reported as a bound
ABSTOL = 1e-15

# review limits
TRIP_HEADROOM = 0.2
VRES_LIMIT = 20e-6
TCMP_LIMIT_PCT = 5.0
SUPPLY_SHIFT_LIMIT = 0.5e-3

RAMP_VECTORS = ["time", "v(vc1)", "v(cmp)", "v(rst)", "v(sw)", "v(xbias.vb)", "v(xcore.xlcbc.vc2)"]
TRIP_VECTORS = ["time", "v(vc1)", "v(cmp)", "v(xbias.vb)", "v(xcore.xcmp.x)"]
CAP_VECTORS = ["time", "v(vc1)", "i(vrc1)", "v(xlcbc.vc2)", "i(vrc2)"]
LEAK_VECTORS = ["time", "i(vmrs)", "i(vhold2)", "v(xlcbc.vc2)"]

SW_LOW = {"vsw sws swh pulse(0 {vdd} {t0+20n} 10n 10n {tsw} {tper})": "vsw sws swh 0"}
CORE_LINE = "xcore vdd 0 vg pb pc rst sw vc1 cmp plavon_core"


def _subckt(path, name):
    """Ports and instance lines of a subcircuit in a netlist file."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file")
    lines, ports, inside = [], None, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, inside = [w.lower() for w in words[2:]], True
        elif inside and words[0].lower() == ".ends":
            return ports, lines
        elif inside:
            lines.append([w.lower() for w in words])
    raise MeasureError(f"{path}: no subcircuit {name}")


def no_cmp_load(netlist):
    """Patch that puts the leaves of plavon_core in the ramp deck, with the comparator's PB pin on VDD so
    that its load current IB/4 no longer flows into VC1. The leaves come from spice/plavon_core.spice
    and their ports from the netlist that signoff gives the bench, so the copy follows both."""
    ports, instances = _subckt(ROOT / "spice" / "plavon_core.spice", "plavon_core")
    nets = dict(zip(ports, CORE_LINE.split()[1:-1]))
    lines, lcbc = [], None
    for words in instances:
        cell = words[-1]
        mapped = [nets.get(w, f"core_{w}") for w in words[1:-1]]
        if cell == "plavon_cmp":
            mapped[_subckt(netlist, cell)[0].index("pb")] = "vdd"
        if cell == "plavon_lcbc":
            lcbc = words[0]
        lines.append(" ".join([words[0]] + mapped + [cell]))
    if lcbc is None or not any(line.endswith(" plavon_cmp") for line in lines):
        raise MeasureError("plavon_core has no plavon_cmp or plavon_lcbc instance to copy")
    return {CORE_LINE: "\n".join(lines), "v(xcore.xlcbc.vc2)": f"v({lcbc}.vc2)"}


# Measurements

def capacitance(t, v, i, t0, t1):
    """Capacitance driven by a voltage source: current out of the source over the ramp slope.

    i is the source's branch current as ngspice writes it (negative while it delivers)."""
    rate = slope(t, v, t0, t1)
    if not rate > 0:
        raise MeasureError(f"ramp slope {rate:g} V/s is not positive")
    c = average(t, -np.asarray(i, dtype=float), t0, t1) / rate
    if not c > 0:
        raise MeasureError(f"capacitance {c:g} F is not positive")
    return c


def ramp_fits(t, vc1, rst, vdd, vb, skip=1):
    """Per ramp: the times VC1 reaches RAMP_LOW and RAMP_HIGH of vb and the slope between them."""
    t = np.asarray(t, dtype=float)
    fits = []
    for start, end in reset_windows(t, rst, vdd, skip):
        tw, vw = window(t, np.asarray(vc1, dtype=float), start, end)
        t_low = crossing(tw, vw, RAMP_LOW * vb)
        t_high = crossing(tw, vw, RAMP_HIGH * vb)
        fits.append({"start": t_low, "end": t_high, "slope": slope(t, vc1, t_low, t_high)})
    return fits


def trip_point(t, vc1, cmp, vb, x, vdd, t_start):
    """VC1, VB and the common-gate drain X where CMP first crosses VDD/2 after t_start.

    VB is the median over the sweep until CMP has moved 5 % of VDD, because the CMP edge kicks it, and
    must stay within VB_BAND_TRIP of it there."""
    t = np.asarray(t, dtype=float)
    after = t >= t_start
    if np.count_nonzero(after) < 3:
        raise MeasureError(f"fewer than 3 samples after {t_start:g}")
    tw, cw = t[after], np.asarray(cmp, dtype=float)[after]
    falls = bool(cw[0] > vdd / 2)
    t_trip = crossing(tw, cw, vdd / 2, rising=not falls)
    t_moving = crossing(tw, cw, 0.95 * vdd if falls else 0.05 * vdd, rising=not falls)
    vb_before = check_settled(t, vb, t_start, t_moving, VB_BAND_TRIP)
    return {"vtrip": float(np.interp(t_trip, t, vc1)), "vb": vb_before,
            "vx": float(np.interp(t_trip, t, x)), "cmp_falls": falls, "time": t_trip}


def vres(t, vc1, rst, vdd, skip=1):
    """VC1 VRES_LEAD before RST falls through 99 % of VDD at the end of each reset pulse, the switch
    still fully on. Inside the RST edge VC1 carries its feedthrough instead."""
    t = np.asarray(t, dtype=float)
    windows = reset_windows(t, rst, vdd, skip=0)
    values = []
    for (_, previous_end), (_, next_end) in zip(windows[skip:], windows[skip + 1:]):
        tw, rw = window(t, np.asarray(rst, dtype=float), previous_end, next_end)
        high = np.flatnonzero(rw >= 0.99 * vdd)
        if high.size == 0:
            raise MeasureError(f"RST does not reach 99 % of VDD after {previous_end:g}")
        t_edge = crossing(tw[high[0]:], rw[high[0]:], 0.99 * vdd, rising=False)
        values.append(float(np.interp(t_edge - VRES_LEAD, t, vc1)))
    if not values:
        raise MeasureError("no reset pulse between two complete ramps")
    return np.array(values)


def share_pct(c1, c2, vb, vc2_rate, ramp_time):
    """QLEAK over one ramp, C2 times the rise rate of VC2 times the ramp time, over C1 VB, in %."""
    for name, value in (("C1", c1), ("C2", c2), ("VB", vb), ("ramp time", ramp_time)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be finite and positive, got {value}")
    return 100 * c2 * vc2_rate * ramp_time / (c1 * vb)


def supply_shift(offsets):
    """Change of the trip offset from the lowest to the highest supply, from {vdd: offset}."""
    if len(offsets) < 2:
        raise MeasureError(f"need offsets at two supplies at least, got {len(offsets)}")
    return offsets[max(offsets)] - offsets[min(offsets)]


def mean_spread(values):
    a = np.asarray(values, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise MeasureError("no finite values")
    return float(np.mean(a)), float(np.max(a) - np.min(a))


# One run folder each

def _named(measure):
    def wrapped(folder, *args):
        folder = Path(folder)
        try:
            return measure(folder, *args)
        except MeasureError as error:
            text = str(error)
            raise MeasureError(text if text.startswith(str(folder)) else f"{folder.name}: {text}") from None
    return wrapped


@_named
def measure_cap(folder):
    d = load_wrdata(folder / "cap.txt", CAP_VECTORS)
    t = d["time"]
    return (capacitance(t, d["v(vc1)"], d["i(vrc1)"], *CAP_WINDOW),
            capacitance(t, d["v(xlcbc.vc2)"], d["i(vrc2)"], *CAP_WINDOW))


@_named
def measure_trip(folder, vdd):
    d = load_wrdata(folder / "trip.txt", TRIP_VECTORS)
    return trip_point(d["time"], d["v(vc1)"], d["v(cmp)"], d["v(xbias.vb)"], d["v(xcore.xcmp.x)"], vdd, SETTLE)


@_named
def measure_slope(folder, vdd):
    d = load_wrdata(folder / "ramp.txt", ["time", "v(vc1)", "v(rst)", "v(xbias.vb)"])
    vb = check_settled(d["time"], d["v(xbias.vb)"], SETTLE, d["time"][-1], VB_BAND_RAMP)
    fits = ramp_fits(d["time"], d["v(vc1)"], d["v(rst)"], vdd, vb)
    rate, spread = mean_spread([f["slope"] for f in fits])
    return {"vb": vb, "slope": rate, "spread": spread, "ramps": len(fits)}


@_named
def measure_ramp(folder, vdd, trip, c1, c2):
    d = load_wrdata(folder / "ramp.txt", RAMP_VECTORS)
    t, vc1, vc2 = d["time"], d["v(vc1)"], d["v(xcore.xlcbc.vc2)"]
    fits = ramp_fits(t, vc1, d["v(rst)"], vdd, trip["vb"])
    vb = check_settled(t, d["v(xbias.vb)"], fits[0]["start"], fits[-1]["end"], VB_BAND_RAMP)
    rate, _ = mean_spread([f["slope"] for f in fits])
    ramp_time = vb / rate
    delay, delay_spread = mean_spread(tcmp(t, vc1, d["v(cmp)"], d["v(rst)"], vdd, trip["vtrip"],
                                           trip["cmp_falls"]))
    vc2_rate, _ = mean_spread([slope(t, vc2, f["start"], f["end"]) for f in fits])
    mid = [float(np.interp(crossing(*window(t, vc1, f["start"], f["end"]), 0.5 * vb), t, vc2)) for f in fits]
    return {"vb": vb, "slope": rate, "ramp_time": ramp_time, "tcmp": delay, "tcmp_spread": delay_spread,
            "tcmp_pct": 100 * delay / ramp_time, "vc2_rate": vc2_rate, "vc2_mid": float(np.median(mid)),
            "qleak": c2 * vc2_rate * ramp_time, "share_pct": share_pct(c1, c2, vb, vc2_rate, ramp_time),
            "vres": vres(t, vc1, d["v(rst)"], vdd)}


@_named
def measure_vres(folder, vdd):
    d = load_wrdata(folder / "ramp.txt", RAMP_VECTORS)
    return vres(d["time"], d["v(vc1)"], d["v(rst)"], vdd)


@_named
def measure_leak(folder):
    d = load_wrdata(folder / "leak.txt", LEAK_VECTORS)
    t = d["time"]
    return {"mrs": average(t, d["i(vmrs)"], *LEAK_WINDOW), "mps": average(t, -d["i(vhold2)"], *LEAK_WINDOW)}


# Runs of one corner, in the order the bench makes them

def supplies(vdd0, vdd_min, vdd_max):
    """Supplies of the trip runs at the corner's own temperature, beside its own supply."""
    return sorted({vdd_min, vdd_max} - {vdd0})


def trip_name(temp, vdd):
    return f"trip_{temp:g}C_{vdd:g}V"


def measure_corner(folder, corner, temp0, vdd0, vdd_min, vdd_max):
    """Every figure of one corner from its run folder, in the structure of the document's tables."""
    folder = Path(folder)
    found = {"cap": {}, "trip": {}, "slope": {}, "ramp": {}, "vres03": {}, "leak": {}}
    for temp in TEMPS:
        found["cap"][temp] = measure_cap(folder / f"cap_{temp}C")
        found["trip"][temp, vdd0] = measure_trip(folder / trip_name(temp, vdd0), vdd0)
    for vdd in supplies(vdd0, vdd_min, vdd_max):
        found["trip"][temp0, vdd] = measure_trip(folder / trip_name(temp0, vdd), vdd)
    found["slope"] = {"with": measure_slope(folder / "slope", vdd0),
                      "without": measure_slope(folder / "slope_nocmp", vdd0)}
    for temp in TEMPS:
        c1, c2 = found["cap"][temp]
        found["ramp"][temp] = measure_ramp(folder / f"ramp_{temp}C", vdd0, found["trip"][temp, vdd0], c1, c2)
    for case_corner, temp in VRES_CASES:
        if case_corner == corner:
            found["vres03"][temp] = measure_vres(folder / f"vres03_{temp}C", vdd0)
    for temp in TEMPS:
        found["leak"][temp] = measure_leak(folder / f"leak_{temp}C")
    return found


def bench(folder, header, netlist, corner, temp0, vdd0, vdd_min, vdd_max):
    """Runs the core review at one corner, one deck at a time, and measures each phase before the next."""
    folder = Path(folder)

    def run(name, deck, temp=None, vdd=None, patch=None):
        text = command_deck(BENCHES / f"{deck}.sp", header, netlist, patch,
                            None if temp == temp0 else temp, None if vdd in (None, vdd0) else vdd)
        simulate(text, folder / name)
        return folder / name

    # capacitors, trip sweeps and the ramps with SW held low
    for temp in TEMPS:
        run(f"cap_{temp}C", "core_cap", temp)
        run(trip_name(temp, vdd0), "core_trip", temp)
    for vdd in supplies(vdd0, vdd_min, vdd_max):
        run(trip_name(temp0, vdd), "core_trip", vdd=vdd)
    slope_run = measure_slope(run("slope", "core_ramp", patch=SW_LOW), vdd0)
    run("slope_nocmp", "core_ramp", patch={**SW_LOW, **no_cmp_load(netlist)})

    # ramps with reset and share pulses, RST low a little longer than the ramp
    tlow = {"tlow=24u": f"tlow={TLOW_MARGIN * slope_run['vb'] / slope_run['slope'] * 1e6:.2f}u"}
    for temp in TEMPS:
        run(f"ramp_{temp}C", "core_ramp", temp, patch=tlow)
    for case_corner, temp in VRES_CASES:
        if case_corner == corner:
            run(f"vres03_{temp}C", "core_ramp", temp, patch={**tlow, "trst=0.6u": "trst=0.3u"})

    # off-currents at the VB and mid-ramp VC2 of each ramp run
    for temp in TEMPS:
        c1, c2 = measure_cap(folder / f"cap_{temp}C")
        trip = measure_trip(folder / trip_name(temp, vdd0), vdd0)
        r = measure_ramp(folder / f"ramp_{temp}C", vdd0, trip, c1, c2)
        hold = {".param vhold=0.23 vc2start=5m": f".param vhold={r['vb']:.6g} vc2start={r['vc2_mid']:.6g}"}
        run(f"leak_{temp}C", "core_leak", temp, patch=hold)
    return measure_corner(folder, corner, temp0, vdd0, vdd_min, vdd_max)


def figures(found, vdd0, temp0):
    """The bench's printed figures: the main ones of each table at each temperature."""
    out = [("c1_pf", found["cap"][temp0][0] * 1e12),
           ("slope_v_per_ms", found["slope"]["with"]["slope"] * 1e-3),
           ("slope_without_load_v_per_ms", found["slope"]["without"]["slope"] * 1e-3)]
    for temp in TEMPS:
        trip, ramp = found["trip"][temp, vdd0], found["ramp"][temp]
        out += [(f"trip_offset_{temp}c_mv", (trip["vtrip"] - trip["vb"]) * 1e3),
                (f"x_margin_{temp}c_mv", (trip["vx"] - trip["vb"] - TRIP_HEADROOM) * 1e3),
                (f"tcmp_{temp}c_ns", ramp["tcmp"] * 1e9),
                (f"tcmp_{temp}c_pct", ramp["tcmp_pct"]),
                (f"share_{temp}c_pct", ramp["share_pct"]),
                (f"vres_{temp}c_uv", float(np.median(ramp["vres"])) * 1e6)]
    offsets = {vdd: trip["vtrip"] - trip["vb"] for (temp, vdd), trip in found["trip"].items() if temp == temp0}
    out.append(("trip_supply_shift_mv", supply_shift(offsets) * 1e3))
    return out


def bench_main():
    try:
        folder, header, netlist, corner = environment("DIR", "HEADER", "NETLIST", "CORNER")
        temp0, vdd0, vdd_min, vdd_max = (float(value) for value in environment("TEMP", "VDD", "VDD_MIN", "VDD_MAX"))
        found = bench(folder, header, netlist, corner, temp0, vdd0, vdd_min, vdd_max)
    except (BenchError, MeasureError) as error:
        print(f"core bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures(found, vdd0, temp0):
        print(f"{name} = {value:.6g}")
    return 0


# Figures and findings of every corner

def nominal(corner):
    entry = corners()[corner]
    return entry["temp"], entry["vdd"], entry["params"]["vdd_min"], entry["params"]["vdd_max"]


def collect(out):
    """Figures by kind and corner; a corner whose run or measurements fail goes to results["failed"]."""
    results = {"cap": {}, "trip": {}, "slope": {}, "ramp": {}, "vres03": {}, "leak": {}, "failed": {}}
    names = list(corners())
    for corner in CORNERS:
        try:
            found = measure_corner(run_folder(out, "core", corner, names), corner, *nominal(corner))
        except MeasureError as error:
            results["failed"][corner] = str(error)
            continue
        for kind, table in found.items():
            if kind == "slope":
                results["slope"][corner] = table
                continue
            for key, value in table.items():
                results[kind][(corner, *key) if isinstance(key, tuple) else (corner, key)] = value
    return results


def _amps(value):
    if abs(value) < ABSTOL:
        return "< 1 fA"
    for scale, unit in ((1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} A"


def measured(results):
    return [c for c in CORNERS if c not in results["failed"]]


def tables(results):
    done = measured(results)
    out = []

    rows = []
    for corner in done:
        temp0 = nominal(corner)[0]
        c1 = results["cap"][corner, temp0][0]
        with_load, without = results["slope"][corner]["with"], results["slope"][corner]["without"]
        share = c1 * (with_load["slope"] - without["slope"])
        rows.append([corner, f"{c1 * 1e12:.4f}", f"{with_load['vb'] * 1e3:.2f}", f"{with_load['slope'] * 1e-3:.3f}",
                     f"{c1 * with_load['slope'] * 1e9:.2f}", f"{without['slope'] * 1e-3:.3f}",
                     f"{c1 * without['slope'] * 1e9:.2f}", f"{share * 1e9:.2f}",
                     f"{100 * share / (c1 * with_load['slope']):.1f}",
                     "slope, slope_nocmp"])
    out.append(("ramp", "Ramp slope with SW held low",
                ["Corner", "C1 (pF)", "VB (mV)", "Slope (V/ms)", "C1 x slope (nA)", "Slope without IB/4 (V/ms)",
                 "C1 x slope without (nA)", "IB/4 part (nA)", "IB/4 part (%)", "Runs"], rows))

    rows = []
    for corner in done:
        vdd0 = nominal(corner)[1]
        for temp in TEMPS:
            r, trip = results["ramp"][corner, temp], results["trip"][corner, temp, vdd0]
            rows.append([corner, str(temp), f"{trip['vtrip'] * 1e3:.2f}", f"{r['slope'] * 1e-3:.3f}",
                         f"{r['ramp_time'] * 1e6:.3f}", f"{r['tcmp'] * 1e9:.0f}", f"{r['tcmp_spread'] * 1e9:.1f}",
                         f"{r['tcmp_pct']:.2f}", f"ramp_{temp}C, {trip_name(temp, vdd0)}"])
    out.append(("tcmp", "Comparator delay in a normal ramp",
                ["Corner", "T (C)", "DC trip (mV)", "Slope (V/ms)", "Ramp time VB/slope (us)", "TCMP (ns)",
                 "TCMP spread (ns)", "TCMP (% of ramp)", "Runs"], rows))

    rows = []
    for corner, temp in [case for case in VRES_CASES if case[0] in done]:
        r, leak = results["ramp"][corner, temp], results["leak"][corner, temp]
        lcbc = r["qleak"] / r["ramp_time"]
        rows.append([corner, str(temp), f"{np.median(results['vres03'][corner, temp]) * 1e6:.1f}",
                     f"{np.median(r['vres']) * 1e6:.1f}", _amps(leak["mrs"]), _amps(lcbc),
                     f"{100 * leak['mrs'] / lcbc:.3f}",
                     f"vres03_{temp}C, ramp_{temp}C, leak_{temp}C"])
    out.append(("vres", "Reset residue and reset switch off-current",
                ["Corner", "T (C)", "VRES, 0.3 us (uV)", "VRES, 0.6 us (uV)", "MRS off at VB",
                 "LCBC current QLEAK/ramp", "MRS/LCBC (%)", "Runs"], rows))

    rows = []
    for corner in done:
        temp0, vdd0, vdd_min, vdd_max = nominal(corner)
        offsets = {}
        for vdd in sorted({vdd_min, vdd0, vdd_max}):
            trip = results["trip"][corner, temp0, vdd]
            offsets[vdd] = trip["vtrip"] - trip["vb"]
            rows.append([corner, f"{vdd:.2f}", f"{trip['vb'] * 1e3:.2f}", f"{trip['vtrip'] * 1e3:.2f}",
                         f"{offsets[vdd] * 1e3:.3f}", f"{trip['vx'] * 1e3:.0f}",
                         f"{(trip['vx'] - trip['vb'] - TRIP_HEADROOM) * 1e3:.0f}",
                         "" if vdd != vdd_max else f"{supply_shift(offsets) * 1e3:.3f}",
                         trip_name(temp0, vdd)])
    out.append(("trip", "Comparator DC trip against VB",
                ["Corner", "VDD (V)", "VB (mV)", "Trip (mV)", "Trip - VB (mV)", "X at trip (mV)",
                 "X - (VB + 0.2 V) (mV)", "Supply shift (mV)", "Run"], rows))

    rows = []
    for corner in done:
        for temp in (27, 70):
            r, leak = results["ramp"][corner, temp], results["leak"][corner, temp]
            c2 = results["cap"][corner, temp][1]
            rows.append([corner, str(temp), f"{c2 * 1e12:.4f}", f"{r['vc2_mid'] * 1e3:.2f}",
                         f"{r['vc2_rate'] * 1e-3:.3f}", f"{r['qleak'] * 1e15:.2f}", f"{r['share_pct']:.2f}",
                         _amps(leak["mps"]), f"ramp_{temp}C, leak_{temp}C"])
    out.append(("lcbc", "LCBC share of the ramp",
                ["Corner", "T (C)", "C2 (pF)", "VC2 mid-ramp (mV)", "dVC2/dt (V/ms)", "QLEAK (fC)",
                 "QLEAK/(C1 VB) (%)", "MPS off at VB", "Runs"], rows))
    return out


def findings(results):
    done = measured(results)
    found = []
    for (corner, temp, vdd), trip in results["trip"].items():
        if corner not in done:
            continue
        margin = trip["vx"] - trip["vb"] - TRIP_HEADROOM
        if margin < 0:
            found.append(f"The inverter trips {-margin * 1e3:.0f} mV short of VB + 0.2 V at {corner}, {temp} C, "
                         f"{vdd} V (X = {trip['vx'] * 1e3:.0f} mV, VB = {trip['vb'] * 1e3:.1f} mV).")
    if ("ss_1p08V_0C", 0) in results["ramp"]:
        vres_ss = np.median(results["ramp"]["ss_1p08V_0C", 0]["vres"])
        if vres_ss > VRES_LIMIT:
            found.append(f"VRES is {vres_ss * 1e6:.1f} uV at ss_1p08V_0C, 0 C, 0.6 us, "
                         f"above {VRES_LIMIT * 1e6:.0f} uV.")
    for (corner, temp), r in results["ramp"].items():
        if corner not in done:
            continue
        if r["tcmp_pct"] > TCMP_LIMIT_PCT:
            found.append(f"TCMP is {r['tcmp_pct']:.2f} % of the ramp at {corner}, {temp} C, "
                         f"above {TCMP_LIMIT_PCT:.0f} %.")
    for corner in done:
        temp0, vdd0, vdd_min, vdd_max = nominal(corner)
        offsets = {vdd: results["trip"][corner, temp0, vdd]["vtrip"] - results["trip"][corner, temp0, vdd]["vb"]
                   for vdd in {vdd_min, vdd0, vdd_max}}
        shift = supply_shift(offsets)
        if abs(shift) > SUPPLY_SHIFT_LIMIT:
            found.append(f"The trip offset moves {shift * 1e3:.2f} mV from {vdd_min} to {vdd_max} V at {corner}, "
                         f"more than {SUPPLY_SHIFT_LIMIT * 1e3:.1f} mV.")
    return found


TEXT = {
    "ramp": "C1 is charged by the mirror at IB/2 and, until the comparator trips, by the comparator's own load "
            "current IB/4 through the common-gate input MCG. The slope is fitted where VC1 runs from 10 to 90 % "
            "of VB on three ramps with SW held low. C1 is measured in the cap bench as the current of a 25 V/ms "
            "ramp into the timing cell with its mirror off, so it holds the MIM units and the device "
            "capacitance on VC1. The run without IB/4 uses a copy of plavon_core whose comparator takes PB "
            "from VDD.",
    "tcmp": "TCMP runs from VC1 crossing the DC trip of the comparator at the same corner and temperature to "
            "CMP crossing VDD/2, which stands for the threshold of the Schmitt stage at the input of "
            "plavon_ctrl. CMP falls when VC1 passes the trip. The ramp time is VB/slope. The delay is the mean "
            "over three ramps and the spread is the largest minus the smallest.",
    "vres": "VRES is VC1 20 ns before RST falls through 99 % of VDD, with the reset switch still fully "
            "on, as the median over the pulses between measured ramps. The falling RST edge then pulls VC1 "
            "below ground through the switch, which is not part of VRES. The charging mirror and the comparator load "
            "keep flowing during reset, so VRES settles near their current times the on-resistance of MRS, "
            "not at zero. The off-current of MRS is the current in the ground pin of a timing cell whose mirror is "
            "off, with VC1 held at the VB of the ramp run through 10 kohm and RST low. The LCBC current is "
            "QLEAK over the ramp time from the LCBC table.",
    "trip": "VC1 follows VB at an offset that is swept upward at 40 V/s through 10 kohm, with RST and SW low. VB "
            "is read inside the bias instance as v(xbias.vb), which only this testbench does. The trip is VC1 "
            "where CMP first crosses VDD/2, and VB is the median over the sweep before the trip. The supply "
            "shift is the offset at the highest supply minus the one at the lowest. X is the common-gate drain "
            "at the trip, and the inverter needs it at least 0.2 V above VB.",
    "lcbc": "QLEAK is C2 times the rise rate of VC2, fitted over the measured part of each ramp, times the ramp "
            "time. The share pulses keep VC2 at its steady value, so the rate is the one the oscillator sees. "
            "The MPS off-current flows from VC1 into C2 with VC1 held at VB and C2 started at its mid-ramp "
            "value.",
}


def document(results, found):
    lines = ["Core review figures", "===================", "",
             f"This file is generated by ``{TARGET}``, which runs the core bench of signoff/review.toml with "
             "signoff sim at the three corners. The bench probes nets inside the core's cells, so every figure "
             "comes from the schematic netlists (--schematic), and each row names its runs, which are folders of "
             "build/review/core/spec/core/CORNER.", "",
             "The core runs from the real plavon_bias after a 5 us supply ramp through 10 ohm. As in the top, "
             "the bias takes its enable from the RUN output of a plavon_ctrl instance whose EN is pulled high "
             "through 10 kohm. RST and SW come from pulse sources through 10 kohm with 10 ns edges. RST is "
             f"held high for the first {SETTLE * 1e6:.0f} us while the bias starts and settles, then it is low "
             "for 1.25 ramp times and high for 0.6 us, and SW gives a 0.4 us share pulse as RST falls. The wire loads of plavon_wires are "
             "placed as in the top, and the plavon_ctrl instance loads CMP and the bias lines, with its RST, SW "
             "and CLK outputs left open.", ""]
    for key, title, header, rows in tables(results):
        lines += [title, "-" * len(title), "", TEXT[key], ""] + rst_table(header, rows) + [""]
    if results["failed"]:
        lines += ["Corners not measured", "--------------------", "",
                  "The target fails while any corner is listed here.", ""]
        lines += [f"* {corner}: {reason}" for corner, reason in results["failed"].items()] + [""]
    lines += ["Findings", "--------", ""]
    if found:
        lines += [f"* {f}" for f in found]
    else:
        lines += ["No figure crosses a review limit."]
    lines += ["", "The limits are a DC trip of X at least 0.2 V above VB, VRES at most 20 uV at ss_1p08V_0C and "
              "0 C, TCMP at most 5 % of the ramp, and a trip offset that moves at most 0.5 mV over the supply.",
              ""]
    return "\n".join(lines)


def main(argv):
    if argv == ["bench"]:
        return bench_main()
    if len(argv) > 1:
        print("usage: python3 -m plavon.review_core [bench | OUT]", file=sys.stderr)
        return 2
    out = Path(argv[0]) if argv else OUT
    try:
        results = collect(out)
        found = findings(results)
        text = document(results, found)
    except MeasureError as error:
        print(f"review-core: {error}", file=sys.stderr)
        return 1
    for _, title, header, rows in tables(results):
        print(title)
        print("\n".join(rst_table(header, rows)))
        print()
    for f in found:
        print("finding:", f)
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(text)
    print(f"wrote {DOC.relative_to(ROOT)}")
    for corner, reason in results["failed"].items():
        print(f"review-core: {corner} not measured: {reason}", file=sys.stderr)
    return 1 if results["failed"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
