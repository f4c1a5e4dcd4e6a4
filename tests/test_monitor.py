"""The monitor bench's post script on synthetic records whose answers follow from how they are made."""

import numpy as np
import pytest

from plavon import monitor, post
from plavon.measure import MeasureError

STEP = 0.1e-6
SLOPE = 1.5e3          # V/s, the slow sweeps
DROP = (1.1 - 0.66) / 5e-6
V_FALL, V_RISE = 0.84, 0.91   # static thresholds of the synthetic monitor
LAG = 2e-6             # the synthetic monitor decides this long after VDD crosses a threshold
P0 = 30e-6             # period at and above 0.85 V
KNEE, GAIN = 0.85, 0.5  # below KNEE the period grows by GAIN per volt, so it moves 1 % at 0.83 V
I_HIGH, I_LOW = 3e-9, 1e-9
STEP_V = SLOPE * P0    # the supply's move over one period on the slow sweep


def supply(points):
    """A piecewise-linear supply on the sample grid, from (time, volts) corners."""
    t = np.arange(0, points[-1][0] + STEP / 2, STEP)
    return t, np.interp(t, [p[0] for p in points], [p[1] for p in points])


def record(t, vdd, high_at_start=True, stop_below=None):
    """BIASOK with hysteresis and a lag, CLK with a period that grows below KNEE, and the current."""
    state = high_at_start
    wanted = np.empty(t.size, bool)
    for i, v in enumerate(vdd):
        if state and v < V_FALL:
            state = False
        elif not state and v > V_RISE:
            state = True
        wanted[i] = state
    lag = int(round(LAG / STEP))
    ok = np.concatenate((np.full(lag, wanted[0]), wanted[:-lag]))
    period = P0 * (1 + GAIN * np.maximum(0.0, KNEE - vdd))
    phase = np.cumsum(STEP / period)
    clk_high = (phase % 1.0) < 0.5
    if stop_below is not None:
        stopped = np.cumsum(vdd < stop_below) > 0
        clk_high = np.where(stopped, False, clk_high)
    return {"time": t, "v(vdd)": vdd, "v(clk)": np.where(clk_high, vdd, 0.0),
            "v(biasok)": np.where(ok, vdd, 0.0), "i(vmon)": np.where(ok, I_HIGH, I_LOW)}


def sweep_first():
    """The bench's order: slow fall to 0.66 V, slow rise to 1.1 V, fast drop."""
    t_low = 150e-6 + (1.2 - 0.66) / SLOPE
    t_back = t_low + (1.1 - 0.66) / SLOPE
    return supply([(0, 1.2), (150e-6, 1.2), (t_low, 0.66), (t_back, 1.1), (t_back + 5e-6, 1.1),
                   (t_back + 10e-6, 0.66), (t_back + 25e-6, 0.66)])


def drop_first():
    """The other order: fast drop, slow rise to 1.2 V, then the slow fall."""
    t_up = 40e-6 + (1.2 - 0.66) / SLOPE
    t_low = t_up + 150e-6 + (1.2 - 0.66) / SLOPE
    return supply([(0, 1.1), (10e-6, 1.1), (15e-6, 0.66), (40e-6, 0.66), (t_up, 1.2), (t_up + 150e-6, 1.2),
                   (t_low, 0.66), (t_low + 20e-6, 0.66)])


def as_dict(figures):
    return dict(figures)


def test_known_sweep():
    f = as_dict(monitor.figures(record(*sweep_first()))[0])
    # BIASOK falls and rises LAG after the threshold, while the supply moves by LAG * SLOPE
    assert f["vok_fall_v"] == pytest.approx(V_FALL - LAG * SLOPE, abs=1e-3)
    assert f["vok_rise_v"] == pytest.approx(V_RISE + LAG * SLOPE, abs=1e-3)
    assert f["hysteresis_mv"] == pytest.approx((V_RISE - V_FALL + 2 * LAG * SLOPE) * 1e3, abs=1.5)
    # on the drop the supply passes V_FALL and then the measured, lower, VOK within a few ns
    assert f["delay_us"] == pytest.approx(LAG * 1e6 - (LAG * SLOPE) / DROP * 1e6, abs=0.05)
    assert f["period_ref_us"] == pytest.approx(P0 * 1e6, rel=1e-3)
    # The period moves 1 % at KNEE - 0.01 / GAIN = 0.83 V. Each period averages the supply over 45 mV
    # and the post interpolates between two of them, across the knee, so a third of that step is allowed.
    assert f["period_1pct_v"] == pytest.approx(KNEE - 0.01 / GAIN, abs=STEP_V / 3)
    assert f["vok_margin_mv"] == pytest.approx((f["vok_fall_v"] - f["period_1pct_v"]) * 1e3)
    assert f["monitor_na"] == pytest.approx(I_HIGH * 1e9, rel=1e-3)


def test_crossings_in_both_orders():
    a = as_dict(monitor.figures(record(*sweep_first()))[0])
    b = as_dict(monitor.figures(record(*drop_first()))[0])
    for name in ("vok_fall_v", "vok_rise_v", "hysteresis_mv", "period_1pct_v"):
        tolerance = STEP_V / 3 if name == "period_1pct_v" else 2e-3 if name.endswith("_v") else 2.0
        assert b[name] == pytest.approx(a[name], abs=tolerance), name
    assert b["delay_us"] == pytest.approx(a["delay_us"], abs=0.05)


