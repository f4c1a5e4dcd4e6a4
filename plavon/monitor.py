"""Figures of the monitor bench, from one record of a slow supply sweep and a fast drop.

BIASOK is a logic level of the supply that it runs from, so it counts as high or low by its ratio to
VDD: a BIASOK that follows a collapsing supply down stays high. The record is cut into the slow
falling sweep, the slow rising sweep and the fast drop by the slope of VDD, so the two slow sweeps
may come in either order.
"""

import numpy as np

from plavon.measure import MeasureError, average, edges, load_wrdata

VECTORS = ["time", "v(vdd)", "v(clk)", "v(biasok)", "i(vmon)"]
REF_VDD = 1.08          # the period's reference supply, the bottom of the supply range
PERIOD_MOVE = 0.01      # VOK guards the supply at which the period has moved this much
FLOOR = 0.3             # logic levels are undefined below this supply
SLOW = 5e3              # V/s: a sweep slower than this is a slow sweep
STILL = 500.0           # V/s: a supply moving slower than this is held (the sweeps run at 1500)
SLOPE_WINDOW = 5e-6     # s: half-width of the window over which the slope of VDD is taken
CURRENT_WINDOW = 40e-6  # s: the windows over which the monitor's current is averaged


def slope(t, vdd, at):
    """dVDD/dt at the times at, over +-SLOPE_WINDOW."""
    at = np.asarray(at, dtype=float)
    return (np.interp(at + SLOPE_WINDOW, t, vdd) - np.interp(at - SLOPE_WINDOW, t, vdd)) / (2 * SLOPE_WINDOW)


def level_edges(t, level, vdd):
    """Falling and rising edges of a logic level, through 10 % and 90 % of VDD, timed at half of it."""
    inside = vdd > FLOOR
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the supply stays below {FLOOR:g} V")
    ratio = level[inside] / vdd[inside]
    return (edges(t[inside], ratio, 0.1, 0.9, rising=False), edges(t[inside], ratio, 0.1, 0.9))


def one_crossing(times, what):
    if len(times) != 1:
        raise MeasureError(f"BIASOK {what} {len(times)} times on the slow sweep, need exactly once")
    return float(times[0])


def slow(t, vdd, times, sign):
    """The times among times at which VDD moves slowly in the direction of sign, over the half-window
    before and the half-window after each, so that a level that rises just after a power-up ramp
    or a hold does not count as on the sweep."""
    at = np.asarray(times, dtype=float)
    now = np.interp(at, t, vdd)
    before = sign * (now - np.interp(at - SLOPE_WINDOW, t, vdd)) / SLOPE_WINDOW
    after = sign * (np.interp(at + SLOPE_WINDOW, t, vdd) - now) / SLOPE_WINDOW
    return at[(before > STILL) & (before < SLOW) & (after > STILL) & (after < SLOW)]


def crossings(t, vdd, biasok):
    """Times at which BIASOK falls and rises on the slow sweeps, and falls on the fast drop."""
    falls, rises = level_edges(t, biasok, vdd)
    t_fall = one_crossing(slow(t, vdd, falls, -1), "falls")
    t_rise = one_crossing(slow(t, vdd, rises, +1), "rises")
    fast = np.asarray(falls)[slope(t, vdd, falls) <= -SLOW]
    return t_fall, t_rise, fast


def delay_us(t, vdd, vok_fall, fast_falls):
    """Microseconds from VDD falling through vok_fall on the fast drop to BIASOK falling."""
    if len(fast_falls) == 0:
        raise MeasureError("BIASOK did not fall on the fast drop")
    t_low = float(fast_falls[-1])
    down = edges(t, -vdd, -vok_fall - 1e-3, -vok_fall + 1e-3)
    down = down[down <= t_low]
    if down.size == 0:
        raise MeasureError(f"VDD never fell through {vok_fall:.4f} V before BIASOK fell on the fast drop")
    return (t_low - float(down[-1])) * 1e6


