from pathlib import Path

import numpy as np
import pytest

from plavon import post
from plavon.measure import (MeasureError, NotSettled, average, check_settled, crossing, drift_pct, edges,
                            frequency_khz, full_swing_cycles, load_periods, load_wrdata, periods, reset_windows,
                            sens_pct_per_v, settle, slope, tcmp, worst_magnitude)

CASES = Path(__file__).parent / "cases"
T = 30.5e-6  # period of the synthetic clock
# high time, mid to mid: duty cycle 30 %, growing 0.2 us a cycle, so that the
# falling edges are spaced T + 0.2 us and a swapped edge gives another frequency
HIGH = 0.3 * T + 0.2e-6 * np.arange(12)


def clock(rises, high=HIGH, vdd=1.2, tr=1e-6, tf=0.2e-6, t_end=None):
    """Trapezoid clock whose rising mid-crossings are at rises and falling ones at rises + high."""
    bp = [(0.0, 0.0)]
    for a, high in zip(rises, np.broadcast_to(high, np.shape(rises))):
        bp += [(a - tr / 2, 0.0), (a + tr / 2, vdd), (a + high - tf / 2, vdd), (a + high + tf / 2, 0.0)]
    t_end = t_end or rises[-1] + T
    bp.append((t_end, 0.0))
    bt, bv = np.array(bp).T
    grid = np.linspace(0, t_end, 20001)
    grid = grid[np.min(np.abs(grid[:, None] - bt[None, :]), axis=1) > 1e-11]  # no near-duplicate times
    t = np.union1d(grid, bt)
    return t, np.interp(t, bt, bv)


def write_wrdata(path, cols):
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(names), comments="")


RISES = 2e-6 + T * np.arange(12)


def test_square_known_answer():
    t, v = clock(RISES)
    r = edges(t, v, 0.12, 1.08)
    assert np.allclose(r, RISES, rtol=0, atol=1e-12)
    assert np.allclose(edges(t, v, 0.12, 1.08, rising=False), RISES + HIGH, rtol=0, atol=1e-12)
    assert full_swing_cycles(t, v, 1.2) == 11
    assert np.allclose(periods(t, v, 1.2), T, rtol=1e-9, atol=0)
    assert frequency_khz(settle(periods(t, v, 1.2))) == pytest.approx(1e-3 / T, rel=1e-9)


def test_edges_hysteresis():
    # a runt pulse to 0.8 V and a dip to 0.5 V: neither is a full-swing edge
    t = np.arange(9.0)
    v = np.array([0, 0.8, 0, 1.2, 0.5, 1.2, 0, 0.6, 1.2])
    assert np.allclose(edges(t, v, 0.12, 1.08), [2.5, 7.0])
    assert np.allclose(edges(t, v, 0.12, 1.08, rising=False), [5.5])


def test_load_wrdata(tmp_path):
    d = load_wrdata(CASES / "good.txt", ["TIME", "V(clk)", "i(vsup)"])
    assert np.allclose(d["V(clk)"], [0, 0.6, 1.2, 1.2])
    assert d["i(vsup)"][1] == -1.1e-7
    # ngspice may head i(x) as x#branch
    p = tmp_path / "branch.txt"
    p.write_text((CASES / "good.txt").read_text().replace("i(vsup)", "vsup#branch"))
    assert load_wrdata(p, ["i(vsup)"])["i(vsup)"][2] == -1.2e-7


@pytest.mark.parametrize("case", ["missing.txt", "empty.txt", "garbled.txt", "nan.txt", "short_row.txt",
                                  "no_header.txt", "time_back.txt", "two_rows.txt"])
def test_load_wrdata_rejects(case):
    with pytest.raises(MeasureError):
        load_wrdata(CASES / case, ["time", "v(clk)"])


def test_load_wrdata_missing_name():
    with pytest.raises(MeasureError, match="v\\(vc1\\)"):
        load_wrdata(CASES / "good.txt", ["time", "v(vc1)"])


