"""Figures of the whole-circuit benches, from the files each deck writes in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

from plavon import monitor as monitor_figures
from plavon.measure import (MeasureError, average, drift_pct, edges, first_crossing,
                            first_settled_edge, frequency_khz, full_swing_cycles, last_rise, load_wrdata,
                            logic_edges, periods, ready_cycle, settle, sens_pct_per_v)

OSC_FILE = "osc.txt"
CLOCK_FILE = "clock.txt"
DRIFT_FILES = {0: "drift_0.txt", 27: "drift_27.txt", 50: "drift_50.txt", 70: "drift_70.txt"}
MISMATCH_FILES = {0: "mismatch_0.txt", 27: "mismatch_27.txt", 70: "mismatch_70.txt"}
SUPPLY_FILES = {"lo": "supply_lo.txt", "nom": "supply_nom.txt", "hi": "supply_hi.txt"}
STARTUP_FILES = {"ramp_10us": "startup_10us.txt", "ramp_1ms": "startup_1ms.txt"}
MONITOR_FILE = "monitor.txt"

NOMINAL_VDD = 1.2      # supply of the drift bench and of supply_nom.txt
MIN_VDD = 1.08         # startup: the supply is up, and the CLK thresholds are taken at it
SUPPLY_MARGIN = 0.002  # startup at a corner whose vdd is MIN_VDD
SETTLE_SKIP = 1        # the first period always holds the power-up
READY_EDGES = 8        # READY rises on this CLK edge after BIASOK
STARTUP_VECTORS = ["time", "v(vdd)", "v(clk)", "v(xdut.biasok)", "v(ready)"]


def _path(name, folder=None):
    return os.path.join(folder or os.environ.get("SIGNOFF_DIR", "."), name)


def _env_volts(var):
    s = os.environ.get(var)
    if s is None:
        raise MeasureError(f"environment variable {var} not set")
    try:
        return float(s)
    except ValueError:
        raise MeasureError(f"{var}={s!r} is not a number") from None


def _settled_periods(name, vdd, folder=None):
    d = load_wrdata(_path(name, folder), ["time", "v(clk)"])
    try:
        return settle(periods(d["time"], d["v(clk)"], vdd), skip=SETTLE_SKIP)
    except MeasureError as e:
        raise type(e)(f"{name}: {e}") from None


def _clk_khz(name, vdd, folder=None):
    return frequency_khz(_settled_periods(name, vdd, folder))


def osc():
    vdd = _env_volts("SIGNOFF_VDD")
    d = load_wrdata(_path(OSC_FILE), ["time", "v(clk)", "i(vbias)", "i(vcore)", "i(vctrl)"])
    t, clk = d["time"], d["v(clk)"]
    cycles = full_swing_cycles(t, clk, vdd)
    rise = edges(t, clk, 0.1 * vdd, 0.9 * vdd)
    try:
        p = settle(periods(t, clk, vdd), skip=SETTLE_SKIP)
    except MeasureError as e:
        # a clock that never settles has no settled cycles, which is a figure, not a lost run
        print("full_swing_cycles = 0")
        raise type(e)(f"{OSC_FILE}: {cycles} full-swing cycles, {e}") from None
    # settled periods p[k:] run from rising edge k to the last rising edge
    t0, t1 = rise[len(rise) - 1 - len(p)], rise[-1]
    return [("full_swing_cycles", len(p)),
            ("all_cycles", cycles),
            ("freq_khz", frequency_khz(p)),
            ("power_nw", vdd * average(t, d["i(vbias)"] + d["i(vcore)"] + d["i(vctrl)"], t0, t1) * 1e9),
            ("bias_na", average(t, d["i(vbias)"], t0, t1) * 1e9),
            ("core_na", average(t, d["i(vcore)"], t0, t1) * 1e9),
            ("ctrl_na", average(t, d["i(vctrl)"], t0, t1) * 1e9)]


def clock(folder=None):
    p = _settled_periods(CLOCK_FILE, _env_volts("SIGNOFF_VDD"), folder)
    return [("full_swing_cycles", len(p)), ("freq_khz", frequency_khz(p))]


def drift(folder=None, files=DRIFT_FILES):
    freqs = {T: _clk_khz(name, NOMINAL_VDD, folder) for T, name in files.items()}
    return [(f"freq_{T}_khz", f) for T, f in freqs.items()] + [("drift_pct", drift_pct(freqs, 27))]


def mismatch(folder=None):
    return drift(folder, MISMATCH_FILES)


def supply():
    vdds = {"lo": _env_volts("SIGNOFF_VDD_MIN"), "nom": NOMINAL_VDD, "hi": _env_volts("SIGNOFF_VDD_MAX")}
    freqs = {key: _clk_khz(SUPPLY_FILES[key], vdds[key]) for key in vdds}
    sens = sens_pct_per_v({vdds[key]: f for key, f in freqs.items()}, NOMINAL_VDD)
    return [(f"freq_{key}_khz", f) for key, f in freqs.items()] + [("sens_pct_per_v", sens)]


def supply_up(t, vdd_wave, vdd):
    """Time the supply first reaches MIN_VDD, or comes within SUPPLY_MARGIN of a corner's vdd
    that is MIN_VDD itself, which it only approaches."""
    level = min(MIN_VDD, vdd - SUPPLY_MARGIN)
    return first_crossing(t, vdd_wave, level), level


def first_edge(d, name, vdd):
    """Microseconds from the supply coming up to the first settled full-swing rising CLK edge."""
    t = d["time"]
    try:
        t_up, level = supply_up(t, d["v(vdd)"], vdd)
    except MeasureError as e:
        raise MeasureError(f"{name}: v(vdd) {e}") from None
    try:
        edge, _ = first_settled_edge(t, d["v(clk)"], 0.1 * MIN_VDD, 0.9 * MIN_VDD, t_up)
    except MeasureError as e:
        raise MeasureError(f"{name}: after the supply reached {level:g} V at {t_up * 1e6:.2f} us, {e}") from None
    return (edge - t_up) * 1e6


def ready_edges(d, name):
    try:
        return ready_cycle(d["time"], d["v(vdd)"], d["v(clk)"], d["v(xdut.biasok)"], d["v(ready)"])
    except MeasureError as e:
        raise MeasureError(f"{name}: {e}") from None


def ready_period_error_pct(d, name):
    """Largest deviation, in %, of any CLK period that starts at or after READY's rise from the
    settled period at the end of the record."""
    t, supply = d["time"], d["v(vdd)"]
    try:
        ready_up = last_rise(t, d["v(ready)"], supply, t[-1])
        clock = logic_edges(t, d["v(clk)"], supply)
        settled = settle(np.diff(clock), skip=SETTLE_SKIP)
    except MeasureError as e:
        raise MeasureError(f"{name}: {e}") from None
    # READY rises just after the CLK edge that it counts, so the edge before it starts the first period
    first = max(int(np.searchsorted(clock, ready_up)) - 1, 0)
    after = np.diff(clock[first:])
    if after.size < 2:
        raise MeasureError(f"{name}: {after.size} CLK periods after READY rose at {ready_up * 1e6:.1f} us, need 2")
    return float(np.max(np.abs(after / np.mean(settled) - 1)) * 100)


def startup(folder=None):
    vdd = _env_volts("SIGNOFF_VDD")
    records = {ramp: (load_wrdata(_path(name, folder), STARTUP_VECTORS), name) for ramp, name in STARTUP_FILES.items()}
    times = {ramp: first_edge(d, name, vdd) for ramp, (d, name) in records.items()}
    cycles = {ramp: ready_edges(d, name) for ramp, (d, name) in records.items()}
    # the ramp whose count lies farthest from READY_EDGES, early or late
    worst = max(cycles.values(), key=lambda count: abs(count - READY_EDGES))
    errors = {ramp: ready_period_error_pct(d, name) for ramp, (d, name) in records.items()}
    return [(f"first_edge_{ramp}_us", value) for ramp, value in times.items()] + \
        [("first_edge_us", max(times.values()))] + \
        [(f"ready_cycle_{ramp}", count) for ramp, count in cycles.items()] + \
        [("ready_cycle", worst)] + \
        [(f"ready_period_error_{ramp}_pct", value) for ramp, value in errors.items()] + \
        [("ready_period_error_pct", max(errors.values()))]


def monitor(folder=None):
    """The monitor bench's figures. A figure that the record cannot give is left out, with its reason
    on stderr, so that its row has no value and fails."""
    figures, missing = monitor_figures.post(_path(MONITOR_FILE, folder))
    for reason in missing:
        print(f"monitor: {reason}", file=sys.stderr)
    return figures


BENCHES = {"osc": osc, "clock": clock, "drift": drift, "mismatch": mismatch, "supply": supply, "startup": startup,
           "monitor": monitor}


def _fmt(x):
    return str(x) if isinstance(x, int) else f"{x:.9g}"


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m plavon.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except MeasureError as e:
        print(f"{argv[0]}: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {_fmt(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