def sweep_periods(t, vdd, clk):
    """CLK periods on the slow falling sweep, each with the mean supply over it, in time order."""
    rise = level_edges(t, clk, vdd)[1]
    if rise.size < 2:
        raise MeasureError(f"{rise.size} rising CLK edges, need at least 2 for a period")
    t0, t1 = rise[:-1], rise[1:]
    on_sweep = (slope(t, vdd, t0) < -STILL) & (slope(t, vdd, t1) < -STILL) & \
        (slope(t, vdd, t0) > -SLOW) & (slope(t, vdd, t1) > -SLOW)
    if np.count_nonzero(on_sweep) < 2:
        raise MeasureError(f"{np.count_nonzero(on_sweep)} CLK periods on the slow falling sweep, need at least 2")
    t0, t1 = t0[on_sweep], t1[on_sweep]
    v = np.array([average(t, vdd, a, b) for a, b in zip(t0, t1)])
    return t1 - t0, v, t1


def period_1pct(periods, v, stopped_at=None):
    """The period at REF_VDD and the supply at which the period has moved PERIOD_MOVE from it.

    periods and v run down the sweep. The supply is interpolated between the sample before the
    first one below REF_VDD that has moved that far and that sample. Where no sample moves that
    far, the supply is None and the lowest supply read is returned instead; where the clock
    stopped on the sweep, its last supply counts as the point at which the period moved."""
    if not (v.min() <= REF_VDD <= v.max()):
        raise MeasureError(f"the periods on the sweep span {v.min():.3f} to {v.max():.3f} V, not {REF_VDD} V")
    order = np.argsort(v)
    p_ref = float(np.interp(REF_VDD, v[order], periods[order]))
    dev = periods / p_ref - 1
    for k in np.flatnonzero(v < REF_VDD):
        if abs(dev[k]) >= PERIOD_MOVE:
            if k == 0:
                return p_ref, float(v[k]), None
            target = PERIOD_MOVE if dev[k] > 0 else -PERIOD_MOVE
            f = (target - dev[k - 1]) / (dev[k] - dev[k - 1])
            return p_ref, float(v[k - 1] + f * (v[k] - v[k - 1])), None
    if stopped_at is not None:
        return p_ref, float(stopped_at), None
    return p_ref, None, float(v.min())


def run_end(t, inside, at):
    """The last time of the run of consecutive samples with inside true that holds the time at."""
    i = int(np.searchsorted(t, at))
    if i >= t.size or not inside[i]:
        raise MeasureError(f"no slow sweep at {at * 1e6:.1f} us")
    out = np.flatnonzero(~inside[i:])
    return float(t[i + out[0] - 1]) if out.size else float(t[-1])


def run_start(t, inside, at):
    """The first time of the run of consecutive samples with inside true that holds the time at."""
    i = int(np.searchsorted(t, at))
    if i >= t.size or not inside[i]:
        raise MeasureError(f"no slow sweep at {at * 1e6:.1f} us")
    out = np.flatnonzero(~inside[:i])
    return float(t[out[-1] + 1]) if out.size else float(t[0])


def monitor_current_na(t, vdd, biasok, current, sweep_start):
    """The larger of the monitor's settled mean currents, in nA: over CURRENT_WINDOW before the slow
    falling sweep starts, BIASOK high, and over CURRENT_WINDOW about the lowest supply at which
    BIASOK is low and the supply moves slowly. Its switching charge, drawn while S passes mid-rail
    near VOK, is left out."""
    high = average(t, current, sweep_start - CURRENT_WINDOW, sweep_start)
    s = slope(t, vdd, t)
    low_and_slow = (biasok < 0.1 * vdd) & (np.abs(s) < SLOW) & (vdd > FLOOR)
    if not np.any(low_and_slow):
        raise MeasureError("BIASOK is never low while the supply moves slowly")
    i = np.flatnonzero(low_and_slow)[np.argmin(vdd[low_and_slow])]
    t_low = min(max(float(t[i]), t[0] + CURRENT_WINDOW / 2), t[-1] - CURRENT_WINDOW / 2)
    low = average(t, current, t_low - CURRENT_WINDOW / 2, t_low + CURRENT_WINDOW / 2)
    return max(high, low) * 1e9


