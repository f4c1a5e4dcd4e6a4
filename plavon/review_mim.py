"""Plate-to-plate capacitance that Magic adds to each MIM unit, and its effect on the clock, written to
doc/review/mim_overlap.rst.

python3 -m plavon.review_mim unit DIR extracts one unit alone into DIR, python3 -m plavon.review_mim bench
is the mim bench of signoff/review.toml, and python3 -m plavon.review_mim OUT writes the document from
the unit in build/review/mim/unit and the bench's run folder in OUT.
"""

import math
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from plavon import post
from plavon.bias_bench import BenchError, printed, run_ngspice
from plavon.measure import MeasureError, frequency_khz, load_wrdata, periods, settle
from plavon.review_runs import ROOT, command_deck, corners, environment, rst_table, run_folder, simulate

UNIT_SCRIPT = ROOT / "benches" / "review" / "mim_unit.tcl"
OSC_DECK = ROOT / "benches" / "osc.sp"
UNIT_OUT = ROOT / "build" / "review" / "mim" / "unit"
OUT = ROOT / "build" / "review" / "mim" / "osc"
DOC = ROOT / "doc" / "review" / "mim_overlap.rst"
TARGET = "make review-mim"
CORNER = "tt"

CORE = "plavon_core"
DEVICE = "cap_cmim"
GROUND = "VSS"
# plate nets in the extracted netlist, where VC2 keeps its schematic path
CAPACITORS = {"VC1": ("C1", "VC1"), "XLCBC_VC2": ("C2", "VC2")}
UNIT_NETLIST = "mim_unit.spice"
DEVICE_RUN = "device"
COPY = "without_overlap.spice"
RUNS = {"extracted": "freq_khz", "without_overlap": "freq_without_overlap_khz"}
PROBE_HZ = 1e6
# Magic's TopMetal1 to Metal5 area rule (aF/um2), and the generator's inset of TopMetal1 in the MIM (um)
OVERLAP_RULE = 42.708
CAP_SURROUND = 0.2

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"(?i)([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")

DEVICE_DECK = """* cap_cmim unit of the kit's typical model, read from its current at {hz:g} Hz
.lib {models}/cornerCAP.lib cap_typ
vprobe top 0 dc 0 ac 1
xunit top 0 cap_cmim w={w:.6g} l={l:.6g}
.control
set num_threads=1
ac lin 1 {hz:g} {hz:g}
let farads = abs(imag(i(vprobe))) / (2 * pi * {hz:g})
print farads
.endc
.end
"""


class ReviewError(BenchError):
    """A netlist or an extraction that the review cannot use."""


@dataclass
class Unit:
    width: float
    length: float
    top: str
    bottom: str
    extra: float


def number(word):
    found = NUMBER.fullmatch(word.strip())
    if not found:
        raise ReviewError(f"{word!r} is not a SPICE number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def kit(*parts):
    if not os.environ.get("PDK_ROOT"):
        raise ReviewError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", *parts)


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-6)


# one unit alone

def device_parameters(words, where):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise ReviewError(f"{where}: {word!r} is not a parameter")
        found[key.lower()] = number(value)
    return found


def read_unit(text):
    """The unit's size, its plates and the capacitance between them that Magic puts beside the device."""
    devices, capacitors = [], []
    for line in text.splitlines():
        words = line.split("**")[0].split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0][0] in "Xx" and len(words) >= 4 and words[3] == DEVICE:
            devices.append((words[1], words[2], device_parameters(words[4:], line)))
        elif words[0][0] in "Cc" and len(words) == 4:
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise ReviewError(f"unit netlist: cannot read {line!r}")
    if len(devices) != 1:
        raise ReviewError(f"unit netlist: {len(devices)} {DEVICE} devices, need exactly one")
    top, bottom, sizes = devices[0]
    if "w" not in sizes or "l" not in sizes:
        raise ReviewError(f"unit netlist: the {DEVICE} device has no w or l")
    between = [farads for a, b, farads in capacitors if {a, b} == {top, bottom}]
    if len(between) != 1:
        raise ReviewError(f"unit netlist: {len(between)} capacitors between {top} and {bottom}, need exactly one")
    if between[0] <= 0:
        raise ReviewError(f"unit netlist: {between[0]:g} F between the plates")
    if sizes.get("m", 1) != 1:
        raise ReviewError(f"unit netlist: the {DEVICE} device has m = {sizes['m']:g}")
    return Unit(sizes["w"], sizes["l"], top, bottom, between[0])


