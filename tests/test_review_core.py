from pathlib import Path

import numpy as np
import pytest

from plavon import review_core
from plavon.measure import MeasureError, crossing, reset_windows, slope, tcmp
from plavon.review_core import capacitance, ramp_fits, share_pct, supply_shift, trip_point, vres

CASES = Path(__file__).parent / "cases" / "core_review"
VDD = 1.2
EDGE = 10e-9
SLOPE = 2e4          # V/s
VTRIP = 0.2321
DELAY = 300e-9       # CMP fall after VC1 passes VTRIP
RESIDUES = [60e-6, 30e-6, 45e-6]  # VC1 during the reset pulses, in order


def ramp_record(step=5e-9):
    """RST low from 10 to 30, 30.6 to 50.6 and 51.2 to 71.2 us, then high to 75 us. VC1 ramps at SLOPE
    from zero once RST is low and sits at a different residue during each reset pulse."""
    lows = [(10e-6, 30e-6), (30.6e-6, 50.6e-6), (51.2e-6, 71.2e-6)]
    t = np.arange(0, 75e-6, step)
    rst = np.full(t.size, VDD)
    vc1 = np.zeros(t.size)
    cmp = np.full(t.size, VDD)
    for k, (a, b) in enumerate(lows):
        rst = np.minimum(rst, np.interp(t, [a, a + EDGE, b - EDGE, b], [VDD, 0, 0, VDD], left=VDD, right=VDD))
        low = (t > a + EDGE) & (t < b)
        vc1[low] = SLOPE * (t[low] - a - EDGE)
        t_fall = a + EDGE + VTRIP / SLOPE + DELAY
        cmp = np.where(low, np.interp(t, [t_fall - EDGE, t_fall + EDGE], [VDD, 0]), cmp)
        pulse = (t >= b) & (t <= (lows[k + 1][0] + EDGE if k + 1 < len(lows) else t[-1]))
        vc1[pulse] = RESIDUES[k]
    return t, vc1, cmp, rst


def test_crossing_directions():
    t = np.linspace(0, 1, 101)
    v = np.where(t < 0.5, t, 1 - t)
    assert crossing(t, v, 0.25) == pytest.approx(0.25)
    assert crossing(t, 1 - v, 0.75, rising=False) == pytest.approx(0.25)


