"""Drift with the LCBC leakage current scaled by 0.5 and 2, written to doc/review/leak_sensitivity.rst.

python3 -m plavon.review_leak scale and python3 -m plavon.review_leak bench are the leak_scale and leak benches
of signoff/review.toml; python3 -m plavon.review_leak OUT writes the document from their run folders in OUT.
"""

import sys
from pathlib import Path

from plavon import post
from plavon.bias_bench import BenchError
from plavon.measure import MeasureError, load_wrdata
from plavon.review_runs import (ROOT, command_deck, corners, drift_bench, environment, rst_table, run_folder,
                                simulate)

OUT = ROOT / "build" / "review" / "leak"
SCALE_DECK = ROOT / "benches" / "review" / "leak_scale.sp"
DOC = ROOT / "doc" / "review" / "leak_sensitivity.rst"
TARGET = "make review-leak"
CORNERS = ["tt", "ss_1p08V_0C", "ff_1p32V_70C", "ff_1p32V_70C_wcs"]
SCALES = [0.5, 1, 2]
TEMPS = (0, 27, 50, 70)
LEAKAGE_DEVICE = "XMLK"
# Every device shows a drain shunt of about 1 fS that m does not scale, so the check splits each
# current into m times the device's own part plus that shunt.
SCALE_TOLERANCE = 1e-6
SHUNT_SHARE = 0.01


class ReviewError(BenchError):
    """A netlist or a scale check that the review cannot use."""


def scale_name(scale):
    return f"x{scale:g}"


def leakage_line(text):
    """The one XMLK line of a netlist that holds plavon_core."""
    lines = [line for line in text.splitlines() if line.split()[:1] and line.split()[0].upper() == LEAKAGE_DEVICE]
    if len(lines) != 1:
        raise ReviewError(f"plavon_core: expected one {LEAKAGE_DEVICE} line, found {len(lines)}")
    return lines[0]


def with_multiplier(line, scale):
    """The device line with its kit multiplier m set to scale."""
    fields = line.split()
    found = [k for k, field in enumerate(fields) if field.lower().startswith("m=")]
    if len(found) != 1 or fields[found[0]].lower() != "m=1":
        raise ReviewError(f"{LEAKAGE_DEVICE} must carry exactly one m=1, got: {line}")
    fields[found[0]] = f"m={scale:g}"
    return " ".join(fields)


# scale check

def scale_devices(netlist):
    """Three copies of the leakage device for the check deck, at m of 1, 0.5 and 2."""
    line = leakage_line(netlist)
    fields = line.split()
    sizes = " ".join(fields[6:])
    model = fields[5]
    return "\n".join([f"xunit drain_unit 0 source 0 {model} {sizes}",
                      f"xhalf drain_half 0 source 0 {model} {with_multiplier(line, 0.5).split(None, 6)[6]}",
                      f"xdouble drain_double 0 source 0 {model} {with_multiplier(line, 2).split(None, 6)[6]}"])


def scale_errors(folder):
    """Worst error of the m=0.5 current against the one that m=1 and m=2 predict, and the largest
    share of the unscaled shunt in the off-current at m=1."""
    folder = Path(folder)
    worst, shunt_share = 0.0, 0.0
    for name in ("leak_scale_corner.txt", "leak_scale_70.txt"):
        d = load_wrdata(folder / name, ["v-sweep", "i(vsense_unit)", "i(vsense_half)", "i(vsense_double)"])
        unit, half, double = d["i(vsense_unit)"], d["i(vsense_half)"], d["i(vsense_double)"]
        if not (unit > 0).all():
            raise ReviewError(f"{folder / name}: the unit device's off-current is not positive")
        own, shunt = double - unit, 2 * unit - double
        worst = max(worst, float(abs(half / (0.5 * own + shunt) - 1).max()))
        shunt_share = max(shunt_share, float(abs(shunt / unit).max()))
    return worst, shunt_share


def check_scale(folder):
    """scale_errors of a check run, which must lie within the tolerances."""
    worst, shunt_share = scale_errors(folder)
    if worst > SCALE_TOLERANCE or shunt_share > SHUNT_SHARE:
        raise ReviewError(f"{Path(folder).name}: m scales the off-current with an error of {worst:.2g} (limit "
                          f"{SCALE_TOLERANCE:g}), and the unscaled part is {shunt_share:.2g} of it "
                          f"(limit {SHUNT_SHARE:g})")
    return worst, shunt_share


# benches

def scale_main():
    try:
        folder, header, netlist = environment("DIR", "HEADER", "NETLIST")
        deck = SCALE_DECK.read_text().replace("$DEVICES", scale_devices(Path(netlist).read_text()))
        check = Path(folder) / "leak_scale.sp"
        check.write_text(deck)
        runs = Path(folder) / "check"
        simulate(command_deck(check, header, netlist), runs)
        worst, shunt_share = scale_errors(runs)
    except (BenchError, MeasureError, ReviewError) as error:
        print(f"leak_scale: {error}", file=sys.stderr)
        return 1
    print(f"scale_error = {worst:.6g}")
    print(f"shunt_share = {shunt_share:.6g}")
    return 0


def bench_main():
    try:
        scale = float(environment("LEAK_SCALE")[0])
    except (BenchError, ValueError) as error:
        print(f"leak: {error}", file=sys.stderr)
        return 1

    def scaled(netlist):
        line = leakage_line(netlist)
        return netlist.replace(line, with_multiplier(line, scale))

    return drift_bench(scaled, f"leak_{scale_name(scale)}")


# document

