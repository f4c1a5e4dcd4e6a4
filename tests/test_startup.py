from pathlib import Path

import numpy as np
import pytest

from plavon import post
from plavon.measure import MeasureError, first_settled_edge, half_periods, load_wrdata, ready_cycle

CASES = Path(__file__).parent / "cases" / "startup"
US = 1e-6
LOW, HIGH = 0.108, 0.972
T_UP = 9 * US  # the cases' supply crosses 1.08 V here


def read_case(name, folder):
    """A typed case without its comment line, as ngspice would have written it."""
    lines = (CASES / name).read_text().splitlines()
    path = Path(folder) / name
    path.write_text("\n".join(line for line in lines if not line.startswith("#")) + "\n")
    return path


def measured(name, tmp_path, start=T_UP):
    d = load_wrdata(read_case(name, tmp_path), ["time", "v(vdd)", "v(clk)"])
    return first_settled_edge(d["time"], d["v(clk)"], LOW, HIGH, start)


def square(lengths, first=12 * US, end=None):
    """Ideal CLK with 1 ns edges: phases of the given lengths from a first rise at first."""
    times = first + np.concatenate(([0.0], np.cumsum(lengths)))
    end = end or times[-1] + 0.5 * lengths[-1]
    t, v, level = [0.0], [0.0], 1.2
    for edge in times:
        t += [edge - 0.5e-9, edge + 0.5e-9]
        v += [1.2 - level, level]
        level = 1.2 - level
    t.append(end)
    v.append(v[-1])
    return np.array(t), np.array(v)


# measurement

def test_clean_start_known_answer(tmp_path):
    edge, settled = measured("clean.txt", tmp_path)
    assert edge == pytest.approx(12 * US, abs=1e-9)
    assert settled == pytest.approx(15 * US, rel=1e-6)


def test_runt_high_phase_moves_the_edge(tmp_path):
    # high 11.4 us from 12 us, low 14.8 us, so the next rising edge is at 38.2 us
    edge, _ = measured("runt_high.txt", tmp_path)
    assert edge == pytest.approx(38.2 * US, abs=1e-9)


def test_runt_low_phase_moves_the_edge(tmp_path):
    # high 15.2 us from 12 us, then low 11.1 us, so the next rising edge is at 38.3 us
    edge, _ = measured("runt_low.txt", tmp_path)
    assert edge == pytest.approx(38.3 * US, abs=1e-9)


@pytest.mark.parametrize("case, message", [("stuck.txt", "need 5"), ("stopped.txt", "need 5"),
                                           ("died.txt", "stopped")])
def test_clock_that_stops_fails(tmp_path, case, message):
    with pytest.raises(MeasureError, match=message):
        measured(case, tmp_path)


def test_edge_before_start_does_not_count(tmp_path):
    # with the supply up only at 20 us, the first rise at 12 us is too early
    edge, _ = measured("clean.txt", tmp_path, start=20 * US)
    assert edge == pytest.approx(42.0 * US, abs=1e-9)


def test_band_edge_in_both_directions():
    # the second phase off by 9 % counts as settled, by 11 % it does not, long or short
    for factor, first in [(0.91, 12), (1.09, 12), (0.89, 12 + 30 - 1.65), (1.11, 12 + 30 + 1.65)]:
        lengths = [15 * US, 15 * factor * US] + [15 * US] * 10
        t, v = square(lengths)
        edge, _ = first_settled_edge(t, v, LOW, HIGH, T_UP)
        assert edge == pytest.approx(first * US, abs=1e-8), factor


def test_factor_two_period_is_not_settled():
    # a clock that runs at half speed to the end: the last half-periods set the settled value
    t, v = square([15 * US] * 4 + [30 * US] * 6)
    edge, settled = first_settled_edge(t, v, LOW, HIGH, T_UP)
    assert settled == pytest.approx(30 * US, rel=1e-6)
    assert edge == pytest.approx(12 * US + 4 * 15 * US, abs=1e-8)


