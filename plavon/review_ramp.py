"""Ramp current against VB/R at 0, 27 and 70 C, written to doc/review/ramp_current.rst.

python3 -m plavon.review_ramp bench is the ramp_current bench of signoff/review.toml; python3 -m plavon.review_ramp OUT
writes the document from its run folders in OUT.
"""

import re
import sys
from pathlib import Path

from plavon.bias_bench import BenchError
from plavon.measure import MeasureError, average, load_wrdata
from plavon.review_runs import ROOT, command_deck, corners, environment, rst_table, run_folder, simulate

DECK = ROOT / "benches" / "review" / "ramp_current.sp"
OUT = ROOT / "build" / "review" / "ramp"
DOC = ROOT / "doc" / "review" / "ramp_current.rst"
CORNERS = ["tt", "ss_1p08V_0C", "ff_1p32V_70C"]
TEMPS = (0, 27, 70)
# the bias has settled well before this window; trapezoidal steps of 5 us ring from point to point, so
# the currents are averaged over it
SETTLED = (250e-6, 300e-6)

# (cell, device name, pin, net, probe): each probe is a 0 V source between the pin and its net, so its
# current is the one flowing out of the device into the net
PROBES = [
    ("plavon_bias", r"XR\w*", 1, "VB", "vprobe_r"),
    ("plavon_bias", r"XMEN_PB", 1, "PB", "vprobe_en"),
    ("plavon_timing", r"XMCH_\d+", 1, "VC1", "vprobe_ch"),
    ("plavon_timing", r"XMRS", 1, "VC1", "vprobe_rst"),
    ("plavon_cmp", r"XMCG", 3, "VC1", "vprobe_cmp"),
    ("plavon_lcbc", r"XMPS", 3, "VC1", "vprobe_share"),
]
INSTANCE = {"plavon_bias": "xbias", "plavon_timing": "xcore.xtiming", "plavon_cmp": "xcore.xcmp",
            "plavon_lcbc": "xcore.xlcbc"}


def probe(netlist, cell, device, pin, net, name):
    """The netlist with every matching device's pin moved from net onto a probe source in cell."""
    block = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", netlist)
    if not block:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    lines = block[0].split("\n")
    moved = 0
    for n, line in enumerate(lines):
        words = line.split()
        if not words or not re.fullmatch(device, words[0], re.IGNORECASE):
            continue
        if len(words) <= pin or words[pin].upper() != net:
            continue
        words[pin] = f"{net}_{name}"
        lines[n] = " ".join(words)
        moved += 1
    if moved == 0:
        raise BenchError(f"{cell}: no device {device} with pin {pin} on {net}")
    probed = "\n".join(lines[:1] + [f"{name} {net}_{name} {net} 0"] + lines[1:])
    return netlist[:block.start()] + probed + netlist[block.end():]


def vector(cell, name):
    return f"i(v.{INSTANCE[cell]}.{name})"


VECTORS = [vector(cell, name) for cell, _, _, _, name in PROBES]


def probed(netlist):
    for cell, device, pin, net, name in PROBES:
        netlist = probe(netlist, cell, device, pin, net, name)
    return netlist


def measure(path):
    """Currents at the end of one record, when the bias has settled; the resistor current is the one into R."""
    data = load_wrdata(path, ["time", "v(xbias.vb)", "i(vhold)", *VECTORS])
    t = data["time"]
    if t[-1] < SETTLED[1]:
        raise MeasureError(f"{path}: the record ends at {t[-1]:g} s, before {SETTLED[1]:g} s")
    last = {name: average(t, values, *SETTLED) for name, values in data.items() if name != "time"}
    found = {"vb": last["v(xbias.vb)"], "ramp": last["i(vhold)"]}
    for (cell, _, _, _, name), vec in zip(PROBES, VECTORS):
        found[name.removeprefix("vprobe_")] = last[vec]
    found["r"] = -found["r"]
    if found["r"] <= 0 or found["vb"] <= 0:
        raise MeasureError(f"{path}: the reference is off (VB {found['vb']:g} V, I(R) {found['r']:g} A)")
    found["ohms"] = found["vb"] / found["r"]
    found["ratio"] = found["ramp"] / found["r"]
    return found