def drift_figures(out, corner, scale):
    """The drift bench's figures with the leakage scaled, measured again from its record; or the failure."""
    try:
        folder = run_folder(out, "leak", corner, list(corners()), leak_scale=scale, vdd=post.NOMINAL_VDD)
        return dict(post.drift(str(folder / "drift"))), ""
    except MeasureError as error:
        return {}, str(error)


def write(results, checks):
    rows = []
    for (corner, scale), (figures, error) in results.items():
        if error:
            rows.append((corner, f"{scale:g}", *["-"] * len(TEMPS), "failed"))
        else:
            rows.append((corner, f"{scale:g}", *[f"{figures[f'freq_{T}_khz']:.3f}" for T in TEMPS],
                         f"{figures['drift_pct']:.2f}"))
    header = ("Corner", "Scale", *[f"{T} C" for T in TEMPS], "Drift %")
    failures = [f"{corner} with the leakage scaled by {scale:g}: {error}"
                for (corner, scale), (_, error) in results.items() if error]
    misses = [f"{corner} with the leakage scaled by {scale:g} ({figures['drift_pct']:.2f} %)"
              for (corner, scale), (figures, error) in results.items()
              if not error and figures["drift_pct"] > 2.0]
    worst = max(error for error, _ in checks.values())
    shunt = max(share for _, share in checks.values())
    text = [f".. Generated by {TARGET} from plavon/review_leak.py. Do not edit.", "",
            "Drift against the leakage current", "=================================", "",
            "LCBC takes back the rising period of the loop with the off-current of the leakage device XMLK",
            "in plavon_lcbc, and that off-current is only as good as the kit's model of it. We therefore",
            "run the drift testbench at 1.2 V with the device's current scaled by 0.5 and by 2, next to the",
            "unscaled circuit, to see how much margin the drift row keeps if the real leakage is off by that",
            "much. The scaling sets the kit device's own multiplier m on XMLK in a copy of the netlist,",
            "and the product netlist is not changed.", "",
            "Before the drift runs, a DC check measures the off-current of the device at m of 1, 0.5 and 2,",
            "at drain voltages of 0.2 to 1.2 V, at each corner's temperature and at 70 C. Note that every",
            "device as simulated shows a shunt of about 1 fS, which m does not scale. The currents at",
            "m of 1 and 2 give the device's own part and the shunt, and the current at m of 0.5 then agrees",
            f"with half the own part plus the shunt within {worst:.1g}. The shunt carries at most {shunt:.1g} of",
            "the off-current, so the drift runs below see 0.5 and 2 times the modelled leakage.", "",
            "Results", "-------", "",
            "Frequencies are in kHz and the drift is the largest deviation from 27 C in percent. The limit",
            f"of the drift row is 2 %. Made by ``{TARGET}``, which runs the leak_scale bench and the leak bench",
            "of signoff/review.toml with signoff sim at 1.2 V and leak_scale of 0.5, 1 and 2. The device is found",
            "by its name in the schematic netlist, so the runs use the schematics (--schematic).", ""]
    text += rst_table(header, rows, right=True)
    text.append("")
    if misses:
        text += ["The drift row is missed by " + "; ".join(misses) + ".", ""]
    else:
        text += ["Every run meets the drift row's limit of 2 %.", ""]
    scaled = [(figures["drift_pct"], corner, scale) for (corner, scale), (figures, error) in results.items()
              if not error and scale != 1]
    if scaled:
        drift, corner, scale = max(scaled)
        text += [f"The worst case is {corner} with the leakage scaled by {scale:g}, at {drift:.2f} %.", ""]
        spans = []
        for name in CORNERS:
            drifts = [figures["drift_pct"] for (c, _), (figures, error) in results.items() if c == name and not error]
            if drifts:
                spans.append((name, f"{min(drifts):.2f}", f"{max(drifts):.2f}", f"{max(drifts) - min(drifts):.2f}"))
        text += ["Over the three scales the drift of each corner spans:", ""]
        text += rst_table(("Corner", "Lowest (%)", "Highest (%)", "Span (points)"), spans, right=True)
        text.append("")
        hot = []
        for name in CORNERS:
            ends = [results.get((name, scale), ({}, "missing")) for scale in (SCALES[0], SCALES[-1])]
            if all(not error for _, error in ends):
                moves = [100 * (f["freq_70_khz"] / f["freq_27_khz"] - 1) for f, _ in ends]
                hot.append((name, f"{moves[0]:+.2f}", f"{moves[1]:+.2f}", f"{moves[1] - moves[0]:.2f}"))
        text += ["The drift figure is the larger end of the curve, so it can hide how far LCBC moves. The change at",
                 f"70 C against 27 C, at {SCALES[0]:g} and {SCALES[-1]:g} times the leakage, shows it directly:", ""]
        text += rst_table(("Corner", f"x{SCALES[0]:g} (%)", f"x{SCALES[-1]:g} (%)", "Move (points)"), hot, right=True)
        text.append("")
    for failure in failures:
        text += [f"Failed: {failure}.", ""]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(text).rstrip() + "\n")


def main(argv):
    if argv == ["scale"]:
        return scale_main()
    if argv == ["bench"]:
        return bench_main()
    if len(argv) > 1:
        print("usage: python3 -m plavon.review_leak [scale | bench | OUT]", file=sys.stderr)
        return 2
    out = Path(argv[0]) if argv else OUT
    names = list(corners())
    try:
        checks = {corner: check_scale(run_folder(out, "leak_scale", corner, names) / "check") for corner in CORNERS}
    except (ReviewError, MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    results = {(corner, scale): drift_figures(out, corner, scale) for corner in CORNERS for scale in SCALES}
    write(results, checks)
    print(DOC.read_text())
    return 1 if any(error for _, error in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
