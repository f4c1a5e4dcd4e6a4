from pathlib import Path

import numpy as np
import pytest

from plavon import review_enable as review
from plavon.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
US = 1e-6
REF = {"period": 30 * US, "width": 14 * US, "current": 100e-9}


def read_case(name, tmp_path):
    """A typed case without its comment lines, as ngspice would have written it."""
    text = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(line for line in text if not line.startswith("#")) + "\n")
    return review.load_record(path)


def checked(check, data):
    result = review.Result("case", "tt", "synthetic")
    check(result, data, VDD, REF)
    return result, {label: value for label, value, _, _ in result.figures}


def bump(data, name, t0, t1, value):
    """The case with name set to value over [t0, t1] in us, with 1 ns edges."""
    t = data["time"]
    edges = np.array([t0 * US - 1e-9, t0 * US, t1 * US, t1 * US + 1e-9])
    grid = np.union1d(t, edges)
    out = {key: np.interp(grid, t, column) for key, column in data.items()}
    out[name] = np.where((grid >= t0 * US) & (grid <= t1 * US), value, out[name])
    return out


def test_pulses_pair_rise_with_its_own_fall():
    t = np.array([0, 1.9, 2.1, 2.9, 3.1, 31.9, 32.1, 34.9, 35.1, 61.9, 62.1, 70]) * US
    clk = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD, VDD])
    rows = review.pulses(t, clk, VDD)
    # the last high phase has no fall in the record and is left out
    assert rows.shape == (2, 2)
    assert rows[:, 1] - rows[:, 0] == pytest.approx([1 * US, 3 * US], rel=1e-9)


def test_extremes_in_both_orders():
    t = np.arange(6.0)
    assert review.extremes(t, np.array([0, 5, 1, 1, 1, 0.0]), 0.5, 4.5) == (0.5, 5.0)
    assert review.extremes(t, np.array([0, 1, 1, 1, 5, 0.0]), 0.5, 4.5) == (0.5, 5.0)
    # the window ends are interpolated, so a peak just outside it counts only in part
    assert review.extremes(t, np.array([0, 0, 0, 0, 0, 4.0]), 0.0, 4.5)[1] == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        review.extremes(t, np.zeros(6), 3.0, 7.0)


def test_clock_after_longest_period_in_both_orders():
    def square(rises):
        bp = [(0.0, 0.0)]
        for rise in rises:
            bp += [(rise - 0.1, 0.0), (rise + 0.1, VDD), (rise + 9.9, VDD), (rise + 10.1, 0.0)]
        bp.append((rises[-1] + 20, 0.0))
        bt, bv = np.array(bp).T
        return bt * US, bv

    for rises, first in (([10, 60, 80, 100], 10), ([10, 30, 50, 100], 10)):
        t, clk = square(rises)
        clock = review.clock_after(t, clk, VDD, 5 * US)
        assert clock["first"] == pytest.approx(first * US)
        assert clock["cycles"] == 3
        assert clock["longest"] == pytest.approx(50 * US)
        assert clock["tail"] == pytest.approx(20 * US)
    with pytest.raises(MeasureError):
        review.clock_after(t, clk, VDD, 101 * US)


def test_high_case_known_answers(tmp_path):
    result, figures = checked(review.check_high, read_case("enable_high.txt", tmp_path))
    assert result.passed, result.failures
    assert figures["high phase when EN fell"] == pytest.approx(14.0, abs=1e-3)
    assert figures["normal high phase"] == pytest.approx(14.0, abs=1e-3)
    assert figures["supply current, disabled"] == pytest.approx(2.0, rel=1e-3)
    assert figures["VC1 peak while disabled"] == pytest.approx(5.0, rel=1e-3)
    assert figures["restart, EN rise to first CLK edge"] == pytest.approx(14.0, abs=1e-3)
    assert figures["after EN rose: full-swing cycles"] == 3


def test_high_case_cut_short(tmp_path):
    data = read_case("enable_high.txt", tmp_path)
    # CLK falls at 129.1 us instead of 136 us, about half the normal width
    data = bump(data, "v(clk)", 129.1, 136.1, 0.0)
    result, figures = checked(review.check_high, data)
    assert not result.passed
    assert figures["high phase when EN fell"] == pytest.approx(7.1, abs=0.01)


def test_high_case_current_stays_up(tmp_path):
    data = bump(read_case("enable_high.txt", tmp_path), "i(vsup)", 136, 177, -100e-9)
    result, figures = checked(review.check_high, data)
    assert not result.passed
    assert figures["supply current, disabled"] == pytest.approx(100.0, rel=1e-3)


def test_high_case_vc1_not_held(tmp_path):
    data = bump(read_case("enable_high.txt", tmp_path), "v(xdut.vc1)", 150, 160, 0.15)
    result, _ = checked(review.check_high, data)
    assert not result.passed


