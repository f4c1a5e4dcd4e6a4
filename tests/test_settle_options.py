import pytest

from plavon.measure import NotSettled, frequency_khz, load_periods, settle
from plavon.post import SETTLE_SKIP

CASES = "tests/cases/settle"
# settled frequency of the same deck at the tight options of before (tolerance study, tight run)
TIGHT_KHZ = {"ss_1p08V_0C": 27.3353, "ff_1p32V_70C": 39.6457}


@pytest.mark.parametrize("corner", sorted(TIGHT_KHZ))
def test_settles_at_the_chosen_options(corner):
    sequence = load_periods(f"{CASES}/osc_trap_{corner}.txt")
    settled = settle(sequence, skip=SETTLE_SKIP)
    # only the power-up period moves, as in the tight run
    assert settled.size == sequence.size - 1
    assert frequency_khz(settled) == pytest.approx(TIGHT_KHZ[corner], rel=1e-4)


@pytest.mark.parametrize("corner", sorted(TIGHT_KHZ))
def test_short_record_is_not_settled(corner):
    sequence = load_periods(f"{CASES}/osc_trap_{corner}.txt")
    with pytest.raises(NotSettled):
        settle(sequence[:4], skip=SETTLE_SKIP)


def test_a_late_jump_is_not_settled():
    sequence = load_periods(f"{CASES}/osc_trap_ss_1p08V_0C.txt").copy()
    # a move of 0.05 % three periods from the end leaves too few agreeing periods
    sequence[-3:] *= 1.0005
    with pytest.raises(NotSettled):
        settle(sequence, skip=SETTLE_SKIP)