def extract_unit(folder):
    """Runs the unit script into folder and returns the unit it extracted."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / UNIT_NETLIST
    netlist.unlink(missing_ok=True)

    # Magic exits 0 after a script error, so the netlist must come back.
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit("magic", "ihp-sg13g2.magicrc")),
                        str(UNIT_SCRIPT)], stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                       env=os.environ | {"MIM_UNIT_DIR": str(folder.resolve())}, cwd=folder, check=False)
    if not netlist.is_file():
        raise ReviewError(f"Magic wrote no {netlist}, see {folder / 'magic.log'}")
    return read_unit(netlist.read_text())


def device_deck(unit):
    return DEVICE_DECK.format(hz=PROBE_HZ, models=kit("ngspice", "models"), w=unit.width, l=unit.length)


def device_farads(folder):
    """The capacitance that the kit's model gives the unit, from the device run in folder."""
    log = Path(folder) / DEVICE_RUN / f"{DEVICE_RUN}.log"
    if not log.is_file():
        raise ReviewError(f"{log}: no such file")
    return printed(log.read_text(errors="replace"), "farads")


def unit_main(folder):
    try:
        unit = extract_unit(folder)
        runs = Path(folder) / DEVICE_RUN
        runs.mkdir(parents=True, exist_ok=True)
        run_ngspice(device_deck(unit), runs, DEVICE_RUN)
        device = device_farads(folder)
    except BenchError as error:
        print(f"mim unit: {error}", file=sys.stderr)
        return 1
    print(f"unit = {unit.width * 1e6:g} x {unit.length * 1e6:g} um, plates {unit.top} and {unit.bottom}")
    print(f"device_ff = {device * 1e15:.6g}")
    print(f"between_plates_ff = {unit.extra * 1e15:.6g}")
    return 0


# the extracted core

def core_block(text):
    found = list(re.finditer(rf"(?ims)^\.subckt\s+{CORE}\s.*?^\.ends\b[^\n]*", text))
    if len(found) != 1:
        raise ReviewError(f"{len(found)} subcircuits {CORE} in the netlist, need exactly one")
    return found[0]


def units_on(block, net, unit):
    """How many units of the size of unit lie between net and the ground plate."""
    count = 0
    for line in block.splitlines():
        words = line.split()
        nodes = [word.upper() for word in words[1:3]]
        if len(words) < 4 or words[0][0] not in "Xx" or words[3] != DEVICE or net not in nodes:
            continue
        sizes = device_parameters(words[4:], line)
        if nodes != [net, GROUND] or not (same(sizes.get("w", 0), unit.width) and same(sizes.get("l", 0), unit.length)):
            raise ReviewError(f"{CORE}: {line.strip()!r} is no {unit.width * 1e6:g} um unit from {net} to {GROUND}")
        count += round(sizes.get("m", 1))
    if count == 0:
        raise ReviewError(f"{CORE}: no {DEVICE} units on {net}")
    return count


def plate_line(block, net):
    """(index, words, farads) of the one capacitor between net and the ground plate."""
    found = []
    for index, line in enumerate(block.splitlines()):
        words = line.split()
        if words and words[0][0] in "Cc" and {word.upper() for word in words[1:3]} == {net, GROUND}:
            if len(words) != 4:
                raise ReviewError(f"{CORE}: cannot read {line.strip()!r}")
            found.append((index, words, number(words[3])))
    if len(found) != 1:
        raise ReviewError(f"{CORE}: {len(found)} capacitors between {net} and {GROUND}, need exactly one")
    return found[0]


