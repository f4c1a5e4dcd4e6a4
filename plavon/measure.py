"""Period, frequency, drift and sensitivity measurements on ngspice wrdata files."""

import math
import os

import numpy as np


class MeasureError(ValueError):
    """A waveform or figure that cannot be measured."""


class NotSettled(MeasureError):
    """The periods do not agree to the end of the record."""


def _aliases(name):
    """ngspice may head a column v(x) as x and i(x) as x#branch."""
    n = name.lower()
    if n.startswith("v(") and n.endswith(")"):
        return [n, n[2:-1]]
    if n.startswith("i(") and n.endswith(")"):
        return [n, n[2:-1] + "#branch"]
    return [n]


def load_wrdata(path, names):
    """Read a wrdata file; return {name: array} for each requested vector name.

    Names match the header case-insensitively. The first column is the scale
    (time, or frequency for an AC sweep) and must be strictly increasing.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as f:
        lines = [(n, line.split()) for n, line in enumerate(f, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [h.lower() for h in lines[0][1]]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    cols = []
    for name in names:
        found = next((header.index(a) for a in _aliases(name) if a in header), None)
        if found is None:
            raise MeasureError(f"{path}: no vector {name!r}; header has {' '.join(header)}")
        cols.append(found)
    rows = []
    for n, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{n}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a row of numbers: {' '.join(fields)}") from None
        if not all(math.isfinite(x) for x in rows[-1]):
            raise MeasureError(f"{path}:{n}: NaN or inf: {' '.join(fields)}")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 3")
    data = np.array(rows)
    bad = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if bad.size:
        raise MeasureError(f"{path}: {header[0]} not strictly increasing at data row {bad[0] + 2}")
    return {name: data[:, c].copy() for name, c in zip(names, cols)}


def _is_number(s):
    try:
        float(s)
    except ValueError:
        return False
    return True


def load_periods(path):
    """Read one period in seconds per line; lines starting with # are comments."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            try:
                p = float(s)
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a period: {s}") from None
            if not math.isfinite(p) or p <= 0:
                raise MeasureError(f"{path}:{n}: period must be finite and positive: {s}")
            values.append(p)
    if not values:
        raise MeasureError(f"{path}: no periods")
    return np.array(values)


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value must be 1-D of equal length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{t.size} samples, need at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or inf in waveform")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time not strictly increasing")
    return t, v


def edges(t, v, low, high, rising=True):
    """Times of full-swing edges, timed where v crosses (low+high)/2.

    A rising edge counts only after v was below low, and is complete when v
    goes above high; the next rising edge needs v below low again. Falling
    edges are the mirror image. Crossings are linearly interpolated.
    """
    t, v = _waveform(t, v)
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise MeasureError(f"need finite thresholds with low < high, got {low}, {high}")
    if not rising:
        v, low, high = -v, -high, -low
    mid = 0.5 * (low + high)
    state = np.where(v < low, -1, np.where(v > high, 1, 0))
    marked = np.flatnonzero(state)
    s = state[marked]
    up = np.flatnonzero((s[:-1] == -1) & (s[1:] == 1))
    first_high = marked[up + 1]
    # sample i follows an upward crossing of mid: v[i-1] < mid <= v[i]
    cross = np.flatnonzero((v[:-1] < mid) & (v[1:] >= mid)) + 1
    # the last crossing up to first_high lies after the preceding sample below low,
    # as v goes from below low to above high in between
    i = cross[np.searchsorted(cross, first_high, side="right") - 1]
    return t[i - 1] + (mid - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])


def full_swing_cycles(t, v, vdd):
    """Complete cycles: rising full-swing edges (10 %/90 % of vdd) after the first one."""
    return max(len(edges(t, v, 0.1 * vdd, 0.9 * vdd)) - 1, 0)