def test_duty_cycle_error_is_settled():
    # high and low phases 3 % apart, as at ff, still make a settled clock
    t, v = square([15.45 * US, 14.55 * US] * 6)
    edge, settled = first_settled_edge(t, v, LOW, HIGH, T_UP)
    assert edge == pytest.approx(12 * US, abs=1e-8)
    assert settled == pytest.approx(15 * US, rel=1e-6)


def test_unsettled_end_fails():
    t, v = square([15 * US * 1.03 ** k for k in range(12)])
    with pytest.raises(MeasureError, match="not settled"):
        first_settled_edge(t, v, LOW, HIGH, T_UP)


def test_no_rising_edge_left_fails():
    # only the last four half-periods are settled, and they start on a falling edge
    t, v = square([20 * US] * 7 + [15 * US] * 4)
    with pytest.raises(MeasureError, match="no full-swing rising edge"):
        first_settled_edge(t, v, LOW, HIGH, T_UP)


def test_half_periods_alternate():
    t, v = square([15 * US, 14 * US, 16 * US])
    times, rising = half_periods(t, v, LOW, HIGH)
    assert list(rising) == [True, False, True, False]
    assert np.diff(times) == pytest.approx([15 * US, 14 * US, 16 * US], abs=1e-9)


# READY cycle

def cycle_of(name, tmp_path):
    d = load_wrdata(read_case(name, tmp_path), post.STARTUP_VECTORS)
    return ready_cycle(d["time"], d["v(vdd)"], d["v(clk)"], d["v(xdut.biasok)"], d["v(ready)"])


@pytest.mark.parametrize("case, count", [("clean.txt", 8), ("runt_high.txt", 8), ("ready_seventh.txt", 7)])
def test_ready_cycle_known_answer(tmp_path, case, count):
    assert cycle_of(case, tmp_path) == count


def test_ready_cycle_counts_from_the_last_biasok_rise(tmp_path):
    # BIASOK low again from 50 to 60 us: the CLK edges at 12 and 42 us no longer count
    d = load_wrdata(read_case("clean.txt", tmp_path), post.STARTUP_VECTORS)
    t, biasok = d["time"], d["v(xdut.biasok)"].copy()
    t = np.union1d(t, [50 * US, 60 * US])
    columns = {name: np.interp(t, d["time"], d[name]) for name in post.STARTUP_VECTORS[1:]}
    columns["v(xdut.biasok)"][(t > 50 * US) & (t < 60 * US)] = 0.0
    assert ready_cycle(t, *(columns[name] for name in post.STARTUP_VECTORS[1:])) == 6


def test_ready_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError, match="READY low"):
        cycle_of("ready_never.txt", tmp_path)


# post

def startup_folder(tmp_path, fast, slow):
    for ramp, case in (("ramp_10us", fast), ("ramp_1ms", slow)):
        path = read_case(case, tmp_path)
        path.rename(tmp_path / post.STARTUP_FILES[ramp])


def figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.strip().splitlines())}


def post_startup(tmp_path, monkeypatch, fast, slow):
    startup_folder(tmp_path, fast, slow)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return post.main(["startup"])


@pytest.mark.parametrize("fast, slow", [("clean.txt", "runt_high.txt"), ("runt_high.txt", "clean.txt")])
def test_post_startup_takes_the_later_ramp(tmp_path, monkeypatch, capsys, fast, slow):
    assert post_startup(tmp_path, monkeypatch, fast, slow) == 0
    got = figures(capsys.readouterr().out)
    expected = {"clean.txt": 3.0, "runt_high.txt": 29.2}
    assert got["first_edge_ramp_10us_us"] == pytest.approx(expected[fast], abs=1e-3)
    assert got["first_edge_ramp_1ms_us"] == pytest.approx(expected[slow], abs=1e-3)
    assert got["first_edge_us"] == pytest.approx(29.2, abs=1e-3)
    assert got["ready_cycle_ramp_10us"] == got["ready_cycle_ramp_1ms"] == got["ready_cycle"] == 8


