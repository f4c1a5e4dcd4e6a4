"""Model parameters from the block runs of the model bench: trip, ramp, reset and leakage charge."""

import math

import numpy as np

from plavon.measure import MeasureError

# ramp slopes are fitted where VC1 runs between these shares of VB
LOOP_WINDOW = (0.1, 0.9)
SHARE_WINDOW = (0.1, 0.5)
# the share runs time each ramp where VC1 crosses this share of VB
SHARE_LEVEL = 0.5
# least samples in a fitted window
MIN_SAMPLES = 8
# the last two ramps of the loop run must agree this closely
LOOP_AGREE = 5e-4
# the last two shares must agree within this part of the time they take off the ramp, or 2 ns
SHARE_AGREE, SHARE_FLOOR = 0.02, 2e-9
# a share run that has not settled must close in geometrically, by less than this a share
SHARE_RATIO_MAX = 0.9


def crossings(t, y, level, rising):
    """Interpolated times at which y crosses level in one direction."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 2 or t.size != y.size or not np.all(np.isfinite(y)) or np.any(np.diff(t) <= 0):
        raise MeasureError("waveform is empty, ragged, not finite or not in time order")
    above = y >= level
    step = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    i = np.flatnonzero(step)
    return t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i])


def trip_voltage(vc1, cmp, vdd):
    """VC1 at which CMP first falls through half the supply in a DC sweep of VC1 upwards."""
    vc1, cmp = np.asarray(vc1, float), np.asarray(cmp, float)
    if vc1.size < 3 or vc1.size != cmp.size or not np.all(np.isfinite(cmp)) or np.any(np.diff(vc1) <= 0):
        raise MeasureError("trip sweep is empty, ragged, not finite or not rising")
    if not (cmp[0] > 0.9 * vdd and cmp[-1] < 0.1 * vdd):
        raise MeasureError(f"CMP runs from {cmp[0]:.3g} to {cmp[-1]:.3g} V over the sweep, so it holds no trip")
    return float(crossings(vc1, cmp, vdd / 2, rising=False)[0])


def line_fit(t, v, t0, t1, low, high):
    """(slope, intercept) of v against t over the samples of [t0, t1] with low <= v <= high.

    The window closes where v first rises above high, so the fall of v through the band at the end
    of a ramp, during the reset, is not taken in."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = np.flatnonzero((t >= t0) & (t <= t1) & (v > high))
    if above.size:
        t1 = min(t1, t[above[0]])
    pick = (t >= t0) & (t <= t1) & (v >= low) & (v <= high)
    if np.count_nonzero(pick) < MIN_SAMPLES:
        raise MeasureError(f"only {np.count_nonzero(pick)} samples between {low:.4g} and {high:.4g} V "
                           f"from {t0 * 1e6:.3f} to {t1 * 1e6:.3f} us")
    slope, intercept = np.polyfit(t[pick], v[pick], 1)
    if not slope > 0:
        raise MeasureError(f"VC1 does not rise from {t0 * 1e6:.3f} to {t1 * 1e6:.3f} us")
    return float(slope), float(intercept)


def loop_ramp(t, vc1, cmp, rst, vdd, vb):
    """Ramp terms of the last complete ramp of a loop run with SW held low.

    A ramp runs from RST falling to the next fall. VRES is where the fitted line of VC1 stands when RST
    falls, so the charge that the switch injects as it opens counts in it; TCMP is the rest of the time
    to CMP falling at the trip, and TRST the time from there to the next ramp."""
    falls = crossings(t, rst, vdd / 2, rising=False)
    trips = crossings(t, cmp, vdd / 2, rising=False)
    ramps = []
    for start, end in zip(falls[:-1], falls[1:]):
        inside = trips[(trips > start) & (trips < end)]
        if inside.size != 1:
            continue
        slope, intercept = line_fit(t, vc1, start, inside[0], LOOP_WINDOW[0] * vb, LOOP_WINDOW[1] * vb)
        vres = slope * start + intercept
        tcmp = inside[0] - start - (vb - vres) / slope
        ramps.append({"slope": slope, "vres": vres, "tau_rc": vb / slope, "tcmp": tcmp,
                      "trst": end - inside[0], "period": end - start})
    if len(ramps) < 2:
        raise MeasureError(f"the loop run holds {len(ramps)} complete ramps with one trip each, need two")
    last, before = ramps[-1], ramps[-2]
    if abs(last["period"] / before["period"] - 1) > LOOP_AGREE:
        raise MeasureError(f"the last two ramps of the loop run, {before['period'] * 1e6:.5f} and "
                           f"{last['period'] * 1e6:.5f} us, differ by more than {LOOP_AGREE:.2%}")
    return last