def periods(t, v, vdd):
    """Successive differences of the rising full-swing edge times."""
    r = edges(t, v, 0.1 * vdd, 0.9 * vdd)
    if r.size < 2:
        raise MeasureError(f"{r.size} full-swing rising edges, need at least 2 for a period")
    return np.diff(r)


def settle(periods, tol=2e-4, hold=4, skip=0):
    """The settled periods p[k:] for the smallest k with k >= skip, at least hold
    periods from k, and every successive pair from k to the end within tol:
    |p[i+1] - p[i]| <= tol * p[i]. Raises NotSettled if no k qualifies.

    Agreement is required to the end of the record because a relaxation
    oscillator at loose simulator tolerances can agree closely for a few
    periods at a value a few percent off, then move again.
    """
    p = np.asarray(periods, dtype=float)
    if p.ndim != 1 or p.size == 0:
        raise MeasureError("no periods")
    if not np.all(np.isfinite(p)) or np.any(p <= 0):
        raise MeasureError("periods must be finite and positive")
    if not (tol > 0 and int(hold) == hold and hold >= 2 and int(skip) == skip and skip >= 0):
        raise MeasureError(f"need tol > 0, integer hold >= 2, integer skip >= 0; got {tol}, {hold}, {skip}")
    moving = np.flatnonzero(np.abs(np.diff(p)) > tol * p[:-1])
    k = max(int(moving[-1]) + 1 if moving.size else 0, int(skip))
    if p.size - k < hold:
        last = f"; last move at period {moving[-1] + 1} by {abs(p[moving[-1] + 1] / p[moving[-1]] - 1):.3g}" if moving.size else ""
        raise NotSettled(f"{p.size} periods, {p.size - k} agree within {tol:g} to the end from period {k}, "
                         f"need {hold}{last}")
    return p[k:].copy()


def frequency_khz(settled_periods):
    """Frequency in kHz from periods in seconds."""
    p = np.asarray(settled_periods, dtype=float)
    if p.size == 0 or not np.all(np.isfinite(p)) or np.any(p <= 0):
        raise MeasureError("need a non-empty set of finite positive periods")
    return 1e-3 / float(np.mean(p))


def average(t, y, t0, t1):
    """Time average of y over [t0, t1], trapezoidal, interpolated at the window ends."""
    t, y = _waveform(t, y)
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise MeasureError(f"need t0 < t1, got {t0}, {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] not inside record [{t[0]:g}, {t[-1]:g}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (t1 - t0))


def first_crossing(t, v, level):
    """Time v first crosses level rising (interpolated); v must start below level."""
    t, v = _waveform(t, v)
    above = np.flatnonzero(v >= level)
    if above.size == 0:
        raise MeasureError(f"never reaches {level:g}")
    i = above[0]
    if i == 0:
        raise MeasureError(f"already at {level:g} or above at the start of the record")
    return float(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))


def worst_magnitude(values):
    """Absolute value of the entry of largest magnitude."""
    a = np.asarray(list(values), dtype=float)
    if a.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(a)):
        raise MeasureError("NaN or inf among values")
    return float(np.max(np.abs(a)))


def _freq_table(freqs, what):
    if len(freqs) < 2:
        raise MeasureError(f"need at least two {what}, got {len(freqs)}")
    for k, f in freqs.items():
        if not (math.isfinite(f) and f > 0):
            raise MeasureError(f"frequency at {what} {k} must be finite and positive, got {f}")


def drift_pct(freqs, ref_temp=27):
    """Largest |100 * (f_T / f_ref - 1)| over temperatures other than ref_temp."""
    if ref_temp not in freqs:
        raise MeasureError(f"no frequency at the reference temperature {ref_temp}")
    _freq_table(freqs, "temperatures")
    ref = freqs[ref_temp]
    return worst_magnitude(100 * (f / ref - 1) for T, f in freqs.items() if T != ref_temp)


