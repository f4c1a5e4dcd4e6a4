"""Writes the synthetic start-up records of tests/test_startup.py. They are typed, not simulated."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
US = 1e-6
VDD = 1.2
RAMP = 10 * US            # the supply crosses 1.08 V at 9 us
HIGH, LOW = 15.2 * US, 14.8 * US
EDGE = 2e-9
FIRST_RISE = 12 * US
END = 300 * US
BIASOK_RISE = 6 * US      # BIASOK rises here and follows the supply
READY_DELAY = 1e-9        # READY rises this long after its CLK edge
READY_EDGE = 8


def phases(count, short=None):
    """Alternating high and low phase lengths, one of them cut 25 % short."""
    lengths = [HIGH if k % 2 == 0 else LOW for k in range(count)]
    if short is not None:
        lengths[short] *= 0.75
    return lengths


def clock_points(lengths, end=END):
    """Breakpoints of a trapezoid CLK whose edges cross mid-swing at the phase boundaries."""
    points = [(0.0, 0.0)]
    t, level = FIRST_RISE, VDD
    for length in [0.0] + list(lengths):
        t += length
        if t + EDGE / 2 >= end:
            break
        if length:
            level = VDD - level
        points += [(t - EDGE / 2, VDD - level), (t + EDGE / 2, level)]
    points.append((end, points[-1][1]))
    return points


def ready_points(lengths, ready_edge, end=END):
    """READY low until ready_edge rising CLK edges have passed, then high; low to the end if the
    clock has fewer."""
    rises = FIRST_RISE + np.concatenate(([0.0], np.cumsum(lengths)))[::2]
    rises = rises[rises + EDGE / 2 < end]
    if ready_edge is None or rises.size < ready_edge:
        return [(0.0, 0.0), (end, 0.0)]
    t = rises[ready_edge - 1] + READY_DELAY
    return [(0.0, 0.0), (t - EDGE / 2, 0.0), (t + EDGE / 2, VDD), (end, VDD)]


def write(name, lengths, about, end=END, ready_edge=READY_EDGE, columns=("v(vdd)", "v(clk)", "v(xdut.biasok)", "v(ready)")):
    clk = np.array(clock_points(lengths, end))
    supply = np.array([(0.0, 0.0), (RAMP, VDD), (end, VDD)])
    biasok = np.array([(0.0, 0.0), (BIASOK_RISE - EDGE / 2, 0.0), (BIASOK_RISE + EDGE / 2, 0.6 * VDD),
                       (RAMP, VDD), (end, VDD)])
    ready = np.array(ready_points(lengths, ready_edge, end))
    t = np.union1d(np.union1d(clk[:, 0], supply[:, 0]), np.union1d(biasok[:, 0], ready[:, 0]))
    waves = {"v(vdd)": supply, "v(clk)": clk, "v(xdut.biasok)": biasok, "v(ready)": ready}
    rows = np.column_stack([t] + [np.interp(t, *waves[column].T) for column in columns])
    lines = [f"# synthetic, written by make_cases.py: {about}", "time " + " ".join(columns)]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write("clean.txt", phases(20), "first rise at 12 us, high 15.2 us and low 14.8 us from the start")
    write("runt_high.txt", phases(20, short=0), "the first high phase 25 % short")
    write("runt_low.txt", phases(20, short=1), "the first low phase 25 % short")
    write("stuck.txt", [], "one rising edge, then CLK stays high")
    write("stopped.txt", [HIGH], "one high phase, then CLK stays low")
    write("died.txt", phases(6), "six phases, then CLK stays high")
    write("ready_seventh.txt", phases(20), "READY on the seventh rising CLK edge", ready_edge=7)
    write("ready_never.txt", phases(20), "READY stays low", ready_edge=None)
    write("no_ready.txt", phases(20), "no READY column", columns=("v(vdd)", "v(clk)", "v(xdut.biasok)"))
    # READY on the eighth rising edge, at 222 us; the period from the ninth, both phases 2 % long
    long_period = phases(36)
    long_period[16] *= 1.02
    long_period[17] *= 1.02
    write("ready_long_period.txt", long_period, "the period from the ninth rising edge, after READY, 2 % long",
          end=560 * US)
