"""CLK and VC1 of an osc run, as a small PNG for the README."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plavon.measure import MeasureError, load_wrdata  # noqa: E402


def netlist_label(run_dir):
    """What the run simulated, read from the cells that signoff wrote into its run folder."""
    cells = Path(run_dir) / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no cells netlist in the run folder")
    text = cells.read_text()
    if "* plavon_core, extracted by Magic" in text:
        return "core extracted, bias and control schematic"
    if ".subckt plavon_core" in text:
        return "schematic"
    raise MeasureError(f"{cells}: no plavon_core in the run's cells")


def plot(source, target, span_us=70.0, run=None):
    """The last span_us of CLK and VC1; run, where given, names the run in the title."""
    label = netlist_label(Path(source).parent)
    if run:
        label = f"{label}, {run}"
    d = load_wrdata(source, ["time", "v(clk)", "v(xdut.vc1)"])
    t_us = d["time"] * 1e6
    last = t_us >= t_us[-1] - span_us
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    top.plot(t_us[last], d["v(clk)"][last], color="tab:blue")
    top.set_ylabel("CLK (V)")
    bottom.plot(t_us[last], d["v(xdut.vc1)"][last] * 1e3, color="tab:red")
    bottom.set_ylabel("VC1 (mV)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"osc at tt, 1.2 V, 27 C ({label})", fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m plavon.plot OSC_TXT PNG", file=sys.stderr)
        return 2
    try:
        plot(argv[0], argv[1])
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