def test_false_plateau():
    p = load_periods(CASES / "false_plateau.txt")
    # the case has its false plateau: four periods agreeing within 2e-6, 2.7 % high
    agree = np.abs(np.diff(p)) <= 2e-6 * p[:-1]
    first = next(i for i in range(len(agree)) if agree[i:i + 3].all())
    assert p[first] / 30.5e-6 - 1 == pytest.approx(0.027, abs=1e-4)
    s = settle(p)
    assert len(s) == 6 and np.array_equal(s, p[-6:])
    assert frequency_khz(s) == pytest.approx(1e-3 / 30.5e-6, rel=1e-5)
    with pytest.raises(NotSettled):
        settle(np.append(p, 30.5e-6 * 1.001))
    with pytest.raises(NotSettled):
        settle(p[:first + 5])  # ends on the move after the plateau


def test_settle_hold_and_skip():
    p = np.full(6, 30.5e-6)
    assert len(settle(p, skip=2)) == 4
    with pytest.raises(NotSettled):
        settle(p, skip=3)


def test_load_periods_garbled(tmp_path):
    f = tmp_path / "p.txt"
    f.write_text("# periods\n3.05e-5\n3.05e-5 x\n")
    with pytest.raises(MeasureError):
        load_periods(f)


def test_average_known():
    t = np.linspace(0, 1, 11)
    assert average(t, 3 * t + 1, 0.25, 0.75) == pytest.approx(2.5, rel=1e-12)
    t = np.linspace(0, 3, 30001)
    t0, t1 = 0.30005, 2.10005  # between samples
    exact = (np.cos(t0) - np.cos(t1)) / (t1 - t0)
    assert average(t, np.sin(t), t0, t1) == pytest.approx(exact, rel=1e-7)
    for t0, t1 in [(-0.1, 1.0), (0.5, 3.1), (1.0, 1.0), (2.0, 1.0)]:
        with pytest.raises(MeasureError):
            average(t, np.sin(t), t0, t1)


def test_worst_and_drift_both_orders():
    assert worst_magnitude([-0.5, 0.2, 0.1]) == 0.5
    assert worst_magnitude([0.5, -0.2, -0.1]) == 0.5
    f = 32.768
    assert drift_pct({0: f * 0.996, 27: f, 50: f * 1.001, 70: f * 1.002}) == pytest.approx(0.4, rel=1e-9)
    assert drift_pct({0: f * 1.004, 27: f, 50: f * 0.999, 70: f * 0.998}) == pytest.approx(0.4, rel=1e-9)
    for bad in ([], [0.1, float("nan")]):
        with pytest.raises(MeasureError):
            worst_magnitude(bad)
    for bad in ({0: f, 70: f}, {27: f}):
        with pytest.raises(MeasureError):
            drift_pct(bad)


def test_sens():
    s = sens_pct_per_v({1.08: 32.6, 1.2: 32.768, 1.32: 32.9})
    assert s == pytest.approx(100 * 0.3 / 32.768 / 0.24, rel=1e-9)
    for bad in ({1.08: 32.6, 1.32: 32.9}, {1.2: 32.768}):
        with pytest.raises(MeasureError):
            sens_pct_per_v(bad)


def figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.strip().splitlines())}


def test_post_osc(tmp_path, monkeypatch, capsys):
    t, clk = clock(RISES)
    write_wrdata(tmp_path / post.OSC_FILE, {
        "time": t, "v(clk)": clk, "v(vc1)": 0.5 * clk,
        "i(vbias)": np.full_like(t, 20e-9), "i(vcore)": np.full_like(t, 60e-9),
        "i(vctrl)": 35e-9 + 50e-9 * clk / 1.2})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["osc"]) == 0
    got = figures(capsys.readouterr().out)
    # 12 rising edges give 11 periods; the first is skipped, the other 10 are settled
    assert got["full_swing_cycles"] == 10
    assert got["all_cycles"] == 11
    assert got["freq_khz"] == pytest.approx(1e-3 / T, rel=1e-7)
    # settled window: rising edges 1 to 11, holding high pulses 1 to 10
    ctrl = 35 + 50 * np.mean(HIGH[1:11]) / T
    assert got["power_nw"] == pytest.approx(1.2 * (20 + 60 + ctrl), rel=1e-7)
    assert (got["bias_na"], got["core_na"], got["ctrl_na"]) == pytest.approx((20, 60, ctrl), rel=1e-7)


