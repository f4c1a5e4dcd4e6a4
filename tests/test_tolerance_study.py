import numpy as np
import pytest

from plavon import tolerance_study
from plavon.measure import MeasureError

# a power-up period, then settled periods in us
TIGHT = [30.6931, 30.6508, 30.6493, 30.6492, 30.6492, 30.6493, 30.6492, 30.6492]


def test_compare_known_answer():
    # every settled period 50 ppm long: mean and worst both read 50 ppm
    candidate = [TIGHT[0]] + [p * (1 + 50e-6) for p in TIGHT[1:]]
    worst, mean = tolerance_study.compare(TIGHT, candidate)
    assert mean == pytest.approx(50e-6, rel=1e-3)
    assert worst == pytest.approx(50e-6, rel=1e-3)


def test_compare_sign_and_worst_both_orders():
    shorter = [TIGHT[0]] + [p * (1 - 20e-6) for p in TIGHT[1:]]
    shorter[4] = TIGHT[4] * (1 - 80e-6)
    worst, mean = tolerance_study.compare(TIGHT, shorter)
    assert mean < 0
    assert worst == pytest.approx(80e-6, rel=1e-3)
    longer = [TIGHT[0]] + [p * (1 + 20e-6) for p in TIGHT[1:]]
    longer[6] = TIGHT[6] * (1 + 80e-6)
    worst, mean = tolerance_study.compare(TIGHT, longer)
    assert mean > 0
    assert worst == pytest.approx(80e-6, rel=1e-3)


def test_compare_unsettled_fails():
    moving = list(np.linspace(30, 31, 8))
    with pytest.raises(MeasureError):
        tolerance_study.compare(TIGHT, moving)