def test_slope_and_capacitance():
    t = np.linspace(0, 12e-6, 1201)
    v = 0.05 + 25e3 * t
    i = np.full(t.size, -1.0234e-12 * 25e3)
    assert slope(t, v, 3e-6, 9e-6) == pytest.approx(25e3, rel=1e-9)
    assert capacitance(t, v, i, 3e-6, 9e-6) == pytest.approx(1.0234e-12, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        capacitance(t, v, -i, 3e-6, 9e-6)
    with pytest.raises(MeasureError):
        capacitance(t, v[::-1].copy(), i, 3e-6, 9e-6)


def test_ramp_known_answer():
    t, vc1, cmp, rst = ramp_record()
    windows = reset_windows(t, rst, VDD)
    assert len(windows) == 2
    assert windows[0][0] == pytest.approx(30.6e-6 + EDGE / 2, abs=1e-10)
    fits = ramp_fits(t, vc1, rst, VDD, 0.23)
    assert [f["slope"] for f in fits] == pytest.approx([SLOPE, SLOPE], rel=1e-6)
    assert fits[0]["end"] - fits[0]["start"] == pytest.approx(0.8 * 0.23 / SLOPE, rel=1e-6)


def test_tcmp_known_answer_and_direction():
    t, vc1, cmp, rst = ramp_record()
    assert tcmp(t, vc1, cmp, rst, VDD, VTRIP, cmp_falls=True) == pytest.approx([DELAY, DELAY], abs=2e-9)
    # CMP never rises inside a ramp, so the wrong direction cannot be measured
    with pytest.raises(MeasureError):
        tcmp(t, vc1, cmp, rst, VDD, VTRIP, cmp_falls=False)


def test_vres_order():
    t, vc1, cmp, rst = ramp_record()
    assert vres(t, vc1, rst, VDD) == pytest.approx(RESIDUES[1:2], abs=1e-9)
    assert vres(t, vc1, rst, VDD, skip=0) == pytest.approx(RESIDUES[:2], abs=1e-9)


def test_too_few_ramps():
    t, vc1, cmp, rst = ramp_record()
    short = t < 52e-6
    with pytest.raises(MeasureError):
        ramp_fits(t[short], vc1[short], rst[short], VDD, 0.23)
    with pytest.raises(MeasureError):
        ramp_fits(t, vc1, rst, VDD, 0.6)


def sweep_record(falls=True):
    t = np.linspace(0, 600e-6, 60001)
    vb = np.full(t.size, 0.2273)
    vc1 = vb - 8e-3 + 40 * np.clip(t - 100e-6, 0, None)
    t_trip = 100e-6 + (VTRIP - 0.2273 + 8e-3) / 40
    step = np.interp(t, [t_trip - 1e-6, t_trip + 1e-6], [0, VDD])
    cmp = VDD - step if falls else step
    vb = vb + 1e-3 * ((t > t_trip) & (t < t_trip + 5e-6))
    x = 0.2 + 2 * (vc1 - 0.2)
    return t, vc1, cmp, vb, x


@pytest.mark.parametrize("falls", [True, False])
def test_trip_point(falls):
    t, vc1, cmp, vb, x = sweep_record(falls)
    trip = trip_point(t, vc1, cmp, vb, x, VDD, 100e-6)
    assert trip["vtrip"] == pytest.approx(VTRIP, abs=1e-6)
    assert trip["vb"] == pytest.approx(0.2273, abs=1e-9)
    assert trip["vx"] == pytest.approx(0.2 + 2 * (VTRIP - 0.2), abs=2e-6)
    assert trip["cmp_falls"] is falls


def test_trip_point_no_crossing():
    t, vc1, cmp, vb, x = sweep_record()
    with pytest.raises(MeasureError):
        trip_point(t, vc1, np.full(t.size, VDD), vb, x, VDD, 100e-6)


def test_share_and_shift():
    assert share_pct(1e-12, 0.3e-12, 0.23, 1e3, 12e-6) == pytest.approx(100 * 3.6e-15 / 0.23e-12)
    with pytest.raises(MeasureError):
        share_pct(1e-12, 0.3e-12, 0.0, 1e3, 12e-6)
    assert supply_shift({1.08: 2.0e-3, 1.2: 2.1e-3, 1.32: 2.5e-3}) == pytest.approx(0.5e-3)
    assert supply_shift({1.32: 2.0e-3, 1.2: 2.1e-3, 1.08: 2.5e-3}) == pytest.approx(-0.5e-3)
    with pytest.raises(MeasureError):
        supply_shift({1.2: 2e-3})


def test_trip_files():
    trip = review_core.measure_trip(CASES / "trip_good", VDD)
    assert trip["vtrip"] == pytest.approx(0.2295, abs=1e-6)
    assert trip["cmp_falls"] is True
    for name in ("trip_flat", "trip_garbled", "no_such_run"):
        with pytest.raises(MeasureError):
            review_core.measure_trip(CASES / name, VDD)


def test_unsettled_bias():
    t, vc1, cmp, vb, x = sweep_record()
    rising = vb * (1 + 0.02 * (t - 100e-6) / 500e-6)
    with pytest.raises(MeasureError):
        trip_point(t, vc1, cmp, rising, x, VDD, 100e-6)
    with pytest.raises(MeasureError):
        trip_point(t, vc1, cmp, 0 * vb, x, VDD, 100e-6)


def test_no_cmp_load(monkeypatch):
    netlist = CASES / "netlist" / "build" / "schematic" / "plavon_core.spice"
    monkeypatch.setattr(review_core, "ROOT", CASES / "netlist")
    patch = review_core.no_cmp_load(netlist)
    assert patch[review_core.CORE_LINE].splitlines() == [
        "xcmp vdd 0 vg pc vc1 rst cmp vdd plavon_cmp",
        "xtiming vdd 0 pb pc rst vc1 plavon_timing",
        "xleak vdd 0 vc1 sw plavon_lcbc"]
    assert patch["v(xcore.xlcbc.vc2)"] == "v(xleak.vc2)"
    monkeypatch.setattr(review_core, "ROOT", CASES / "no_such_tree")
    with pytest.raises(MeasureError):
        review_core.no_cmp_load(CASES / "no_such_tree" / "plavon_core.spice")


def test_corners_without_runs_are_not_measured(tmp_path):
    (tmp_path / "spec" / "core" / "tt").mkdir(parents=True)
    results = review_core.collect(tmp_path)
    assert set(results["failed"]) == set(review_core.CORNERS)
    assert "cap_0C" in results["failed"]["tt"]
    assert "no run of core at ss_1p08V_0C" in results["failed"]["ss_1p08V_0C"]
    assert review_core.tables(results)[0][3] == []