def share_terms(t, vc1, starts, vb, iinj):
    """C1, C2 and the leakage current into C2 from a share run.

    starts holds the eleven times at which RST falls: ramp 0 with SW low, ramp 1 with SW low and the
    test current iinj into VC1, ramp 2 with SW held closed, ramps 3 to 8 with a share pulse after each
    reset, ramp 9 with SW low again, and the end. The share lifts the start of a ramp by QLEAK/C1 once
    C2 has settled, which is what the ramp gains on ramp 9 at VC1 = SHARE_LEVEL VB; shares 6 to 8 give
    the settled gain."""
    starts = np.asarray(starts, float)
    if starts.size != 11 or np.any(np.diff(starts) <= 0):
        raise MeasureError(f"the share run needs 11 ramp starts in time order, got {starts.size}")
    low, high = SHARE_WINDOW[0] * vb, SHARE_WINDOW[1] * vb
    fits = [line_fit(t, vc1, starts[k], starts[k + 1], low, high)[0] for k in (0, 1, 2)]
    plain, injected, shared = fits
    if not injected > plain:
        raise MeasureError("the test current into VC1 does not raise the ramp's slope")
    c1 = iinj / (injected - plain)
    c2 = c1 * (plain / shared - 1)
    if not c2 > 0:
        raise MeasureError("the ramp with SW closed is no slower than with SW open, so C2 is not seen")

    def lead(k):
        cross = crossings(t, vc1, SHARE_LEVEL * vb, rising=True)
        inside = cross[(cross > starts[k]) & (cross < starts[k + 1])]
        if inside.size != 1:
            raise MeasureError(f"VC1 crosses {SHARE_LEVEL * vb:.4g} V {inside.size} times in ramp {k}")
        return inside[0] - starts[k]

    reference = lead(9)
    gains = [reference - lead(k) for k in (6, 7, 8)]
    gain, ratio = settled_gain(gains)
    slope = line_fit(t, vc1, starts[9], starts[10], low, high)[0]
    period = starts[9] - starts[8]
    qleak = c1 * slope * gain
    return {"c1": c1, "c2": c2, "qleak": qleak, "ileak": qleak / period, "share_gain": gain,
            "share_ratio": ratio}


def settled_gain(gains):
    """The gain of the settled share from the gains of three shares in a row, and their ratio.

    Each share moves part of the difference between the plates, so the gain nears its settled value
    roughly geometrically, by C2/(C1+C2) a share if the share were complete and by more where the pass
    switch leaves it incomplete. Whatever the ratio, C2 in the settled state hands C1 the charge that
    it gathered over one ramp, so the settled gain is QLEAK/(C1 slope). We take it as the last gain plus
    the rest of the geometric series (Aitken's extrapolation). A ratio outside (0, SHARE_RATIO_MAX) is
    no such series and fails; the bench prints the worst ratio, since the extrapolated part grows as
    ratio/(1 - ratio) times the last step."""
    first, second = gains[1] - gains[0], gains[2] - gains[1]
    ratio = second / first if first else math.inf
    if 0 < ratio < SHARE_RATIO_MAX:
        return gains[2] + second * ratio / (1 - ratio), ratio
    # steps too small to hold a ratio are the solver's scatter about a settled gain
    if abs(second) <= max(SHARE_AGREE * abs(gains[2]), SHARE_FLOOR):
        return gains[2], (ratio if math.isfinite(ratio) else 0.0)
    raise MeasureError(f"the last three shares gain {', '.join(f'{g * 1e9:.3f}' for g in gains)} ns, "
                       f"a ratio of {ratio:.3f} outside 0 to {SHARE_RATIO_MAX}, so C2 does not settle geometrically")


def quadratic(temps, values, reference=27.0):
    """Least-squares c0, c1, c2 of values = c0 + c1 (T - reference) + c2 (T - reference)^2."""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if temps.size < 3 or temps.size != values.size or not np.all(np.isfinite(values)):
        raise MeasureError(f"a fit over temperature needs three finite values or more, got {values}")
    c2, c1, c0 = np.polyfit(temps - reference, values, 2)
    return float(c0), float(c1), float(c2)


def exponential(temps, values, reference=27.0):
    """c0, c1, c2 of ln(values) as a quadratic, for a current that grows exponentially with temperature."""
    values = np.asarray(values, float)
    if not np.all(values > 0):
        raise MeasureError(f"an exponential fit needs positive values, got {values}")
    return quadratic(temps, np.log(values), reference)


def evaluate(coefficients, temp, reference=27.0):
    c0, c1, c2 = coefficients
    x = temp - reference
    return c0 + x * (c1 + x * c2)


def worst_residual(temps, values, coefficients, log=False):
    """Largest relative miss of a fit at its own points."""
    fitted = np.array([evaluate(coefficients, temp) for temp in temps])
    if log:
        fitted = np.exp(fitted)
    values = np.asarray(values, float)
    return float(np.max(np.abs(fitted / values - 1))) if np.all(values != 0) else math.inf
