"""Drift with the LCBC leakage current scaled by 0.5 and 2, written to doc/review/leak_sensitivity.rst."""

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

from plavon import post
from plavon import run as runner
from plavon.measure import MeasureError, load_wrdata

ROOT = runner.ROOT
OUT = ROOT / "build" / "review" / "leak"
DRIFT_DECK = ROOT / "benches" / "drift.sp"
SCALE_DECK = ROOT / "benches" / "review" / "leak_scale.sp"
DOC = ROOT / "doc" / "review" / "leak_sensitivity.rst"
TARGET = "make review-leak"
CORNERS = ["tt", "ss_1p08V_0C", "ff_1p32V_70C"]
SCALES = [0.5, 1, 2]
TEMPS = (0, 27, 50, 70)
LEAKAGE_DEVICE = "XMLK"
# Every device shows a drain shunt of about 1 fS that m does not scale, so the check splits each
# current into m times the device's own part plus that shunt.
SCALE_TOLERANCE = 1e-6
SHUNT_SHARE = 0.01


class ReviewError(RuntimeError):
    pass


def scale_name(scale):
    return f"x{scale:g}"


def leakage_line(text):
    """The one XMLK line of the built plavon_core netlist."""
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


def scaled_netlists(scale):
    """Copies of the built cell netlists with the leakage device's multiplier set to scale."""
    folder = OUT / "netlists" / scale_name(scale)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in runner.CELLS:
        shutil.copy(ROOT / "build" / "schematic" / f"{cell}.spice", folder / f"{cell}.spice")
    core = folder / "plavon_core.spice"
    text = core.read_text()
    line = leakage_line(text)
    core.write_text(text.replace(line, with_multiplier(line, scale)))
    return folder


# scale check

def scale_deck():
    """The check deck with three copies of the leakage device, at m of 1, 0.5 and 2."""
    line = leakage_line((ROOT / "build" / "schematic" / "plavon_core.spice").read_text())
    fields = line.split()
    sizes = " ".join(fields[6:])
    model = fields[5]
    devices = [f"xunit drain_unit 0 source 0 {model} {sizes}",
               f"xhalf drain_half 0 source 0 {model} {with_multiplier(line, 0.5).split(None, 6)[6]}",
               f"xdouble drain_double 0 source 0 {model} {with_multiplier(line, 2).split(None, 6)[6]}"]
    OUT.mkdir(parents=True, exist_ok=True)
    deck = OUT / "leak_scale.sp"
    deck.write_text(SCALE_DECK.read_text().replace("$DEVICES", "\n".join(devices)))
    return deck


def check_scale(corner, simulate=True):
    """Worst error of the m=0.5 current against the one that m=1 and m=2 predict, and the largest
    share of the unscaled shunt in the off-current at m=1."""
    folder = OUT / f"scale_{corner}"
    if simulate:
        runner.run(scale_deck(), folder, corner)
    worst, shunt_share = 0.0, 0.0
    for name in ("leak_scale_corner.txt", "leak_scale_70.txt"):
        d = load_wrdata(folder / name, ["v-sweep", "i(vsense_unit)", "i(vsense_half)", "i(vsense_double)"])
        unit, half, double = d["i(vsense_unit)"], d["i(vsense_half)"], d["i(vsense_double)"]
        if not (unit > 0).all():
            raise ReviewError(f"{folder / name}: the unit device's off-current is not positive")
        own, shunt = double - unit, 2 * unit - double
        worst = max(worst, float(abs(half / (0.5 * own + shunt) - 1).max()))
        shunt_share = max(shunt_share, float(abs(shunt / unit).max()))
    if worst > SCALE_TOLERANCE or shunt_share > SHUNT_SHARE:
        raise ReviewError(f"{corner}: m scales the off-current with an error of {worst:.2g} (limit "
                          f"{SCALE_TOLERANCE:g}), and the unscaled part is {shunt_share:.2g} of it "
                          f"(limit {SHUNT_SHARE:g})")
    return worst, shunt_share


# drift runs

def one(job, simulate=True):
    corner, scale = job
    folder = OUT / f"{corner}_{scale_name(scale)}"
    netlists = OUT / "netlists" / scale_name(scale)
    try:
        if simulate:
            runner.run(DRIFT_DECK, folder, corner, vdd=post.NOMINAL_VDD, netlists=netlists.relative_to(ROOT))
        return dict(post.drift(str(folder))), ""
    except (MeasureError, runner.RunError) as error:
        return {}, str(error)


def rst_table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(h).rjust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(str(x).rjust(w) for x, w in zip(row, widths)) for row in rows]
    return lines + [rule]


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
            f"of the drift row is 2 %. Made by ``{TARGET}``, schematic.", ""]
    text += rst_table(header, rows)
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
    for failure in failures:
        text += [f"Failed: {failure}.", ""]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(text).rstrip() + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3, choices=[1, 2, 3])
    parser.add_argument("--no-run", action="store_true", help="measure the records of the last run again")
    args = parser.parse_args(argv)
    simulate = not args.no_run

    try:
        checks = {corner: check_scale(corner, simulate) for corner in CORNERS}
        for scale in SCALES:
            scaled_netlists(scale)
    except (ReviewError, MeasureError, runner.RunError) as error:
        print(error, file=sys.stderr)
        return 1

    jobs = [(corner, scale) for corner in CORNERS for scale in SCALES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: one(job, simulate), jobs)))
    write(results, checks)
    print(DOC.read_text())
    return 1 if any(error for _, error in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
