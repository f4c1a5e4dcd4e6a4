import pytest

from plavon import figure_moves
from plavon.figure_moves import MoveError

BOUNDS = {"frequency": (21.2992, 44.2368), "drift": (None, 2.0)}


def test_move_within_a_tenth_of_the_margin():
    before = {("frequency", "tt"): 32.63, ("drift", "tt"): 0.9}
    # frequency margin 11.33 kHz to the lower limit, drift margin 1.1 points to its bound
    after = {("frequency", "tt"): 33.5, ("drift", "tt"): 1.05}
    rows = {(row, where): rest for row, where, *rest in figure_moves.compare(before, after, BOUNDS)}
    old, new, move, allowed, within = rows[("frequency", "tt")]
    assert allowed == pytest.approx(1.133, rel=1e-3) and within
    old, new, move, allowed, within = rows[("drift", "tt")]
    assert allowed == pytest.approx(0.11, rel=1e-3) and not within


def test_move_counts_both_directions():
    before = {("drift", "tt"): 1.0}
    for after in (0.85, 1.15):
        (_, _, _, _, move, allowed, within), = figure_moves.compare(before, {("drift", "tt"): after}, BOUNDS)
        assert move == pytest.approx(0.15) and not within


def test_figure_in_one_run_only_fails():
    with pytest.raises(MoveError, match="one run only"):
        figure_moves.compare({("drift", "tt"): 1.0}, {("drift", "ss"): 1.0}, BOUNDS)


def test_unreadable_values_fail(tmp_path):
    folder = tmp_path / "build" / "signoff" / "plavon" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nfrequency,tt,fast,kHz,layout\n")
    with pytest.raises(MoveError, match="unreadable"):
        figure_moves.values(tmp_path, "plavon")


def test_limits_follow_the_include():
    bounds = figure_moves.limits("plavon")
    assert bounds["frequency"] == (21.2992, 44.2368)
    assert bounds["ready_cycle"] == (8, 8)