def plates(text, unit):
    """{net: (units, farads between the plates)} of the capacitors in the core."""
    block = core_block(text).group(0)
    return {net: (units_on(block, net, unit), plate_line(block, net)[2]) for net in CAPACITORS}


def without_overlap(text, unit):
    """The netlist with each capacitor's plate-to-plate capacitance reduced by its units times the
    unit's own."""
    match = core_block(text)
    lines = match.group(0).splitlines()
    for net in CAPACITORS:
        block = "\n".join(lines)
        units = units_on(block, net, unit)
        index, words, farads = plate_line(block, net)
        left = farads - units * unit.extra
        if left <= 0:
            raise ReviewError(f"{CORE}: {net} holds {farads:g} F to {GROUND}, less than {units} units of "
                              f"{unit.extra:g} F")
        lines[index] = " ".join([*words[:3], f"{left:.6g}"])
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def clock_khz(folder, vdd):
    """Settled clock frequency of an osc run, as the osc post measures it."""
    name = Path(folder) / post.OSC_FILE
    d = load_wrdata(name, ["time", "v(clk)"])
    try:
        return frequency_khz(settle(periods(d["time"], d["v(clk)"], vdd), skip=post.SETTLE_SKIP))
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def offset_pct(freqs):
    return 100 * (freqs["extracted"] / freqs["without_overlap"] - 1)


def bench_main():
    try:
        folder, header, netlist, vdd = environment("DIR", "HEADER", "NETLIST", "VDD")
        folder = Path(folder)
        unit = extract_unit(folder / "unit")
        copy = folder / COPY
        copy.write_text(without_overlap(Path(netlist).read_text(), unit))

        # the two runs side by side, one ngspice thread and one folder each
        sources = {"extracted": netlist, "without_overlap": copy}
        with ThreadPoolExecutor(len(RUNS)) as pool:
            jobs = [pool.submit(simulate, command_deck(OSC_DECK, header, sources[name]), folder / name) for name in RUNS]
            for job in jobs:
                job.result()
        freqs = {name: clock_khz(folder / name, float(vdd)) for name in RUNS}
    except (BenchError, MeasureError) as error:
        print(f"mim: {error}", file=sys.stderr)
        return 1
    for name, figure in RUNS.items():
        print(f"{figure} = {freqs[name]:.9g}")
    print(f"offset_pct = {offset_pct(freqs):.6g}")
    return 0


# document

def figures(unit_folder, out):
    """Every figure of the document, read back from the unit's folder and the bench's run folder."""
    unit_folder = Path(unit_folder)
    folder = run_folder(out, "mim", CORNER, list(corners()))
    for path in (unit_folder / UNIT_NETLIST, folder / "cells.spice", folder / COPY, folder / "unit" / UNIT_NETLIST):
        if not path.is_file():
            raise ReviewError(f"{path}: no such file")
    unit = read_unit((unit_folder / UNIT_NETLIST).read_text())
    device = device_farads(unit_folder)

    # the bench must have taken the same unit out of the same netlist
    used = read_unit((folder / "unit" / UNIT_NETLIST).read_text())
    if not same(used.extra, unit.extra):
        raise ReviewError(f"the bench used {used.extra:g} F a unit, and {unit_folder} holds {unit.extra:g} F")
    core = plates((folder / "cells.spice").read_text(), unit)
    left = plates((folder / COPY).read_text(), unit)
    for net, (units, farads) in core.items():
        if not math.isclose(left[net][1], farads - units * unit.extra, rel_tol=1e-5):
            raise ReviewError(f"{folder / COPY}: {net} holds {left[net][1]:g} F, not {farads - units * unit.extra:g} F")
    vdd = float(corners()[CORNER]["vdd"])
    freqs = {name: clock_khz(folder / name, vdd) for name in RUNS}
    return unit, device, core, left, freqs


