from pathlib import Path

import pytest

from plavon import datasheet
from plavon.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_figures_of_a_post_log():
    found = datasheet.figures(CASES / "post.log")
    assert found["freq_27_khz"] == pytest.approx(32.6271001)
    assert found["drift_pct"] == pytest.approx(0.875404206)


def test_figures_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.figures(tmp_path / "post.log")
    (tmp_path / "post.log").write_text("freq_0_khz = 32.9x\n")
    with pytest.raises(MeasureError):
        datasheet.figures(tmp_path / "post.log")


def test_review_table_rows():
    rows = datasheet.review_table(CASES / "leak_table.rst", 2)
    assert rows[("tt", "0.5")] == [35.721, 35.467, 35.299, 35.230]
    assert rows[("tt", "1")][3] == 35.469


def test_deviation_from_reference():
    assert datasheet.deviation([33.0, 32.0], 32.0) == pytest.approx([3.125, 0.0])


def test_limit_text():
    assert datasheet.limit_text({"min": 21.2992, "max": 44.2368}) == "at least 21.2992, at most 44.2368"
    assert datasheet.limit_text({"max": 2.0}) == "at most 2"