def ratio_move_pct(found):
    """Change of the ramp current over VB/R from 0 to 70 C, in percent."""
    return 100 * (found[70]["ratio"] / found[0]["ratio"] - 1)


def bench():
    try:
        folder, header, netlist = environment("DIR", "HEADER", "NETLIST")
        copy = Path(folder) / "probed.spice"
        copy.write_text(probed(Path(netlist).read_text()))
        runs = Path(folder) / "ramp"
        simulate(command_deck(DECK, header, copy, {"$PROBES": " ".join(VECTORS)}), runs)
        found = {temp: measure(runs / f"ramp_current_{temp}") for temp in TEMPS}
    except (BenchError, MeasureError) as error:
        print(f"ramp_current: {error}", file=sys.stderr)
        return 1
    for temp in TEMPS:
        print(f"ratio_{temp}c = {found[temp]['ratio']:.6g}")
    print(f"ratio_move_pct = {ratio_move_pct(found):.4g}")
    return 0


def table_rows(results):
    rows = []
    for corner in CORNERS:
        for temp in TEMPS:
            f = results[corner][temp]
            rows.append([corner, temp, f"{f['vb'] * 1e3:.2f}", f"{f['ohms'] * 1e-6:.4f}", f"{f['r'] * 1e9:.3f}",
                         f"{f['ramp'] * 1e9:.3f}", f"{f['ratio']:.5f}", f"{f['ch'] / f['r']:.5f}",
                         f"{f['cmp'] / f['r']:.5f}", f"{f['en'] * 1e12:.2f}", f"{-f['rst'] * 1e12:.2f}"])
    return rows


def write(results):
    header = ["Corner", "T (C)", "VB (mV)", "R (Mohm)", "VB/R (nA)", "Into C1 (nA)", "Ratio", "ICH/(VB/R)",
              "ICMP/(VB/R)", "MEN_PB off (pA)", "MRS off (pA)"]
    moves = [[corner, f"{ratio_move_pct(results[corner]):+.3f}"] for corner in CORNERS]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(f""".. Generated by make review-ramp from plavon/review_ramp.py. Do not edit.

Ramp current against VB/R
=========================

The ramp time is C1 VB over the current into C1, so with IB = VB/R it is R C1 over the ratio of the
ramp current to VB/R. The ratio should be the mirror's 2/4 plus the comparator's 1/4 at every temperature.
These runs hold VC1 at 0.1 V, about half of VB, with RST and SW low and the bias started from its own
supply ramp, and read every current through 0 V sources placed in a copy of the netlist: the current in R,
the charging mirror (ICH), the comparator's load through its common-gate input (ICMP), the off-currents of
the reset switch MRS and of the PB enable switch MEN_PB, and the total into the hold source. Made by
``make review-ramp``, which runs the ramp_current bench of signoff/review.toml with signoff sim on the
schematics (--schematic), since the probes sit inside the cells.

{chr(10).join(rst_table(header, table_rows(results)))}

The ratio moves from 0 to 70 C by:

{chr(10).join(rst_table(["Corner", "Ratio move (%)"], moves))}
""")


def collect(out):
    names = list(corners())
    results = {}
    for corner in CORNERS:
        folder = run_folder(out, "ramp_current", corner, names)
        results[corner] = {temp: measure(folder / "ramp" / f"ramp_current_{temp}") for temp in TEMPS}
    return results


def main(argv):
    if argv == ["bench"]:
        return bench()
    if len(argv) > 1:
        print("usage: python3 -m plavon.review_ramp [bench | OUT]", file=sys.stderr)
        return 2
    try:
        results = collect(Path(argv[0]) if argv else OUT)
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    write(results)
    print(DOC.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