def write(unit, device, core, left, freqs):
    extra_ff, device_ff = unit.extra * 1e15, device * 1e15
    side = unit.width * 1e6
    top_side = side - 2 * CAP_SURROUND
    shielded_ff = OVERLAP_RULE * top_side ** 2 * 1e-3
    counts = {shown: core[net][0] for net, (_, shown) in CAPACITORS.items()}
    unit_rows = [("cap_cmim device", f"{device_ff:.3f}", "kit model, typical"),
                 (f"Between the plates ({unit.top} to {unit.bottom}), beside the device", f"{extra_ff:.3f}",
                  "extracted layout"),
                 ("TopMetal1 over Metal5, unshielded", f"{shielded_ff:.3f}", "area rule, not extracted")]
    core_rows = []
    for net, (name, shown) in CAPACITORS.items():
        units, farads = core[net]
        core_rows.append((f"{name} ({shown})", units, f"{units * device_ff:.1f}", f"{farads * 1e15:.2f}",
                          f"{farads * 1e15 / units:.2f}", f"{units * extra_ff:.2f}", f"{left[net][1] * 1e15:.2f}"))
    run_rows = [("Extracted core", f"{freqs['extracted']:.4f}"),
                ("Units' own share taken out", f"{freqs['without_overlap']:.4f}")]
    offset = offset_pct(freqs)
    per_unit = max(core[net][1] / core[net][0] for net in CAPACITORS) * 1e15
    inside = max(core[net][0] * unit.extra / core[net][1] for net in CAPACITORS)

    def paragraph(*sentences):
        return textwrap.fill(" ".join(sentences), width=100).splitlines() + [""]

    text = [f".. Generated by {TARGET} from plavon/review_mim.py. Do not edit.", "",
            "MIM overlap in the extracted core", "=================================", ""]
    text += paragraph(
        f"C1 and C2 of plavon_core are arrays of {side:g} um cap_cmim units, {counts['VC1']} between VC1 and VSS",
        f"and {counts['VC2']} between VC2 and VSS, in a ring of dummy units tied to VSS. Each unit is a Metal5",
        "bottom plate, the MIM top plate 40 nm above it, and a TopMetal1 plate joined to the top plate by Vmim.",
        "When the core is simulated from its layout, Magic extracts it with capacitance only, and the netlist",
        "holds a wiring capacitor between the plates of each array next to the cap_cmim devices. It comes to",
        f"up to {per_unit:.1f} fF a unit. We check here how much of it comes from inside a unit, where TopMetal1",
        "lies over Metal5 with the top plate in between, and what it does to the clock.")
    text += ["Layer stack", "-----------", ""]
    text += paragraph(
        "The layers of a unit are listed from the bottom up. The thicknesses are those of the kit's KLayout",
        "cross-section (sg13g2_for_EM.xs, section Metal5 and TopVia1), and the plane order is that of the",
        "kit's Magic extraction rules (ihp-sg13g2-extract.tech, section extract).")
    text += rst_table(("Layer", "GDS", "Magic type", "Plane order", "Thickness (um)", "Net"),
                      [("Metal5", "67/0", "metal5", "8", "0.49", "bottom plate"),
                       ("MIM dielectric", "36/0", "", "", "0.04", ""),
                       ("MIM", "36/0", "mimcap", "9 (cap1)", "0.15", "top plate"),
                       ("Vmim", "129/0", "mimcc", "9 to 10", "0.66", "top plate"),
                       ("TopMetal1", "126/0", "metal6", "10", "2.0", "top plate")])
    text += [""]
    text += paragraph(
        "TopMetal1 lies 0.85 um above Metal5, and the top plate lies in between, on the net of TopMetal1.",
        "Over the MIM every field line from TopMetal1 down ends on the top plate, and TopMetal1 does not see",
        f"Metal5 there on silicon. Magic's rule for TopMetal1 over Metal5 is {OVERLAP_RULE:g} aF/um2, which",
        f"would put {shielded_ff:.1f} fF on the {top_side:g} um TopMetal1 square of a unit. Magic places the cap1",
        "plane between metal5 and metal6, however, and the mimcap type on it shields that overlap like any",
        "layer between the two. No area term is therefore extracted inside the unit.")
    text += ["One unit alone", "--------------", ""]
    text += paragraph(
        "benches/review/mim_unit.tcl draws one unit with the kit generator sg13g2::cap_cmim_draw and the",
        "parameters of layout/plavon_core.tcl, writes it to GDS and reads it back as signoff does with the",
        "core, labels the plates and extracts it with ext2spice at cthresh 0. The device value is the kit's",
        "cap_cmim model at the unit's size, and the last row is the area rule above, for comparison.")
    text += rst_table(("Figure", "fF", "Source"), unit_rows)
    text += [""]
    text += paragraph(
        f"What Magic adds beside the device is {extra_ff:.2f} fF, or {100 * unit.extra / device:.2f} % of it.",
        "It is the fringe from the edge of TopMetal1 down to the rim of Metal5 that the bottom plate has",
        "outside the MIM (0.6 um wide). Nothing covers that rim, and this capacitance is real on silicon,",
        "with its size resting on Magic's fringe model. The cap_cmim model covers only the MIM dielectric",
        "and the top plate's own edge, and leaves the plates' wiring capacitance to extraction",
        "(capacitors_mod.lib, section cmim).")
    text += ["Extracted core", "--------------", ""]
    text += paragraph(
        "The units and the plate-to-plate capacitors are read from the netlist that signoff extracted from",
        "the core's layout for the runs below, and the devices' total is the units times the model value.",
        "The last two columns give the units' own share (units times the one-unit figure) and what is left",
        "in the copy of the netlist with that share taken out.")
    text += rst_table(("Capacitor", "Units", "Devices (fF)", "Extracted (fF)", "Per unit (fF)", "Units' own (fF)",
                       "Left (fF)"), core_rows, right=True)
    text += [""]
    if inside < 0.5:
        text += paragraph(
            f"The units' own share is at most {100 * inside:.0f} % of the extracted capacitor, and the rest comes",
            "from around the units. There the edges of the top plates face the Metal5 straps and the dummy top",
            "plates beside them, and the TopMetal1 and TopMetal2 feeds of VC1 and VC2 cross VSS wiring. No MIM",
            "plate lies between those conductors, and that capacitance is real as well.")
    else:
        text += paragraph(f"The units' own share is up to {100 * inside:.0f} % of the extracted capacitor.")
    text += ["Clock frequency", "---------------", ""]
    text += paragraph(
        f"The osc testbench runs at {CORNER} on the whole circuit with the extracted core, once on the netlist",
        "as extracted and once on the copy. Made by ``make review-mim``, which runs the mim bench of",
        "signoff/review.toml with signoff sim on the extracted core (without --schematic).")
    text += rst_table(("Netlist", "Frequency (kHz)"), run_rows, right=True)
    text += [""]
    text += paragraph(
        f"The clock on the extracted core is {offset:+.3f} % off the one without the units' own share.",
        "Because that share is real, the extracted netlist is simulated as it stands and is not corrected.")
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(text).rstrip() + "\n")


def main(argv):
    if len(argv) == 2 and argv[0] == "unit":
        return unit_main(argv[1])
    if argv == ["bench"]:
        return bench_main()
    if len(argv) > 1:
        print("usage: python3 -m plavon.review_mim [unit DIR | bench | OUT]", file=sys.stderr)
        return 2
    out = Path(argv[0]) if argv else OUT
    try:
        write(*figures(UNIT_OUT, out))
    except (BenchError, MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    print(DOC.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