def longest_run(t, inside):
    """(start, end) times of the longest run of consecutive samples with inside true."""
    edges_ = np.diff(np.concatenate(([0], inside.astype(int), [0])))
    starts, ends = np.flatnonzero(edges_ == 1), np.flatnonzero(edges_ == -1) - 1
    if starts.size == 0:
        raise MeasureError("the supply never moves slowly down")
    k = int(np.argmax(t[ends] - t[starts]))
    return float(t[starts[k]]), float(t[ends[k]])


def figures(d):
    """The bench's figures, and the reasons for the ones that the record cannot give.

    Where BIASOK does not fall on the slow falling sweep, the falling VOK lies below the lowest
    supply of that sweep, so vok_margin_mv is given as an upper bound, that supply less the one
    at which the period moved 1 %, where that is known; VOK, the hysteresis and the delay are not
    given."""
    t, vdd, clk, biasok = d["time"], d["v(vdd)"], d["v(clk)"], d["v(biasok)"]
    falls, rises = level_edges(t, biasok, vdd)
    slow_falls, slow_rises = slow(t, vdd, falls, -1), slow(t, vdd, rises, +1)
    fast = np.asarray(falls)[slope(t, vdd, falls) <= -SLOW]
    s = slope(t, vdd, t)
    falling = (s < -STILL) & (s > -SLOW)
    sweep_start, sweep_end = longest_run(t, falling)
    periods, v, ends = sweep_periods(t, vdd, clk)
    # The clock stopped on the falling sweep if the sweep ran on for more than two periods after the
    # last period read on it.
    stopped = float(v[-1]) if sweep_end - ends[-1] > 2 * float(np.median(periods)) else None
    p_ref, v_move, v_lowest = period_1pct(periods, v, stopped)
    out, missing = [("period_ref_us", p_ref * 1e6)], []
    out += [("period_1pct_v", v_move)] if v_move is not None else [("period_lowest_v", v_lowest)]

    if len(slow_falls) > 1 or len(slow_rises) > 1:
        raise MeasureError(f"BIASOK falls {len(slow_falls)} and rises {len(slow_rises)} times on the slow sweeps, "
                           "need once each")
    if len(slow_falls) == 0:
        # the slope window ends the run up to SLOPE_WINDOW before the sweep's turn
        bottom = float(np.min(vdd[(t >= sweep_start) & (t <= sweep_end + 2 * SLOPE_WINDOW)]))
        missing.append(f"BIASOK falls 0 times on the slow sweep, down to {bottom:.3f} V")
        if v_move is not None:
            out.append(("vok_margin_mv", (bottom - v_move) * 1e3))
        else:
            missing.append("no vok_margin_mv either, as the period stayed within 1 % down to the lowest supply read")
        return out, missing

    t_fall = float(slow_falls[0])
    vok_fall = float(np.interp(t_fall, t, vdd))
    out.append(("vok_fall_v", vok_fall))
    # the period stayed within the move down to the lowest supply read, so the margin is at least this
    out.append(("vok_margin_mv", (vok_fall - (v_move if v_move is not None else v_lowest)) * 1e3))
    out.append(("delay_us", delay_us(t, vdd, vok_fall, fast)))
    if len(slow_rises) == 0:
        missing.append("BIASOK rises 0 times on the slow sweep")
        return out, missing
    t_rise = float(slow_rises[0])
    vok_rise = float(np.interp(t_rise, t, vdd))
    out += [("vok_rise_v", vok_rise), ("hysteresis_mv", (vok_rise - vok_fall) * 1e3),
            ("monitor_na", monitor_current_na(t, vdd, biasok, d["i(vmon)"], run_start(t, falling, t_fall)))]
    return out, missing


def post(path):
    return figures(load_wrdata(path, VECTORS))
