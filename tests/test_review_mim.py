from pathlib import Path

import pytest

from plavon import review_mim as mim

CASES = Path(__file__).parent / "cases" / "mim_review"
UNIT = (CASES / "unit.spice").read_text()
CORE = (CASES / "core.spice").read_text()
EXTRA = 0.72876e-15


def test_unit_known_answer():
    unit = mim.read_unit(UNIT)
    assert (unit.top, unit.bottom) == ("VC1", "VSS")
    assert unit.width == pytest.approx(10.5e-6) and unit.length == pytest.approx(10.5e-6)
    assert unit.extra == pytest.approx(EXTRA, rel=1e-12)


@pytest.mark.parametrize("text", [UNIT.replace("C0 VC1 VSS 0.72876f\n", ""),
                                  UNIT + "C3 VSS VC1 0.1f\n",
                                  UNIT.replace("cap_cmim", "cap_rfcmim"),
                                  UNIT + "R0 VC1 VSS 1\n",
                                  UNIT.replace("0.72876f", "0.72876q")])
def test_unit_unreadable_fails(text):
    with pytest.raises(mim.ReviewError):
        mim.read_unit(text)


def test_patch_subtracts_units_times_the_unit():
    unit = mim.read_unit(UNIT)
    assert mim.plates(CORE, unit) == {"VC1": (3, pytest.approx(17.2577e-15)), "XLCBC_VC2": (1, pytest.approx(4.95084e-15))}
    patched = mim.without_overlap(CORE, unit)
    assert mim.plates(patched, unit) == {"VC1": (3, pytest.approx(17.2577e-15 - 3 * EXTRA, rel=1e-5)),
                                         "XLCBC_VC2": (1, pytest.approx(4.95084e-15 - EXTRA, rel=1e-5))}

    # everything else is kept, the bias cell's capacitor on nets of the same names too
    changed = [pair for pair in zip(CORE.splitlines(), patched.splitlines()) if pair[0] != pair[1]]
    assert [old.split()[0] for old, _ in changed] == ["Cw1", "Cw2"]
    assert "C0 VC1 VSS 1p" in patched


@pytest.mark.parametrize("text", [CORE.replace("Cw1 VC1 VSS 1.72577e-14\n", ""),
                                  CORE.replace("Cw2 xlcbc_vc2 VSS 4.95084e-15\n", "Cw2 xlcbc_vc2 VSS 4.95084e-15\nCw9 VSS xlcbc_vc2 1e-16\n"),
                                  CORE.replace("Cw2 xlcbc_vc2 VSS 4.95084e-15", "Cw2 xlcbc_vc2 VSS 0.5e-15"),
                                  CORE.replace("X2 xlcbc_vc2 VSS", "X2 xlcbc_vc2 VDD"),
                                  CORE.replace("X4 VC1 VSS cap_cmim l=10.5u w=10.5u", "X4 VC1 VSS cap_cmim l=10u w=10u"),
                                  CORE.replace("X2 xlcbc_vc2 VSS cap_cmim l=10.5u w=10.5u\n", ""),
                                  CORE.replace(".subckt plavon_core", ".subckt plavon_cord"),
                                  CORE + CORE[CORE.index(".subckt plavon_core"):]])
def test_patch_fails_loudly(text):
    with pytest.raises(mim.ReviewError):
        mim.without_overlap(text, mim.read_unit(UNIT))


def test_numbers():
    assert mim.number("0.72876f") == pytest.approx(0.72876e-15)
    assert mim.number("10.5u") == pytest.approx(10.5e-6)
    assert mim.number("1.72577e-14") == pytest.approx(1.72577e-14)
    assert mim.number("2meg") == pytest.approx(2e6)
    with pytest.raises(mim.ReviewError):
        mim.number("1.2.3")