def sens_pct_per_v(freqs, nominal_vdd=1.2):
    """100 * (max f - min f) / f_nominal / (max vdd - min vdd), in % per V."""
    nominal = [v for v in freqs if abs(v - nominal_vdd) < 1e-9]
    if not nominal:
        raise MeasureError(f"no frequency at the nominal supply {nominal_vdd}")
    _freq_table(freqs, "supplies")
    f = list(freqs.values())
    return 100 * (max(f) - min(f)) / freqs[nominal[0]] / (max(freqs) - min(freqs))


def half_periods(t, v, low, high):
    """Full-swing edge times, rising and falling merged in order, and whether each one rises.

    Hysteresis makes full-swing rising and falling edges alternate, so successive differences
    of the merged times are the half-periods."""
    rises = edges(t, v, low, high)
    falls = edges(t, v, low, high, rising=False)
    times = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]
    if np.any(rising[1:] == rising[:-1]):
        raise MeasureError("full-swing rising and falling edges do not alternate")
    return times, rising


def first_settled_edge(t, v, low, high, start, band=0.1, last=4, agree=0.02, stop=2.0):
    """The first full-swing rising edge after start from which every half-period to the end of
    the record lies within band of the settled half-period, with that half-period.

    The settled half-period is the mean of the last `last` half-periods, each of which must agree
    within agree with the one a period earlier. The clock counts as stopped where the record runs on for more than stop
    settled periods after its last edge. Raises MeasureError where no edge qualifies."""
    times, rising = half_periods(t, v, low, high)
    halves = np.diff(times)
    if halves.size < last:
        raise MeasureError(f"{times.size} full-swing edges, need {last + 1} to know the settled half-period")

    # High and low phases may differ by a duty-cycle error, so only like phases are compared.
    tail_halves = halves[-last:]
    settled = float(np.mean(tail_halves))
    spread = float(np.max(np.abs(tail_halves[2:] / tail_halves[:-2] - 1)))
    if spread > agree:
        raise MeasureError(f"the last {last} half-periods ({', '.join(f'{h * 1e6:.3f}' for h in tail_halves)} us) "
                           f"differ from the phase before the last by up to {100 * spread:.2f} %, "
                           f"more than {100 * agree:g} %, so the clock has not settled")

    tail = float(t[-1] - times[-1])
    if tail > stop * 2 * settled:
        raise MeasureError(f"no full-swing edge in the last {tail * 1e6:.1f} us of the record, "
                           f"more than {stop:g} settled periods, so the clock stopped")

    # outside[k] marks half-period k, from edge k to edge k+1
    outside = np.flatnonzero(np.abs(halves / settled - 1) > band)
    first = int(outside[-1]) + 1 if outside.size else 0
    candidates = np.flatnonzero(rising & (times > start) & (np.arange(times.size) >= first))
    # the last few edges make the settled value itself, so an edge among them proves nothing
    candidates = candidates[candidates < times.size - last]
    if candidates.size == 0:
        raise MeasureError(f"no full-swing rising edge after {start * 1e6:.2f} us is followed by half-periods "
                           f"within {100 * band:g} % of the settled {settled * 1e6:.3f} us")
    return float(times[candidates[0]]), settled


def last_rise(t, level, supply, until, floor=0.3):
    """Time of the last rise of a full-swing logic level through half the supply before until.

    Only points where the supply stands above floor count, since the level is undefined below it.
    A level that is high at until and was never low while the supply stood above floor rose with
    the supply, and its rise is where the supply first passed floor."""
    t, level, supply = (np.asarray(a, dtype=float) for a in (t, level, supply))
    inside = (supply > floor) & (t <= until)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the supply stays below {floor:g} V before {until:g} s")
    tt, ratio = t[inside], level[inside] / supply[inside]
    high = ratio > 0.5
    if not high[-1]:
        raise MeasureError(f"low at {until:g} s")
    low_points = np.flatnonzero(~high)
    if low_points.size == 0:
        return float(tt[0])
    i = low_points[-1] + 1
    return float(tt[i - 1] + (0.5 - ratio[i - 1]) * (tt[i] - tt[i - 1]) / (ratio[i] - ratio[i - 1]))