def test_post_osc_not_settled(tmp_path, monkeypatch, capsys):
    rises = 2e-6 + np.cumsum(T * 1.01 ** np.arange(12))
    t, clk = clock(rises)
    i = np.full_like(t, -1e-7)
    write_wrdata(tmp_path / post.OSC_FILE, {"time": t, "v(clk)": clk, "i(vbias)": i, "i(vcore)": i,
                                            "i(vctrl)": i})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["osc"]) != 0
    out = capsys.readouterr()
    assert figures(out.out) == {"full_swing_cycles": 0}
    assert "11 full-swing cycles" in out.err


def test_post_missing_env(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["osc"]) != 0
    assert "SIGNOFF_VDD" in capsys.readouterr().err


# ramps of the timing core, shared by the core and jitter reviews

def sawtooth(slope_v_per_s=2e4, delay=300e-9, vtrip=0.23, vdd=1.2, edge=10e-9):
    """RST low from 10 to 30, 30.6 to 50.6 and 51.2 to 71.2 us; VC1 ramps at the slope from zero while RST
    is low, and CMP falls delay after VC1 passes vtrip."""
    lows = [(10e-6, 30e-6), (30.6e-6, 50.6e-6), (51.2e-6, 71.2e-6)]
    t = np.arange(0, 75e-6, 5e-9)
    rst, vc1, cmp = np.full(t.size, vdd), np.zeros(t.size), np.full(t.size, vdd)
    for start, end in lows:
        rst = np.minimum(rst, np.interp(t, [start, start + edge, end - edge, end], [vdd, 0, 0, vdd]))
        low = (t > start + edge) & (t < end)
        vc1[low] = slope_v_per_s * (t[low] - start - edge)
        fall = start + edge + vtrip / slope_v_per_s + delay
        cmp = np.where(low, np.interp(t, [fall - edge, fall + edge], [vdd, 0]), cmp)
    return t, vc1, cmp, rst


def test_crossing_both_directions():
    t = np.linspace(0, 1, 101)
    v = np.where(t < 0.5, t, 1 - t)
    assert crossing(t, v, 0.3) == pytest.approx(0.3)
    assert crossing(t, 1 - v, 0.7, rising=False) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        crossing(t, v, 0.6)


def test_slope_known_and_window_too_short():
    t = np.linspace(0, 10e-6, 1001)
    assert slope(t, 0.1 - 3e4 * t, 2e-6, 8e-6) == pytest.approx(-3e4, rel=1e-9)
    assert slope(t, 0.1 + 3e4 * t, 2e-6, 8e-6) == pytest.approx(3e4, rel=1e-9)
    with pytest.raises(MeasureError):
        slope(t, t, 2e-6, 2.01e-6)


def test_reset_windows_and_tcmp():
    t, vc1, cmp, rst = sawtooth()
    windows = reset_windows(t, rst, 1.2)
    assert [end - start for start, end in windows] == pytest.approx([20e-6 - 10e-9] * 2, abs=1e-10)
    assert len(reset_windows(t, rst, 1.2, skip=0)) == 3
    assert tcmp(t, vc1, cmp, rst, 1.2, 0.23, cmp_falls=True) == pytest.approx([300e-9] * 2, abs=2e-9)
    # a ramp twice as fast with half the delay reads half the delay
    t, vc1, cmp, rst = sawtooth(slope_v_per_s=4e4, delay=150e-9)
    assert tcmp(t, vc1, cmp, rst, 1.2, 0.23, cmp_falls=True) == pytest.approx([150e-9] * 2, abs=2e-9)
    with pytest.raises(MeasureError):
        tcmp(t, vc1, cmp, rst, 1.2, 0.23, cmp_falls=False)
    with pytest.raises(MeasureError):
        reset_windows(t[t < 52e-6], rst[t < 52e-6], 1.2)


def test_check_settled():
    t = np.linspace(0, 1e-3, 1001)
    vb = 0.23 + 1e-3 * np.sin(2e4 * t)
    assert check_settled(t, vb, 1e-4, 9e-4, 0.005) == pytest.approx(0.23, abs=2e-4)
    # the same excursion in either direction is too far for a band of 0.2 %
    for sign in (1, -1):
        with pytest.raises(MeasureError, match="not settled"):
            check_settled(t, 0.23 + sign * 1e-3 * (t > 5e-4), 1e-4, 9e-4, 0.002)
    with pytest.raises(MeasureError, match="off"):
        check_settled(t, np.zeros_like(t), 1e-4, 9e-4, 0.005)
