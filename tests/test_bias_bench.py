import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from plavon import bias_bench
from plavon.bias_bench import (BenchError, NoFigure, check_operating_point, check_ramp, fill, insert_probe, largest,
                               loop_files, read_loop, return_ratio, run_ngspice, settling_time, startup, window_average,
                               worst_state)
from plavon.measure import MeasureError

CASES = Path(__file__).parent / "cases"
KNOWN_LOOP = (CASES / "bias_loop_known.sp").read_text()
PROBE_CELL = (CASES / "bias_probe.spice").read_text()
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# known loop: T = g1 * g2 * rc * (ra || rb) / (1 + j f / 1 kHz)

def known_loop(tmp_path, g2):
    assert "g2=0.2m" in KNOWN_LOOP
    deck = KNOWN_LOOP.replace("g2=0.2m", f"g2={g2}")
    run_ngspice(deck, tmp_path, "known")
    return read_loop(tmp_path)


@needs_ngspice
def test_known_negative_feedback(tmp_path):
    frequency, ratio = known_loop(tmp_path, "0.2m")
    assert ratio[0] == pytest.approx(2.0, rel=1e-3)
    pole = np.argmin(np.abs(frequency - 1e3))
    assert ratio[pole] == pytest.approx(1 - 1j, rel=1e-3)
    # a loop gain of 2 must not read as 0.5, nor as the single-injection value of 5
    assert largest(ratio) == pytest.approx(2.0, rel=1e-3)


@needs_ngspice
def test_known_positive_feedback(tmp_path):
    frequency, ratio = known_loop(tmp_path, "-0.05m")
    assert ratio[0] == pytest.approx(-0.5, rel=1e-3)
    assert largest(ratio) == pytest.approx(0.5, rel=1e-3)


def test_return_ratio_unilateral():
    # gate side load yb, driving side ya, forward transconductance gm from the gate side into the driver
    ya, yb, gm = 1 / 3e3, 1 / 1e3, -2e-3
    v1 = ya / (ya + yb - gm)
    i1 = -yb * v1
    v2 = 1 / (ya + yb - gm)
    i2 = -(gm - ya) * v2
    assert return_ratio(v1, i1, v2, i2) == pytest.approx(-gm / (ya + yb))


def test_largest_in_both_orders():
    values = np.array([0.3, -0.9j, 0.5 + 0.1j, -0.2])
    assert largest(values) == pytest.approx(0.9)
    assert largest(values[::-1]) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        largest([])
    with pytest.raises(MeasureError):
        largest([0.1, np.nan])


def write_loop_files(folder, frequency, runs, state=""):
    for name, (v, i) in zip(loop_files(state), runs):
        rows = np.column_stack([frequency, v.real, v.imag, i.real, i.imag])
        np.savetxt(folder / name, rows, fmt="%.12e", header=" ".join(bias_bench.LOOP_COLUMNS), comments="")


def test_read_loop_failures(tmp_path):
    frequency = np.array([1.0, 10.0, 100.0])
    ones = np.ones(3, dtype=complex)
    with pytest.raises(MeasureError):
        read_loop(tmp_path)
    write_loop_files(tmp_path, frequency, [(ones, ones), (ones, ones)])
    (tmp_path / loop_files()[1]).write_text("frequency v_re v_im i_re i_im\n1 2 3 4\n")
    with pytest.raises(MeasureError):
        read_loop(tmp_path)
    write_loop_files(tmp_path, frequency, [(ones, ones), (ones, ones)])
    other = (tmp_path / loop_files()[1]).read_text().replace("1.000000000000e+01", "2.000000000000e+01", 1)
    (tmp_path / loop_files()[1]).write_text(other)
    with pytest.raises(MeasureError, match="different frequencies"):
        read_loop(tmp_path)


def test_read_loop_by_state(tmp_path):
    frequency = np.array([1.0, 10.0, 100.0])
    ones = np.ones(3, dtype=complex)
    write_loop_files(tmp_path, frequency, [(ones, ones), (3 * ones, 2 * ones)], "ramp")
    assert loop_files("ramp") == ("loop_v_ramp.txt", "loop_i_ramp.txt")
    _, ratio = read_loop(tmp_path, "ramp")
    assert ratio == pytest.approx(-1.25 * np.ones(3))
    with pytest.raises(MeasureError):
        read_loop(tmp_path, "reset")