def test_record_that_never_crosses_fails():
    """BIASOK that ignores the supply gives no VOK, and a margin bound that fails the row."""
    t, vdd = sweep_first()
    d = record(t, vdd)
    d["v(biasok)"] = vdd.copy()
    figures, missing = monitor.figures(d)
    f = as_dict(figures)
    assert not {"vok_fall_v", "vok_rise_v", "hysteresis_mv", "delay_us", "monitor_na"} & set(f)
    assert any("falls 0 times" in reason for reason in missing)
    # the falling VOK lies below the sweep's bottom, 0.66 V, and the period moved 1 % at 0.83 V
    assert f["vok_margin_mv"] == pytest.approx((0.66 - f["period_1pct_v"]) * 1e3, abs=1.0)
    assert f["vok_margin_mv"] < 20


def test_biasok_that_chatters_on_the_sweep_fails():
    t, vdd = sweep_first()
    d = record(t, vdd)
    i = np.searchsorted(t, 200e-6)
    d["v(biasok)"][i:i + 20] = 0.0   # a 2 us drop of BIASOK while the supply is still at 1.13 V
    with pytest.raises(MeasureError, match="falls 2"):
        monitor.figures(d)


def test_period_within_the_move_gives_the_lowest_supply_as_a_bound():
    t, vdd = sweep_first()
    d = record(t, vdd)
    # a clock whose period never moves
    d["v(clk)"] = np.where((np.cumsum(np.full(t.size, STEP / P0)) % 1.0) < 0.5, vdd, 0.0)
    f = as_dict(monitor.figures(d)[0])
    assert "period_1pct_v" not in f
    # the last whole period on the sweep ends before the turn at 0.66 V, two supply steps above it
    assert 0.66 < f["period_lowest_v"] < 0.66 + 2 * STEP_V
    assert f["vok_margin_mv"] == pytest.approx((f["vok_fall_v"] - f["period_lowest_v"]) * 1e3)


def test_clock_that_stops_on_the_sweep_counts_as_moved_where_it_was_last_read():
    t, vdd = sweep_first()
    d = record(t, vdd, stop_below=0.95)
    d["v(clk)"] = np.where(d["time"] < 150e-6 + (1.2 - 0.95) / SLOPE,
                           np.where((np.cumsum(np.full(t.size, STEP / P0)) % 1.0) < 0.5, vdd, 0.0), 0.0)
    f = as_dict(monitor.figures(d)[0])
    assert f["period_1pct_v"] > 0.95
    assert f["vok_margin_mv"] < 0


def test_post_reads_the_bench_file(tmp_path, monkeypatch):
    d = record(*sweep_first())
    names = monitor.VECTORS
    rows = np.column_stack([d[n] for n in names])
    np.savetxt(tmp_path / post.MONITOR_FILE, rows, header=" ".join(names), comments=" ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = as_dict(post.monitor())
    assert set(figures) >= {"vok_fall_v", "vok_rise_v", "hysteresis_mv", "delay_us", "vok_margin_mv", "monitor_na"}


def test_review_reads_the_crossings_of_a_bias_only_record(tmp_path):
    from plavon import review_monitor
    t, vdd = supply([(0, 1.2), (60e-6, 1.2), (60e-6 + 0.5 / SLOPE, 0.7), (60e-6 + 0.9 / SLOPE, 1.1),
                     (70e-6 + 0.9 / SLOPE, 1.1)])
    d = record(t, vdd)
    np.savetxt(tmp_path / review_monitor.RECORD, np.column_stack([t, vdd, d["v(biasok)"]]),
               header="time v(vdd) v(biasok)", comments="")
    f = review_monitor.figures(tmp_path)
    assert f["vok_fall_v"] == pytest.approx(V_FALL - LAG * SLOPE, abs=1e-3)
    assert f["vok_rise_v"] == pytest.approx(V_RISE + LAG * SLOPE, abs=1e-3)


def test_biasok_rising_just_after_the_power_up_ramp_is_not_on_the_sweep():
    """BIASOK that rises 5 us after a 5 us power-up ramp has the ramp in one half-window only."""
    t, vdd = supply([(0, 0.0), (5e-6, 1.2), (150e-6, 1.2), (150e-6 + 0.54 / SLOPE, 0.66),
                     (150e-6 + 0.98 / SLOPE, 1.1), (155e-6 + 0.98 / SLOPE, 1.1), (160e-6 + 0.98 / SLOPE, 0.66),
                     (175e-6 + 0.98 / SLOPE, 0.66)])
    d = record(t, vdd, high_at_start=False)
    late = t < 10e-6
    d["v(biasok)"] = np.where(late, 0.0, d["v(biasok)"])
    f = as_dict(monitor.figures(d)[0])
    assert f["vok_rise_v"] == pytest.approx(V_RISE + LAG * SLOPE, abs=1e-3)