def test_high_case_en_outside_high_phase(tmp_path):
    data = read_case("enable_high.txt", tmp_path)
    # EN now falls at 140 us, in a low phase
    data = bump(data, "v(en)", 139.99, 176, 0.0)
    data = bump(data, "v(en)", 128.99, 139.98, VDD)
    with pytest.raises(MeasureError, match="outside every complete CLK high phase"):
        checked(review.check_high, data)


def test_low_case_known_answers(tmp_path):
    result, figures = checked(review.check_low, read_case("enable_low.txt", tmp_path))
    assert result.passed, result.failures
    assert figures["CLK peak while disabled"] == pytest.approx(0.0, abs=1e-9)
    assert figures["supply current, disabled"] == pytest.approx(2.0, rel=1e-3)
    assert figures["restart, EN rise to first CLK edge"] == pytest.approx(14.0, abs=1e-3)


def test_low_case_runt(tmp_path):
    # a partial swing to 0.2 V, below full swing but above 10 % of VDD
    data = bump(read_case("enable_low.txt", tmp_path), "v(clk)", 150, 151, 0.2)
    result, figures = checked(review.check_low, data)
    assert not result.passed
    assert figures["CLK peak while disabled"] == pytest.approx(0.2)


def test_low_case_clock_stops(tmp_path):
    data = bump(read_case("enable_low.txt", tmp_path), "v(clk)", 227, 305, 0.0)
    result, _ = checked(review.check_low, data)
    assert not result.passed


def test_late_case_known_answers(tmp_path):
    result, figures = checked(review.check_late, read_case("enable_late.txt", tmp_path))
    assert result.passed, result.failures
    assert figures["EN rise"] == pytest.approx(50.0, abs=0.01)
    assert figures["first full-swing CLK edge after EN rose"] == pytest.approx(10.0, abs=0.01)
    assert figures["supply current, disabled"] == pytest.approx(3.0, rel=1e-3)


def test_late_case_pulse_while_disabled(tmp_path):
    data = bump(read_case("enable_late.txt", tmp_path), "v(clk)", 10, 20, VDD)
    result, _ = checked(review.check_late, data)
    assert not result.passed
    assert any("with EN low" in fact for fact in result.facts)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        review.load_record(tmp_path / "absent.txt")
    lines = (CASES / "enable_late.txt").read_text().splitlines()
    garbled = [line for line in lines if not line.startswith("#")]
    garbled[5] = garbled[5].replace("0.4", "0.4x")
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(MeasureError):
        review.load_record(path)


def test_evaluate_fails_on_a_missing_record(tmp_path):
    plan = review.Plan("absent", "enable_late.sp", "no record", review.check_late, folder=tmp_path / "absent")
    result = review.evaluate(plan, VDD, REF)
    assert not result.passed


def test_late_case_short_high_phase_after_enable(tmp_path):
    # a 20 ns high phase right after EN rises, as a toggle on a bare reset would make
    data = bump(read_case("enable_late.txt", tmp_path), "v(clk)", 50.2, 50.22, VDD)
    result, figures = checked(review.check_late, data)
    assert not result.passed
    assert figures["after EN rose: shortest high phase"] == pytest.approx(0.02, abs=0.002)


def test_known_widths_pass_after_enable(tmp_path):
    _, figures = checked(review.check_late, read_case("enable_late.txt", tmp_path))
    assert figures["after EN rose: shortest high phase"] == pytest.approx(14.0, abs=1e-3)


def test_edges_placed_on_the_reference_clock():
    rows = np.array([[10, 24], [40, 54], [70, 84]]) * US
    plans = {plan.name: plan for plan in review.plans_after({"pulses": rows, "period": 30 * US})}
    # EN falls in the middle of the last high phase and of the low phase before it
    assert plans["high"].params["en_fall"] == pytest.approx(77 * US)
    assert plans["low"].params["en_fall"] == pytest.approx(62 * US)
    assert plans["high"].params["en_rise"] == pytest.approx(84 * US + review.OFF_TIME)
    assert plans["glitch_low"].params["en_fall"] == pytest.approx(24 * US + review.GLITCH_DELAY)
    assert plans["high"].stop == pytest.approx(plans["high"].params["en_rise"] + review.RESTART_PERIODS * 30 * US)
    assert not plans["glitch"].params and not plans["late"].params
    patch = review.deck_patch("enable_high.sp", plans["high"].params, plans["high"].stop)
    assert ".param en_fall=77.000u en_rise=124.000u" in patch.values()


def test_no_runs_leave_every_result_failed(tmp_path):
    results = review.collect(tmp_path)
    assert [r.name for r in results] == ["power", "vgload", "vgload", "vgload", "glitch", "glitch_low", "high",
                                         "low", "late"]
    assert not any(r.passed for r in results)
    assert "not judged" in results[1].failures[0]