def test_worst_state_in_both_orders():
    assert worst_state({"reset": 0.51, "ramp": 0.72}) == ("ramp", 0.72)
    assert worst_state({"ramp": 0.72, "reset": 0.51}) == ("ramp", 0.72)
    assert worst_state({"reset": 0.72, "ramp": 0.51}) == ("reset", 0.72)
    assert worst_state({"ramp": 0.51, "reset": 0.72}) == ("reset", 0.72)
    with pytest.raises(MeasureError):
        worst_state({})
    with pytest.raises(MeasureError):
        worst_state({"reset": 0.5, "ramp": math.nan})


# operating point of the loop deck

def test_operating_point_check():
    check_operating_point(60e-9, 61e-9)
    check_operating_point(61e-9, 60e-9)
    with pytest.raises(NoFigure):
        check_operating_point(6e-9, 60e-9)
    with pytest.raises(NoFigure):
        check_operating_point(60e-9, 6e-9)
    with pytest.raises(NoFigure):
        check_operating_point(60e-9, 0.0)
    with pytest.raises(NoFigure, match="no DC solution in the ramp state"):
        check_operating_point(60e-9, 60e-9, "ramp", solved=False)


def test_ramp_check():
    check_ramp(0.1, 0.22)
    with pytest.raises(NoFigure):
        check_ramp(0.22, 0.1)
    with pytest.raises(NoFigure):
        check_ramp(0.23, 0.22)
    with pytest.raises(NoFigure):
        check_ramp(-0.01, 0.22)


def test_transient_stand_in_is_seen():
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert bias_bench.TRANSIENT_OP.search(log)
    assert not bias_bench.TRANSIENT_OP.search("Note: Dynamic gmin stepping completed\n")


# decks

def test_decks_fill_completely():
    names = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "ROOT": "r", "LOOP_NETLIST": "l", "NODESET": "",
             "CORE_STATE": 0, "STATE": "ramp", "STATE_TIME": bias_bench.STATE_TIME}
    for deck in (bias_bench.STARTUP_DECK, bias_bench.STATE_DECK, bias_bench.LOOP_DECK):
        assert "$" not in fill(deck.read_text(), names)
    state = fill(bias_bench.STATE_DECK.read_text(), names)
    assert "bias_loop_state_ramp.txt" in state and f"tran 100n {bias_bench.STATE_TIME} " in state
    with pytest.raises(BenchError, match="NODESET"):
        fill(bias_bench.LOOP_DECK.read_text(), {key: value for key, value in names.items() if key != "NODESET"})


# loop probe

def test_probe_moves_only_mp2_gates():
    probed = insert_probe(PROBE_CELL)
    bias, other = probed.split(".subckt plavon_other")
    assert "XMP2_0 M2 pb_loop VDD VDD" in bias and "XMP2_1 M2 pb_loop VDD VDD" in bias
    assert "XMP1_0 M1 PB VDD VDD" in bias and "XMP3 VCG PB VDD VDD" in bias
    assert "XMP2_0 OUT PB VDD VDD" in other
    lines = bias.strip().split("\n")
    assert lines[-3:] == ["vloop pb_loop PB dc 0 ac {loop_v}", "iloop 0 pb_loop dc 0 ac {loop_i}", ".ends"]


def test_probe_refuses_other_netlists():
    with pytest.raises(BenchError, match="no subcircuit"):
        insert_probe(PROBE_CELL.replace("plavon_bias", "plavon_bias2"))
    with pytest.raises(BenchError, match="no MP2"):
        insert_probe(PROBE_CELL.replace("XMP2_0 M2", "XMQ2_0 M2").replace("XMP2_1 M2", "XMQ2_1 M2"))
    with pytest.raises(BenchError, match="no gate on PB"):
        insert_probe(PROBE_CELL.replace("XMP2_1 M2 PB", "XMP2_1 M2 PC"))


# start-up

TAU = 20e-6
T_ON = 12e-6  # current starts after the supply ramp of 10 us to 1.2 V, which crosses 1.08 V at 9 us
I_FINAL = 60e-9


