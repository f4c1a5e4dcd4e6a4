import pytest

from plavon import post
from plavon.measure import MeasureError

US = 1e-6


def write_clock(path, period, count=12, vdd=1.2, edge=1e-9):
    """wrdata text of a full-swing square clock with the given period and straight edges."""
    times, levels = [0.0], [0.0]
    for k in range(1, 2 * count + 1):
        start = k * period / 2
        times += [start, start + edge]
        levels += [levels[-1], vdd if k % 2 else 0.0]
    with open(path, "w") as handle:
        handle.write(" time                    v(clk)\n")
        for time, level in zip(times, levels):
            handle.write(f" {time:.12e} {level:.12e}\n")


def test_mismatch_known_answer_both_orders(tmp_path):
    # 30 us at 27 C, 1 % slower at 0 C and 2 % faster at 70 C: the drift is the larger, 2 %
    for temp, period in ((0, 30 * US / 0.99), (27, 30 * US), (70, 30 * US / 1.02)):
        write_clock(tmp_path / post.MISMATCH_FILES[temp], period)
    figures = dict(post.mismatch(tmp_path))
    assert figures["freq_27_khz"] == pytest.approx(1e3 / 30, rel=1e-3)
    assert figures["drift_pct"] == pytest.approx(2.0, rel=1e-2)

    for temp, period in ((0, 30 * US / 1.02), (27, 30 * US), (70, 30 * US / 0.99)):
        write_clock(tmp_path / post.MISMATCH_FILES[temp], period)
    assert dict(post.mismatch(tmp_path))["drift_pct"] == pytest.approx(2.0, rel=1e-2)


def test_mismatch_needs_every_temperature(tmp_path):
    for temp in (0, 27):
        write_clock(tmp_path / post.MISMATCH_FILES[temp], 30 * US)
    with pytest.raises(MeasureError, match="mismatch_70"):
        post.mismatch(tmp_path)


def test_clock_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_clock(tmp_path / post.CLOCK_FILE, 25 * US)
    figures = dict(post.clock(tmp_path))
    assert figures["freq_khz"] == pytest.approx(40.0, rel=1e-3)
    assert figures["full_swing_cycles"] >= 8


def test_clock_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / post.CLOCK_FILE).write_text(" time v(clk)\n 0 x\n")
    with pytest.raises(MeasureError):
        post.clock(tmp_path)
