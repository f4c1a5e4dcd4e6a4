import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from plavon import review_jitter
from plavon.measure import MeasureError
from plavon.review_jitter import (BOLTZMANN, CHARGE, band_power, band_rms, check_solver, comparator_noise,
                                  measure_noise, mos_ratio, period_jitter, printed, ramp_charge, resistor_ratio,
                                  timing)

CASES = Path(__file__).parent / "cases" / "jitter_review"
SWEEP = np.logspace(0, 8, 161)


def near(value, expected, rel=1e-9):
    # pytest.approx alone adds an absolute tolerance of 1e-12, which passes any two of these small figures
    return value == pytest.approx(expected, rel=rel, abs=0)


# band integrals

def test_white_band():
    density = np.full(SWEEP.size, 400e-9)
    assert near(band_power(SWEEP, density), 400e-9 ** 2 * (1e8 - 1))
    assert near(band_rms(SWEEP, density, 1e6), 400e-9 * math.sqrt(1e6 - 1))


def test_flicker_band():
    density = np.sqrt(1e-10 / SWEEP)
    assert near(band_power(SWEEP, density), 1e-10 * math.log(1e8))
    assert near(band_rms(SWEEP, density, 1e3), math.sqrt(1e-10 * math.log(1e3)))


def test_band_edge_outside_sweep():
    with pytest.raises(MeasureError):
        band_rms(SWEEP, np.full(SWEEP.size, 1e-9), 1e9)


# charge over a ramp

def test_ramp_charge_white():
    # white current noise S over a window T leaves S T / 2 of charge variance
    duration = 13e-6
    charge = ramp_charge(SWEEP, np.full(SWEEP.size, 1e-13), duration)
    assert near(charge ** 2, 1e-26 * duration / 2, rel=1e-3)


def test_ramp_charge_flicker_below_ramp_rate():
    # well below 1/T the window passes T^2, so K/f gives K T^2 ln(f2/f1)
    sweep = np.logspace(0, 3, 61)
    duration = 1e-5
    charge = ramp_charge(sweep, np.sqrt(1e-24 / sweep), duration)
    assert near(charge ** 2, 1e-24 * duration ** 2 * math.log(1e3), rel=1e-3)


def test_ramp_charge_bad_duration():
    with pytest.raises(MeasureError):
        ramp_charge(SWEEP, np.full(SWEEP.size, 1e-13), 0)


# comparator

def test_comparator_one_pole():
    pole = 40e3
    gain = 2000 / np.sqrt(1 + (SWEEP / pole) ** 2)
    vin = np.full(SWEEP.size, 400e-9)
    result = comparator_noise(SWEEP, vin, vin * gain)
    assert near(result["gain"], 2000, rel=1e-6)
    assert near(result["f3db"], pole, rel=0.02)
    # noise bandwidth of one pole is pi/2 times its corner
    assert near(result["sigma"], 400e-9 * math.sqrt(math.pi / 2 * pole), rel=0.01)


def test_comparator_gain_not_flat():
    gain = 2000 / np.sqrt(1 + (SWEEP / 2) ** 2)
    vin = np.full(SWEEP.size, 400e-9)
    with pytest.raises(MeasureError):
        comparator_noise(SWEEP, vin, vin * gain)


# jitter

def test_timing_known():
    assert near(timing(1e-3, 1e6), 1e-9)
    assert near(timing(146e-6, 17.03e3), 8.573e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        timing(1e-3, -1e6)
    with pytest.raises(MeasureError):
        timing(math.nan, 1e6)


def test_period_of_two_ramps():
    assert near(period_jitter([3e-9, 4e-9]), 5e-9 * math.sqrt(2))
    with pytest.raises(MeasureError):
        period_jitter([])
    with pytest.raises(MeasureError):
        period_jitter([1e-9, -1e-9])


# model check

def test_model_ratios():
    f = np.array([1.0, 10.0, 100.0])
    resistance, kelvin = 9.8e6, 300.15
    current = np.full(3, math.sqrt(4 * BOLTZMANN * kelvin / resistance))
    ratio, found = resistor_ratio(f, current, current * resistance, 27)
    assert near(ratio, 1, rel=1e-6)
    assert near(found, resistance)
    assert near(mos_ratio(np.array([3e-13, math.sqrt(2 * CHARGE * 4e-9)]), 4e-9), 1)
    assert near(mos_ratio(np.full(3, 2 * math.sqrt(2 * CHARGE * 4e-9)), 4e-9), 4)


# logs and files

def test_printed_values():
    log = "trip_vc1 = 2.29e-01\nramp_vc1 = 1.1e-01\nramp_vc1 = 1.2e-01\nreset_vc1 = abc\n"
    assert near(printed(log, "trip_vc1"), 0.229)
    for name in ("ramp_vc1", "reset_vc1", "trip_cmp"):
        with pytest.raises(MeasureError):
            printed(log, name)


def test_solver():
    check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")
    for log in ("Using KLU as Direct Linear Solver\n", "no solver named\n",
                "Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n"):
        with pytest.raises(MeasureError):
            check_solver(log)


def test_noise_files():
    noise = measure_noise(CASES / "good" / "noise_tt", 1.2)
    assert near(noise["op"]["ramp_current"], 17.40710331433e-9)
    trip = noise["trip"]
    result = comparator_noise(trip["frequency"], trip["inoise_spectrum"], trip["onoise_spectrum"])
    assert near(result["gain"], 2000)
    assert near(result["f3db"], 10 ** 4.5, rel=1e-6)
    assert near(band_rms(noise["ramp"]["frequency"], noise["ramp"]["onoise_spectrum"]), 1e-13 * math.sqrt(1e8 - 1))


@pytest.mark.parametrize("case", ["garbled", "klu", "no_such_case"])
def test_noise_files_that_fail(case):
    with pytest.raises(MeasureError):
        measure_noise(CASES / case / "noise_tt", 1.2)


def test_noise_file_missing(tmp_path):
    shutil.copytree(CASES / "good" / "noise_tt", tmp_path / "noise_tt")
    (tmp_path / "noise_tt" / "noise_reset.txt").unlink()
    with pytest.raises(MeasureError):
        measure_noise(tmp_path / "noise_tt", 1.2)


def test_noise_density_not_positive(tmp_path):
    shutil.copytree(CASES / "good" / "noise_tt", tmp_path / "noise_tt")
    path = tmp_path / "noise_tt" / "noise_ramp.txt"
    path.write_text(path.read_text().replace(" 1e+04 1e-13", " 1e+04 0"))
    with pytest.raises(MeasureError):
        measure_noise(tmp_path / "noise_tt", 1.2)


def test_corners_without_runs_are_not_measured(tmp_path):
    results, failed = review_jitter.collect(tmp_path)
    assert results == {}
    assert set(failed) == set(review_jitter.CORNERS)
    assert "jitter_models was not run" in failed["tt"]
