from pathlib import Path

import pytest

from plavon import logic_bench
from plavon.logic_bench import BenchError, parse

CASES = Path(__file__).parent / "cases" / "logic"


def test_good_output():
    # three failures and one unknown output, so a swap of the two figures shows
    assert parse((CASES / "good.log").read_text()) == {"failures": 3, "unknown_outputs": 1}


def test_missing_line():
    with pytest.raises(BenchError, match="unknown_outputs"):
        parse((CASES / "missing_line.log").read_text())


def test_garbled_number():
    with pytest.raises(BenchError, match="garbled"):
        parse((CASES / "garbled.log").read_text())


def test_missing_marker():
    with pytest.raises(BenchError, match="did not end"):
        parse((CASES / "no_marker.log").read_text())


def test_empty_output():
    with pytest.raises(BenchError):
        parse("")


def test_real_bench(tmp_path, capsys):
    assert logic_bench.main(["--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_missing_params(tmp_path):
    assert logic_bench.main(["--dir", str(tmp_path), "--params", str(tmp_path / "nokit.params")]) == 1


def test_unreadable_params(tmp_path):
    # the model stops with $fatal on a line it cannot read
    params = tmp_path / "garbled.params"
    params.write_text("vb 1.08 0.23\n")
    with pytest.raises(BenchError, match="vvp exited"):
        logic_bench.run(tmp_path / "run", params)
