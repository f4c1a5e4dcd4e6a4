import math

import numpy as np
import pytest

from plavon import model_bench, model_extract as extract
from plavon.bias_bench import BenchError
from plavon.measure import MeasureError

VDD = 1.2


def test_trip_voltage_known():
    vc1 = np.linspace(0.1, 0.4, 301)
    cmp = VDD / (1 + np.exp((vc1 - 0.2345) / 0.002))
    assert extract.trip_voltage(vc1, cmp, VDD) == pytest.approx(0.2345, abs=2e-4)


def test_trip_voltage_needs_a_trip():
    vc1 = np.linspace(0.1, 0.4, 301)
    with pytest.raises(MeasureError):
        extract.trip_voltage(vc1, np.full_like(vc1, VDD), VDD)
    with pytest.raises(MeasureError):
        extract.trip_voltage(vc1[::-1], VDD / (1 + np.exp((vc1 - 0.2) / 0.002)), VDD)


def test_line_fit_known_slope():
    t = np.linspace(0, 10e-6, 1001)
    slope, intercept = extract.line_fit(t, 2e-3 + 15e3 * t, 0, 10e-6, 0.01, 0.1)
    assert slope == pytest.approx(15e3, rel=1e-9)
    assert intercept == pytest.approx(2e-3, abs=1e-9)


def test_line_fit_too_few_samples():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        extract.line_fit(t, 15e3 * t, 0, 10e-6, 0.3, 0.4)


def sawtooth(slope, vres, vb, tcmp, trst, ramps=5, step=5e-9):
    """VC1, CMP and RST of a loop run whose ramps start at vres, trip tcmp after VC1 reaches vb and
    restart trst later."""
    period = (vb - vres) / slope + tcmp + trst
    t = np.arange(0, ramps * period, step)
    phase = np.mod(t - 1e-6, period)
    vc1 = np.where(phase < period - trst, vres + slope * phase, 0.0)
    cmp = np.where((phase > period - trst) | (phase < 1e-8), 0.0, VDD)
    # RST edges of 10 ns, falling through half the supply as the ramp starts
    signed = np.where(phase < period / 2, phase, phase - period)
    rising = (signed + trst - 2e-8) / 1e-8 + 0.5
    rst = VDD * np.clip(np.minimum(rising, 0.5 - signed / 1e-8), 0, 1)
    return t, vc1, cmp, rst, period


def test_loop_ramp_known_terms():
    t, vc1, cmp, rst, period = sawtooth(15e3, -4e-4, 0.23, 0.5e-6, 80e-9)
    terms = extract.loop_ramp(t, vc1, cmp, rst, VDD, 0.23)
    assert terms["slope"] == pytest.approx(15e3, rel=1e-6)
    assert terms["tau_rc"] == pytest.approx(0.23 / 15e3, rel=1e-6)
    assert terms["vres"] == pytest.approx(-4e-4, abs=2e-6)
    assert terms["period"] == pytest.approx(period, abs=1e-9)
    assert terms["tcmp"] + terms["trst"] == pytest.approx(0.58e-6, abs=2e-8)
    assert terms["tau_rc"] * (1 - terms["vres"] / 0.23) + terms["tcmp"] + terms["trst"] == pytest.approx(period, abs=1e-9)


def test_loop_ramp_needs_two_ramps():
    t, vc1, cmp, rst, _ = sawtooth(15e3, 0, 0.23, 0.5e-6, 80e-9, ramps=1)
    with pytest.raises(MeasureError):
        extract.loop_ramp(t, vc1, cmp, rst, VDD, 0.23)


def share_record(c1, c2, qleak, current=15e-9, iinj=2e-9, period=15e-6, step=5e-9, settling=False):
    """VC1 of a share run: ramp 1 carries iinj, ramp 2 charges C1 and C2, ramps 3 to 8 start at the
    settled share QLEAK/C1 (or, settling, close in on it by C2/(C1+C2) a ramp) and ramp 9 starts
    from ground."""
    starts = 40e-6 + period * np.arange(11)
    t = np.arange(0, starts[-1], step)
    vc1 = np.zeros_like(t)
    for k in range(10):
        inside = (t >= starts[k]) & (t < starts[k + 1] - 60e-9)
        slope = current / c1
        start = 0.0
        if k == 1:
            slope = (current + iinj) / c1
        elif k == 2:
            slope = current / (c1 + c2)
        elif 3 <= k <= 8:
            start = qleak / c1 * (1 - (c2 / (c1 + c2)) ** (k - 2) if settling else 1)
        vc1[inside] = start + slope * (t[inside] - starts[k])
    return t, vc1, starts