def bias_record(t_end=400e-6, ripple=0.3, drift=0.0):
    t = np.linspace(0, t_end, 40001)
    vdd = np.minimum(t / 10e-6, 1.0) * 1.2
    settle = np.where(t > T_ON, 1 - np.exp(-(t - T_ON) / TAU), 0.0)
    # comparator kicks at the clock rate, averaging to zero over a window
    kick = ripple * np.sin(2 * np.pi * t / bias_bench.WINDOW)
    current = I_FINAL * (settle + kick * (t > T_ON) + drift * t / t_end)
    return {"time": t, "v(vdd)": vdd, "i(vsense)": current}


def test_startup_known_answer():
    startup_us = startup(bias_record(), I_FINAL)
    # the centred window average of the exponential is 1 - exp(-(c - T_ON) / TAU) * sinh(x) / x
    x = bias_bench.WINDOW / (2 * TAU)
    expected = T_ON + TAU * np.log(np.sinh(x) / x / bias_bench.BAND) - 9e-6
    assert startup_us == pytest.approx(expected * 1e6, abs=0.3)


def test_startup_at_lowest_supply():
    # a 1.08 V supply behind its source resistance stays 20 uV short of 1.08 V
    low = bias_record()
    low["v(vdd)"] = np.minimum(low["time"] / 10e-6, 1.0) * (1.08 - 20e-6)
    nominal = startup(bias_record(), I_FINAL)
    assert startup(low, I_FINAL) == pytest.approx(nominal - 1.0, abs=0.05)
    low["v(vdd)"] = np.minimum(low["time"] / 10e-6, 1.0) * (1.08 - 2e-3)
    with pytest.raises(MeasureError, match="v\\(vdd\\)"):
        startup(low, I_FINAL)


def test_startup_twice_as_slow():
    slow = bias_record()
    t = slow["time"]
    slow["i(vsense)"] = I_FINAL * np.where(t > T_ON, 1 - np.exp(-(t - T_ON) / (2 * TAU)), 0.0)
    assert startup(slow, I_FINAL) > startup(bias_record(), I_FINAL) + 50


def test_late_start_fails_in_the_record():
    # settles near 290 us, inside the 500 us limit but past the end of a 200 us record
    late = bias_record(t_end=400e-6)
    t = late["time"]
    late["i(vsense)"] = I_FINAL * np.where(t > T_ON, 1 - np.exp(-(t - T_ON) / 60e-6), 0.0)
    assert 250 < startup(late, I_FINAL) < 320
    short = {name: values[t <= 200e-6] for name, values in late.items()}
    with pytest.raises(NoFigure, match="end of the record"):
        startup(short, I_FINAL)


def test_slow_creep_is_not_settled():
    # 2 % short at the end, though flat within 1 % over the last two windows
    creep = bias_record()
    t = creep["time"]
    creep["i(vsense)"] = I_FINAL * np.where(t > T_ON, 1 - np.exp(-(t - T_ON) / 100e-6), 0.0)
    with pytest.raises(NoFigure, match="end of the record"):
        startup(creep, I_FINAL)


def test_startup_failures():
    with pytest.raises(MeasureError, match="end of the record"):
        startup(bias_record(), 1.05 * I_FINAL)
    with pytest.raises(MeasureError, match="end of the record"):
        startup(bias_record(drift=0.05), I_FINAL)
    record = bias_record()
    record["v(vdd)"] = record["v(vdd)"] * 0.85
    with pytest.raises(MeasureError, match="v\\(vdd\\)"):
        startup(record, I_FINAL)
    with pytest.raises(MeasureError):
        startup(bias_record(t_end=40e-6), I_FINAL)
    with pytest.raises(MeasureError):
        startup(bias_record(), 0.0)


def test_window_and_band_helpers():
    t = np.linspace(0, 10, 1001)
    centres, averages = window_average(t, 2 * t, 2.0, 0.5)
    assert averages == pytest.approx(2 * centres)
    y = np.array([0.0, 0.5, 0.98, 1.0, 1.0])
    assert settling_time(np.arange(5.0), y, 1.0, band=0.01) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        settling_time(np.arange(5.0), np.ones(5), 1.0)


# failing simulations

@needs_ngspice
def test_ngspice_failure_raises(tmp_path):
    with pytest.raises(BenchError):
        run_ngspice("* broken\n.include no_such_file.spice\nr1 a 0 1k\n.op\n.end\n", tmp_path, "broken")


@needs_ngspice
def test_main_fails_without_figures(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert bias_bench.main() != 0
    assert capsys.readouterr().out == ""


def test_main_needs_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bias_bench.main() != 0
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