@pytest.mark.parametrize("fast, slow", [("clean.txt", "ready_seventh.txt"), ("ready_seventh.txt", "clean.txt")])
def test_post_ready_cycle_takes_the_worse_ramp(tmp_path, monkeypatch, capsys, fast, slow):
    assert post_startup(tmp_path, monkeypatch, fast, slow) == 0
    got = figures(capsys.readouterr().out)
    assert got["ready_cycle"] == 7
    assert got["first_edge_us"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("case, message", [("ready_never.txt", "READY low"), ("no_ready.txt", "no vector 'v(ready)'")])
def test_post_ready_cycle_fails(tmp_path, monkeypatch, capsys, case, message):
    assert post_startup(tmp_path, monkeypatch, "clean.txt", case) != 0
    err = capsys.readouterr().err
    assert message in err and post.STARTUP_FILES["ramp_1ms"] in err


def test_post_startup_at_minimum_supply(tmp_path, monkeypatch, capsys):
    # at a corner whose supply is 1.08 V the start is where it comes within 2 mV of it
    for name in post.STARTUP_FILES.values():
        d = load_wrdata(read_case("clean.txt", tmp_path), post.STARTUP_VECTORS)
        d["v(vdd)"] *= 0.9
        rows = np.column_stack([d[vector] for vector in post.STARTUP_VECTORS])
        np.savetxt(tmp_path / name, rows, header=" ".join(post.STARTUP_VECTORS), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert post.main(["startup"]) == 0
    expected = 12 - 10 * 1.078 / 1.08
    assert figures(capsys.readouterr().out)["first_edge_us"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("fast, slow", [("clean.txt", "died.txt"), ("died.txt", "clean.txt")])
def test_post_startup_fails_on_either_ramp(tmp_path, monkeypatch, capsys, fast, slow):
    assert post_startup(tmp_path, monkeypatch, fast, slow) != 0
    assert "stopped" in capsys.readouterr().err


@pytest.mark.parametrize("content", [None, "", "time v(vdd) v(clk) v(xdut.biasok) v(ready)\n0 0 0 0 0\n1e-6 0.5 x 0 0\n2e-6 1.2 0 1.2 0\n"])
def test_post_startup_missing_or_garbled(tmp_path, monkeypatch, capsys, content):
    startup_folder(tmp_path, "clean.txt", "clean.txt")
    target = tmp_path / post.STARTUP_FILES["ramp_1ms"]
    if content is None:
        target.unlink()
    else:
        target.write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["startup"]) != 0
    assert post.STARTUP_FILES["ramp_1ms"] in capsys.readouterr().err


# periods after READY

def test_ready_period_error_known_answer(tmp_path, monkeypatch, capsys):
    clean = load_wrdata(read_case("clean.txt", tmp_path), post.STARTUP_VECTORS)
    assert post.ready_period_error_pct(clean, "clean") == pytest.approx(0.0, abs=1e-3)
    # the period from the ninth rising edge, the first after READY's rise, is 2 % long
    long = load_wrdata(read_case("ready_long_period.txt", tmp_path), post.STARTUP_VECTORS)
    assert post.ready_period_error_pct(long, "long") == pytest.approx(2.0, abs=0.01)
    assert post_startup(tmp_path, monkeypatch, "clean.txt", "ready_long_period.txt") == 0
    got = figures(capsys.readouterr().out)
    assert got["ready_period_error_ramp_10us_pct"] == pytest.approx(0.0, abs=1e-3)
    assert got["ready_period_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_ready_period_error_fails_without_settled_periods_after_a_move(tmp_path):
    """A record that ends one period after a moved period has no settled period to hold it against."""
    d = load_wrdata(read_case("clean.txt", tmp_path), post.STARTUP_VECTORS)
    t = d["time"]
    ready_up = float(t[np.argmax(d["v(ready)"] > 0.6)])
    rises = t[1:][(d["v(clk)"][1:] > 0.6) & (d["v(clk)"][:-1] <= 0.6)]
    edge = rises[rises < ready_up][-1]
    # stretch the period that starts at READY's edge by 1 %
    a, b = edge, rises[rises > ready_up][0]
    stretched = dict(d, time=t + 0.3e-6 * np.clip((t - a) / (b - a), 0.0, 1.0))
    with pytest.raises(MeasureError, match="agree"):
        post.ready_period_error_pct(stretched, "stretched")