def test_share_terms_known():
    c1, c2, qleak = 1.5e-12, 0.5e-12, 8e-15
    t, vc1, starts = share_record(c1, c2, qleak)
    terms = extract.share_terms(t, vc1, starts, 0.23, 2e-9)
    assert terms["c1"] == pytest.approx(c1, rel=1e-4, abs=0)
    assert terms["c2"] == pytest.approx(c2, rel=1e-3, abs=0)
    assert terms["qleak"] == pytest.approx(qleak, rel=1e-3, abs=0)
    assert terms["ileak"] == pytest.approx(qleak / 15e-6, rel=1e-3, abs=0)


def test_share_terms_settling():
    c1, c2, qleak = 1.0e-12, 1.0e-12, 8e-15
    t, vc1, starts = share_record(c1, c2, qleak, settling=True)
    terms = extract.share_terms(t, vc1, starts, 0.23, 2e-9)
    assert terms["share_ratio"] == pytest.approx(0.5, rel=1e-2, abs=0)
    assert terms["qleak"] == pytest.approx(qleak, rel=1e-2, abs=0)


def test_share_terms_unsettled():
    t, vc1, starts = share_record(1.5e-12, 0.5e-12, 8e-15)
    ramp7 = (t >= starts[7]) & (t < starts[8])
    vc1[ramp7] -= 1e-3
    with pytest.raises(MeasureError):
        extract.share_terms(t, vc1, starts, 0.23, 2e-9)


def test_exponential_known():
    temps = np.array([0, 27, 50, 70])
    values = 3e-11 * np.exp((temps - 27) / 14.0)
    c0, c1, c2 = extract.exponential(temps, values)
    assert math.exp(c0) == pytest.approx(3e-11, rel=1e-9, abs=0)
    assert c1 == pytest.approx(1 / 14.0, rel=1e-9)
    assert abs(c2) < 1e-12
    with pytest.raises(MeasureError):
        extract.exponential(temps, -values)


def test_quadratic_known():
    temps = np.array([0, 27, 50, 70])
    c = extract.quadratic(temps, 1 + 0.01 * (temps - 27) + 1e-4 * (temps - 27) ** 2)
    assert c == pytest.approx((1, 0.01, 1e-4), rel=1e-9)


def test_missing_and_garbled_waveforms(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_trip(tmp_path, 27, 1.2)
    (tmp_path / "loop_27_1.20.txt").write_text("time v(vc1) v(cmp) v(rst)\n0 0 1.2 0\n1e-9 0.1 x 0\n")
    with pytest.raises(MeasureError):
        model_bench.read_loop(tmp_path, 27, 1.2, 0.23)


def test_model_output():
    good = "point 0 temp 27.000 vdd 1.2000 period_ns 30500.1 change_ppm 0.0000\ndone 1\n"
    assert model_bench.read_model_output(good, 0, 1) == {0: (27.0, 1.2, 30500.1)}
    for bad, code in ((good.replace("done 1", ""), 0), (good, 1), (good.replace("30500.1", "nan"), 0),
                      (good.replace("0.0000", "12.0"), 0), (good.replace("period_ns 30500.1", "period_ns"), 0)):
        with pytest.raises(BenchError):
            model_bench.read_model_output(bad, code, 1)


def test_line_fit_stops_where_the_ramp_leaves_the_band():
    # a ramp at 15 kV/s to 0.2 V, then a reset that carries VC1 back down through the band
    t = np.linspace(0, 20e-6, 2001)
    v = np.where(t < 13.3e-6, 15e3 * t, np.maximum(0.2 - 4e6 * (t - 13.3e-6), 0.0))
    slope, _ = extract.line_fit(t, v, 0, 20e-6, 0.02, 0.1)
    assert slope == pytest.approx(15e3, rel=1e-6)


def test_runs_reset_after_their_parameters():
    lines = model_bench.share_runs([(0, 1.08), (70, 1.32)], {(0, 1.08): (15e-6, 60e-9), (70, 1.32): (16e-6, 70e-9)})
    lines = lines.splitlines()
    for run in (0, 1):
        tran = [i for i, line in enumerate(lines) if line.startswith("tran")][run]
        block = lines[:tran] if run == 0 else lines[[i for i, l in enumerate(lines) if l.startswith("tran")][0] + 2:tran]
        assert block[-1] == ["option temp=0", "option temp=70"][run]
        assert block[-2] == "reset"
        assert any(line.startswith("alterparam tp=") for line in block)