def logic_edges(t, level, supply, floor=0.3):
    """Rising edges of a logic level as its own gates see it: through 10 % and 90 % of the supply,
    timed at half of it, where the supply stands above floor."""
    t, level, supply = (np.asarray(a, dtype=float) for a in (t, level, supply))
    inside = supply > floor
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the supply stays below {floor:g} V")
    return edges(t[inside], level[inside] / supply[inside], 0.1, 0.9)


def ready_cycle(t, supply, clk, biasok, ready, floor=0.3):
    """Rising CLK edges after BIASOK's last rise, up to and including the one on which READY rises.

    READY must be high at the end of the record, and BIASOK when READY rises."""
    try:
        ready_up = last_rise(t, ready, supply, t[-1], floor)
    except MeasureError as error:
        raise MeasureError(f"READY {error}") from None
    try:
        biasok_up = last_rise(t, biasok, supply, ready_up, floor)
    except MeasureError as error:
        raise MeasureError(f"BIASOK {error}") from None
    clock = logic_edges(t, clk, supply, floor)
    return int(np.count_nonzero((clock > biasok_up) & (clock <= ready_up)))


# Ramps of the timing core, shared by the core and jitter reviews

def window(t, y, t0, t1):
    """The samples of y inside [t0, t1], at least 3 of them."""
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples in [{t0:g}, {t1:g}]")
    return t[inside], y[inside]


def crossing(t, v, level, rising=True):
    """First time v crosses level in the given direction, interpolated."""
    if rising:
        return first_crossing(t, v, level)
    return first_crossing(t, -np.asarray(v, dtype=float), -level)


def slope(t, y, t0, t1):
    """Least-squares slope of y over [t0, t1]."""
    tw, yw = window(np.asarray(t, dtype=float), np.asarray(y, dtype=float), t0, t1)
    return float(np.polyfit(tw - tw[0], yw, 1)[0])


def reset_windows(t, rst, vdd, skip=1):
    """(start, end) of each complete RST-low interval, from a falling to the next rising mid-crossing,
    leaving out the first skip intervals."""
    falls = edges(t, rst, 0.1 * vdd, 0.9 * vdd, rising=False)
    rises = edges(t, rst, 0.1 * vdd, 0.9 * vdd)
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            windows.append((float(fall), float(later[0])))
    windows = windows[skip:]
    if len(windows) < 2:
        raise MeasureError(f"{len(windows)} complete ramps after skipping {skip}, need at least 2")
    return windows


def tcmp(t, vc1, cmp, rst, vdd, vtrip, cmp_falls, skip=1):
    """Comparator delay of each ramp: from VC1 crossing vtrip to CMP crossing VDD/2 in its trip direction."""
    t = np.asarray(t, dtype=float)
    delays = []
    for start, end in reset_windows(t, rst, vdd, skip):
        tw, vw = window(t, np.asarray(vc1, dtype=float), start, end)
        _, cw = window(t, np.asarray(cmp, dtype=float), start, end)
        delays.append(crossing(tw, cw, vdd / 2, rising=not cmp_falls) - crossing(tw, vw, vtrip))
    return np.array(delays)


def check_settled(t, vb, t0, t1, band):
    """Median of VB over [t0, t1]; raises if VB leaves band (relative) of it, or is not positive."""
    tw, vw = window(np.asarray(t, dtype=float), np.asarray(vb, dtype=float), t0, t1)
    middle = float(np.median(vw))
    if not middle > 0:
        raise MeasureError(f"VB {middle * 1e3:.2f} mV over [{t0:g}, {t1:g}], the bias is off")
    worst = float(np.max(np.abs(vw - middle)))
    if worst > band * middle:
        raise MeasureError(f"VB moves {worst * 1e3:.2f} mV about {middle * 1e3:.2f} mV over [{t0:g}, {t1:g}], "
                           f"the bias has not settled")
    return middle
