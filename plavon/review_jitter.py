"""Period jitter estimate from .noise at three corners, from the jitter benches of signoff/review.toml.

python3 -m plavon.review_jitter OUT writes doc/review/jitter.rst from the run folders that signoff sim left in
OUT, and python3 -m plavon.review_jitter models and ramp are the post scripts of jitter_models and jitter_ramp.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from plavon.measure import (MeasureError, check_settled, crossing, load_wrdata, reset_windows, slope, tcmp)
from plavon.review_runs import ROOT, corners, rst_table, run_folder

CORNERS = ("tt", "ss_1p08V_0C", "ff_1p32V_70C")
OUT = ROOT / "build" / "review" / "jitter"
DOC = ROOT / "doc" / "review" / "jitter.rst"
TARGET = "make review-jitter"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PERIOD = 1 / 32768

# the short ramps of jitter_ramp.sp start after this settling time, and the first of three is skipped
SETTLE = 60e-6
RAMP_VECTORS = ["time", "v(vc1)", "v(cmp)", "v(rst)", "v(xbias.vb)"]
VB_BAND = 0.02
# slope fits, as fractions of the trip and of VB
NEAR_TRIP = 0.9
MID_RAMP = (0.4, 0.6)

TRIP_COLUMNS = ["frequency", "inoise_spectrum", "onoise_spectrum"]
RAMP_COLUMNS = ["frequency", "onoise_spectrum"]
RESET_COLUMNS = ["frequency", "onoise_spectrum"]
MODEL_COLUMNS = ["frequency", "inoise_spectrum", "onoise_spectrum"]

# bias current of each device in jitter_models.sp
MODEL_DEVICES = {"rppd": 20e-9, "lv_nmos": 4e-9, "lv_pmos": 4e-9, "hv_nmos": 4e-9, "hv_pmos": 4e-9}
# a device whose white noise is below half of its expected level is taken as silent
SILENT = 0.5

# operating point checks
TRIP_CMP_BAND = 0.05
HOLD_BAND = 0.01
RESET_VC1 = 1e-3
# the trip servo must leave the gain flat between the first two frequencies
FLAT_GAIN = 0.01

# The ramp kernel oscillates with a period of 1/T in frequency, which the 20 points a decade of the
# noise runs cannot follow, so it is sampled on a fine grid up to DENSE_CYCLES/T and averaged above.
DENSE_CYCLES = 50
DENSE_POINTS = 200_000


# Noise arithmetic

def load_noise(path, columns):
    """Columns of a wrdata noise file; every density must be positive."""
    data = load_wrdata(str(path), columns)
    if not data[columns[0]][0] > 0:
        raise MeasureError(f"{path}: frequencies must be positive")
    for name in columns[1:]:
        if not np.all(data[name] > 0):
            raise MeasureError(f"{path}: {name} is not positive everywhere")
    return data


def _spectrum(f, density):
    f, s = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.size != s.size:
        raise MeasureError("a spectrum needs two or more frequencies, each with a density")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise MeasureError("a spectrum holds NaN or inf")
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise MeasureError("frequencies must be positive and strictly increasing")
    if not np.all(s > 0):
        raise MeasureError("densities must be positive")
    return f, s


def band_power(f, density):
    """Integral of the squared density over the sweep, exact for a power law between samples."""
    f, s = _spectrum(f, density)
    power = s ** 2
    ratio = f[1:] / f[:-1]
    rise = np.log(power[1:] / power[:-1]) / np.log(ratio) + 1
    flat = np.abs(rise) < 1e-9
    safe = np.where(flat, 1.0, rise)
    parts = np.where(flat, power[:-1] * f[:-1] * np.log(ratio),
                     power[:-1] * f[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(parts))


def band_rms(f, density, stop=None):
    """rms of the density from the first frequency to stop, or over the whole sweep."""
    f, s = _spectrum(f, density)
    if stop is not None:
        if not f[0] < stop <= f[-1]:
            raise MeasureError(f"band edge {stop:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
        edge = interpolate(f, s, stop)
        inside = f < stop
        f, s = np.append(f[inside], stop), np.append(s[inside], edge)
    return math.sqrt(band_power(f, s))


def interpolate(f, density, points):
    """Density at the points, interpolated on log scales."""
    f, s = _spectrum(f, density)
    return np.exp(np.interp(np.log(points), np.log(f), np.log(s)))


def ramp_charge(f, current, duration):
    """rms of the charge that a noise current of the given density delivers over one ramp.

    The ramp integrates the current over its duration T, whose power response is
    (sin(pi f T) / (pi f))^2."""
    f, s = _spectrum(f, current)
    if not duration > 0:
        raise MeasureError(f"ramp duration {duration:g} s is not positive")
    split = min(f[-1], DENSE_CYCLES / duration)
    if not split > f[0]:
        raise MeasureError(f"the sweep starts at {f[0]:g} Hz, above {DENSE_CYCLES} cycles of the ramp")
    grid = np.geomspace(f[0], split, DENSE_POINTS)
    kernel = (duration * np.sinc(grid * duration)) ** 2
    power = np.trapezoid(interpolate(f, s, grid) ** 2 * kernel, grid)
    above = f > split
    if np.any(above):
        points = np.concatenate([[split], f[above]])
        power += band_power(points, interpolate(f, s, points) / (math.pi * points * math.sqrt(2)))
    return math.sqrt(power)


def comparator_noise(f, inoise, onoise):
    """Input-referred rms noise of the comparator over its own response, its low-frequency gain and
    the -3 dB frequency of that gain."""
    f, vin = _spectrum(f, inoise)
    _, vout = _spectrum(f, onoise)
    gain = vout / vin
    if abs(gain[1] / gain[0] - 1) > FLAT_GAIN:
        raise MeasureError(f"the gain moves from {gain[0]:.4g} to {gain[1]:.4g} between the first two "
                           f"frequencies, so the low end is not its DC value")
    low = gain[0]
    below = np.flatnonzero(gain < low / math.sqrt(2))
    if below.size == 0:
        raise MeasureError(f"the gain does not fall by 3 dB up to {f[-1]:g} Hz")
    k = below[0]
    corner = math.exp(np.interp(math.log(low / math.sqrt(2)), np.log([gain[k], gain[k - 1]]),
                                np.log([f[k], f[k - 1]])))
    return {"sigma": math.sqrt(band_power(f, vout)) / low, "gain": float(low), "f3db": corner}


def timing(sigma_v, rate):
    """Timing error of a voltage error on a ramp of the given slope."""
    if not (math.isfinite(sigma_v) and sigma_v >= 0):
        raise MeasureError(f"noise {sigma_v} V is not a finite non-negative value")
    if not (math.isfinite(rate) and rate > 0):
        raise MeasureError(f"ramp slope {rate} V/s is not positive")
    return sigma_v / rate


def period_jitter(ramp_terms):
    """rms period of two ramps, each with the given independent timing errors."""
    terms = np.asarray(ramp_terms, dtype=float)
    if terms.size == 0 or not np.all(np.isfinite(terms)) or np.any(terms < 0):
        raise MeasureError(f"ramp terms {ramp_terms} must be finite and non-negative")
    return math.sqrt(2 * float(np.sum(terms ** 2)))


def resistor_ratio(f, inoise, onoise, temp_c):
    """Noise current of a resistor at the low end over 4kT/R, with R the low-end gain."""
    _, i = _spectrum(f, inoise)
    _, v = _spectrum(f, onoise)
    resistance = v[0] / i[0]
    return float(i[0] ** 2 / (4 * BOLTZMANN * (temp_c + 273.15) / resistance)), float(resistance)


def mos_ratio(inoise, current):
    """Lowest noise current of a diode-connected MOS over the shot noise 2qI of its subthreshold
    current."""
    floor = float(np.min(np.asarray(inoise, dtype=float)))
    if not (current > 0 and floor > 0):
        raise MeasureError(f"current {current} A and noise floor {floor} must be positive")
    return floor ** 2 / (2 * CHARGE * current)


# Run folders

def printed(log, name):
    """The value that a control block printed as 'name = number'."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} values of {name}, need exactly one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None


def check_solver(log):
    """KLU gives wrong .noise results, so every analysis must have used Sparse."""
    solvers = re.findall(r"(?im)^using (.+?) as direct linear solver", log)
    if not solvers or any(not s.upper().startswith("SPARSE") for s in solvers):
        raise MeasureError(f"the analyses used {solvers or 'no named solver'}, not only SPARSE")


def _log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text()


def measure_models(folder, temp):
    folder = Path(folder)
    check_solver(_log(folder))
    result = {}
    for device, current in MODEL_DEVICES.items():
        d = load_noise(folder / f"noise_{device}.txt", MODEL_COLUMNS)
        if device == "rppd":
            ratio, resistance = resistor_ratio(d["frequency"], d["inoise_spectrum"], d["onoise_spectrum"], temp)
        else:
            ratio, resistance = mos_ratio(d["inoise_spectrum"], current), None
        if ratio < SILENT:
            raise MeasureError(f"{folder}: {device} makes {ratio:.3g} of its expected white noise")
        result[device] = {"ratio": ratio, "resistance": resistance, "low": float(d["inoise_spectrum"][0])}
    return result


def measure_noise(folder, vdd):
    folder = Path(folder)
    log = _log(folder)
    check_solver(log)
    op = {name: printed(log, name) for name in ("trip_vc1", "trip_cmp", "trip_vb", "trip_x", "ramp_vc1",
                                                 "ramp_vb", "ramp_current", "reset_vc1")}
    if abs(op["trip_cmp"] - vdd / 2) > TRIP_CMP_BAND * vdd:
        raise MeasureError(f"CMP = {op['trip_cmp']:.4g} V at the trip hold, not near VDD/2")
    if not 0.9 * op["trip_vb"] < op["trip_vc1"] < 1.1 * op["trip_vb"]:
        raise MeasureError(f"the trip hold sits at {op['trip_vc1']:.4g} V, far from VB = {op['trip_vb']:.4g} V")
    if abs(op["ramp_vc1"] - op["ramp_vb"] / 2) > HOLD_BAND * op["ramp_vb"]:
        raise MeasureError(f"the ramp hold sits at {op['ramp_vc1']:.4g} V, not at half of VB")
    if not op["ramp_current"] > 0:
        raise MeasureError(f"the ramp current {op['ramp_current']:.4g} A does not charge VC1")
    if abs(op["reset_vc1"]) > RESET_VC1:
        raise MeasureError(f"VC1 = {op['reset_vc1']:.4g} V with RST high, the switch is not on")
    trip = load_noise(folder / "noise_trip.txt", TRIP_COLUMNS)
    ramp = load_noise(folder / "noise_ramp.txt", RAMP_COLUMNS)
    reset = load_noise(folder / "noise_reset.txt", RESET_COLUMNS)
    return {"op": op, "trip": trip, "ramp": ramp, "reset": reset}


def measure_ramp(folder, vdd, vtrip, vb_hold):
    """Slopes at mid-ramp and near the trip, ramp duration and TCMP of the short ramps."""
    d = load_wrdata(str(Path(folder) / "ramp.txt"), RAMP_VECTORS)
    t, vc1 = d["time"], d["v(vc1)"]
    vb = check_settled(t, d["v(xbias.vb)"], SETTLE, t[-1], VB_BAND)
    mid, near, duration = [], [], []
    for start, end in reset_windows(t, d["v(rst)"], vdd, skip=1):
        inside = (t >= start) & (t <= end)
        tw, vw = t[inside], vc1[inside]
        t_trip = crossing(tw, vw, vtrip)
        mid.append(slope(t, vc1, crossing(tw, vw, MID_RAMP[0] * vb_hold), crossing(tw, vw, MID_RAMP[1] * vb_hold)))
        near.append(slope(t, vc1, crossing(tw, vw, NEAR_TRIP * vtrip), t_trip))
        duration.append(t_trip - start)
    delay = tcmp(t, vc1, d["v(cmp)"], d["v(rst)"], vdd, vtrip, cmp_falls=True)
    return {"vb": vb, "mid": float(np.mean(mid)), "near": float(np.mean(near)),
            "duration": float(np.mean(duration)), "tcmp": float(np.mean(delay))}


def estimate(out, corner):
    entry, names = corners()[corner], list(corners())
    models = measure_models(run_folder(out, "jitter_models", corner, names), entry["temp"])
    noise = measure_noise(run_folder(out, "jitter_noise", corner, names), entry["vdd"])
    op = noise["op"]
    ramp = measure_ramp(run_folder(out, "jitter_ramp", corner, names), entry["vdd"], op["trip_vc1"], op["ramp_vb"])
    trip, current, reset = noise["trip"], noise["ramp"], noise["reset"]

    cmp = comparator_noise(trip["frequency"], trip["inoise_spectrum"], trip["onoise_spectrum"])
    cmp_band = 1 / (2 * ramp["tcmp"])
    cmp_wide = band_rms(trip["frequency"], trip["inoise_spectrum"], cmp_band)
    c1 = op["ramp_current"] / ramp["mid"]
    charge = ramp_charge(current["frequency"], current["onoise_spectrum"], ramp["duration"])
    floor = float(np.min(current["onoise_spectrum"]))
    v_reset = band_rms(reset["frequency"], reset["onoise_spectrum"])

    volts = {"comparator": cmp["sigma"], "current": charge / c1, "reset": v_reset}
    seconds = {key: timing(value, ramp["near"]) for key, value in volts.items()}
    wide = dict(seconds, comparator=timing(cmp_wide, ramp["near"]))
    period = period_jitter(list(seconds.values()))
    return {"models": models, "op": op, "ramp": ramp, "cmp": cmp, "cmp_band": cmp_band, "cmp_wide": cmp_wide,
            "c1": c1, "charge": charge, "floor": floor, "excess": floor ** 2 / (2 * CHARGE * op["ramp_current"]),
            "volts": volts, "seconds": seconds, "one_ramp": math.sqrt(sum(x ** 2 for x in seconds.values())),
            "period": period, "ppm": 1e6 * period / PERIOD,
            "period_wide": period_jitter(list(wide.values()))}


def collect(out, corner_list=CORNERS):
    results, failed = {}, {}
    for corner in corner_list:
        try:
            results[corner] = estimate(out, corner)
        except MeasureError as error:
            failed[corner] = str(error)
    return results, failed


# Document

def _cell(value, scale=1, digits=3):
    return f"{value * scale:.{digits}g}"


def tables(results):
    done = [c for c in CORNERS if c in results]
    out = []

    rows = []
    sizes = {"rppd": "w=0.5u l=96u b=199", "lv_nmos": "w=0.3u l=5u", "lv_pmos": "w=1u l=10u",
             "hv_nmos": "w=0.3u l=0.45u", "hv_pmos": "w=0.3u l=0.45u"}
    for device, current in MODEL_DEVICES.items():
        reference = "4kT/R at 1 Hz" if device == "rppd" else "2qI, lowest point"
        row = [device, sizes[device], _cell(current, 1e9), reference]
        row += [f"{results[c]['models'][device]['ratio']:.3f}" for c in done]
        if device == "rppd" or "tt" not in results:
            row.append("")
        else:
            tt = results["tt"]["models"][device]
            row.append(f"{tt['low'] ** 2 / (tt['ratio'] * 2 * CHARGE * current):.0f}")
        rows.append(row)
    out.append(("Noise of the device models",
                ["Device", "Size", "Current (nA)", "Reference"] + [f"{c}" for c in done] +
                ["1 Hz over floor, tt"], rows))

    rows = []
    for c in done:
        r, op, ramp = results[c], results[c]["op"], results[c]["ramp"]
        rows.append([c, _cell(op["trip_vb"], 1e3, 5), _cell(op["trip_vc1"], 1e3, 5), _cell(r["cmp"]["gain"], 1, 4),
                     _cell(r["cmp"]["f3db"], 1e-3), _cell(op["ramp_current"], 1e9, 4), _cell(ramp["mid"], 1e-3, 4),
                     _cell(ramp["near"], 1e-3, 4), _cell(r["c1"], 1e12, 4), _cell(ramp["duration"], 1e6, 4),
                     _cell(ramp["tcmp"], 1e9)])
    out.append(("Operating points and ramps",
                ["Corner", "VB (mV)", "Trip (mV)", "Gain at trip", "-3 dB (kHz)", "Ramp current (nA)",
                 "Slope mid-ramp (V/ms)", "Slope near trip (V/ms)", "C1 (pF)", "Ramp to trip (us)", "TCMP (ns)"],
                rows))

    rows = []
    for c in done:
        r = results[c]
        rows.append([c, _cell(r["volts"]["comparator"], 1e6), _cell(r["cmp_wide"], 1e6),
                     _cell(r["floor"], 1e15), f"{r['excess']:.2f}", _cell(r["charge"], 1e18),
                     _cell(r["volts"]["current"], 1e6), _cell(r["volts"]["reset"], 1e6)])
    out.append(("Noise at VC1, one ramp",
                ["Corner", "Comparator (uV)", "Comparator to 1/(2 TCMP) (uV)", "Current floor (fA/rtHz)",
                 "Floor over 2qI", "Ramp charge (aC)", "Ramp current (uV)", "Reset (uV)"], rows))

    rows = []
    for c in done:
        r = results[c]
        s = r["seconds"]
        rows.append([c, _cell(s["comparator"], 1e9), _cell(s["current"], 1e9), _cell(s["reset"], 1e9),
                     _cell(r["one_ramp"], 1e9), _cell(r["period"], 1e9), f"{r['ppm']:.0f}",
                     _cell(r["period_wide"], 1e9)])
    out.append(("Period jitter",
                ["Corner", "Comparator (ns)", "Ramp current (ns)", "Reset (ns)", "One ramp (ns)",
                 "Period (ns rms)", "Period (ppm)", "Period, comparator to 1/(2 TCMP) (ns)"], rows))
    return out


def largest_terms(results):
    """One sentence on the largest timing error of a ramp at each measured corner."""
    names = {"comparator": "the comparator", "current": "the ramp current", "reset": "the reset"}
    largest = {c: max(r["seconds"], key=r["seconds"].get) for c, r in results.items()}
    share = {c: 100 * r["seconds"][largest[c]] ** 2 / r["one_ramp"] ** 2 for c, r in results.items()}
    if len(set(largest.values())) == 1:
        key = next(iter(largest.values()))
        low, high = min(share.values()), max(share.values())
        part = f"{low:.0f} %" if round(low) == round(high) else f"{low:.0f} to {high:.0f} %"
        return (f"{names[key].capitalize()} is the largest term at every corner measured, with {part} of the "
                f"variance of a ramp.")
    return " ".join(f"At {c}, {names[largest[c]]} is the largest term, with {share[c]:.0f} % of the variance "
                    f"of a ramp." for c in CORNERS if c in results)


TEXT = {
    "Period jitter":
        "Each voltage at VC1 is divided by the slope near the trip, the three terms of a ramp are added in "
        "power, and a period holds two ramps. The ppm column is the rms period over 1/32.768 kHz. The last "
        "column takes the comparator's band as 1/(2 TCMP) instead of its small-signal response, because in a "
        "ramp the comparator decides within about TCMP and not at a fixed operating point.",
    "Noise at VC1, one ramp":
        "The comparator column is its output noise over the gain at 1 Hz, and the next column the input-referred "
        "density integrated from 1 Hz to 1/(2 TCMP). The current floor is the lowest point of the density of "
        "the ramp current's noise, and the floor over 2qI shows how far the mirror and the bias raise it above "
        "the shot noise of the same current. The ramp current column is the ramp charge over C1.",
    "Operating points and ramps":
        "The trip and the gain come from the comparator run, the ramp current from the ramp current run, and "
        "the slopes, the time from the fall of RST to the trip and TCMP from the short transient. The slope "
        "mid-ramp is fitted from 40 to 60 % of VB, where the ramp current is taken, and C1 is that current over "
        "that slope. The slope near the trip is fitted from 90 % of the trip to the trip.",
    "Noise of the device models":
        "We check first that the kit's models make noise in ngspice, in benches/review/jitter_models.sp. Each "
        "device is fed by an ideal current source, which is silent, so the input-referred noise of its run is "
        "the device's own noise current. The rppd resistor is compared with 4kT/R at 1 Hz, with R its "
        "small-signal resistance, so rppd makes its thermal noise and needs no estimate by hand. Each "
        "diode-connected MOS device is compared with the shot noise 2qI of its subthreshold current at the "
        "lowest point of its spectrum. The lv PMOS of the mirror's size has a flat floor above 2qI, which is "
        "what its model gives at this current. The last column is the flicker noise power at 1 Hz over the "
        "floor. A corner fails if any ratio falls below 0.5.",
}

METHOD = [
    "How the noise is taken", "----------------------", "",
    "benches/review/jitter_noise.sp holds plavon_bias, plavon_core and the estimated wire loads, with EN pulled "
    "high through 10 kohm and RST and SW low, and makes three .noise runs with 20 points a decade.", "",
    "* Comparator. A servo holds VC1 where CMP sits at VDD/2, which is just above VB. Its integrator has a time "
    "constant of 10^12 s, so its loop is open from 1 Hz up and the run sees the comparator on its own. The output "
    "is CMP and the input is the source in series with VC1. We integrate the output noise from 1 Hz to 100 MHz "
    "and divide it by the gain at 1 Hz, which weighs the input-referred density by the comparator's own "
    "small-signal response at the trip. CMP carries its wire load but not plavon_ctrl, whose latch pulls CMP "
    "high in a DC solution.",
    "* Ramp current. VC1 is held at half of VB, and the noise of the current into the hold is read through a "
    "noiseless transresistance of 1 ohm from 1 Hz to 100 MHz. It holds the charging mirror, the comparator's "
    "load current through MCG and the bias noise that reaches them. The charge over one ramp is the density "
    "weighted by (sin(pi f T)/(pi f))^2, with T the time from the fall of RST to the trip.",
    "* Reset. With RST high and VC1 free, the noise of VC1 is integrated from 1 Hz to 10 GHz, which is the kT/C "
    "sample that MRS leaves on C1 as it opens. The share of C2 onto C1 that follows leaves a sample of its own, "
    "which is not estimated here.", "",
    "The slopes and the ramp time come from a short transient of benches/review/jitter_ramp.sp with SW held low. "
    f"The bias settles for {SETTLE * 1e6:.0f} us, then three ramps follow, of which the first is skipped. The "
    "noise runs need .option rshunt=1e12 for their DC solution, as the bias bench does.", "",
    "Note that the estimate leaves out flicker noise below 1 Hz, and that the noise of the bias reaches both the "
    "trip and the ramp current. The two are added here as if they were independent, although part of them is "
    "correlated. The two ramps of a period are also taken as independent.", ""]


def document(results, failed):
    lines = [f".. Generated by {TARGET} (python3 -m plavon.review_jitter), not edited by hand.", "",
             "Period jitter estimate", "======================", "",
             "The period jitter of Plavon is an estimate from ngspice's small-signal noise analysis (.noise), "
             "because ngspice has no periodic noise analysis and its devices make no noise in a transient. We take "
             "three independent timing errors in each ramp: the comparator's noise at its trip, the charge that "
             "the noise of the ramp current adds to C1 and the kT/C sample that the reset switch leaves on C1. "
             "Each is a voltage at VC1, divided by the slope of the ramp near the trip. The runs are the benches "
             "jitter_models, jitter_noise and jitter_ramp of signoff/review.toml, which signoff sim makes with "
             "--schematic at the corner named in each table, because the comparator's figures are read inside "
             "the core. Every figure therefore comes from the schematic netlists, with plavon_bias and "
             "plavon_core run together, and each run is in build/review/jitter/spec/BENCH/CORNER. The extracted "
             "core and the mismatch samples were not run.", ""]
    sections = {title: (header, rows) for title, header, rows in tables(results)}

    def section(title):
        header, rows = sections[title]
        return [title, "-" * len(title), "", TEXT[title], ""] + rst_table(header, rows) + [""]

    lines += section("Period jitter")
    if results:
        lines += [largest_terms(results), ""]
    lines += section("Noise at VC1, one ramp") + section("Operating points and ramps")
    lines += METHOD + section("Noise of the device models")
    if failed:
        lines += ["Corners not measured", "--------------------", "",
                  "The target fails while any corner is listed here.", ""]
        lines += [f"* {corner}: {reason}" for corner, reason in failed.items()] + [""]
    return "\n".join(lines)


def post(bench):
    """Figures of one run of jitter_models or jitter_ramp. The ramp's own VB stands in for the trip,
    which only the noise run knows, so the slope is printed at mid-ramp alone."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        if bench == "models":
            found = measure_models(folder, float(os.environ["SIGNOFF_TEMP"]))
            figures = [(f"{device}_noise_ratio", entry["ratio"]) for device, entry in found.items()]
        else:
            d = load_wrdata(str(Path(folder) / "ramp.txt"), RAMP_VECTORS)
            vb = check_settled(d["time"], d["v(xbias.vb)"], SETTLE, d["time"][-1], VB_BAND)
            ramp = measure_ramp(folder, float(os.environ["SIGNOFF_VDD"]), vb, vb)
            figures = [("vb_mv", vb * 1e3), ("slope_mid_v_per_ms", ramp["mid"] * 1e-3)]
    except KeyError as missing:
        print(f"jitter_{bench}: {missing} is not set; run it from signoff", file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"jitter_{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if argv in (["models"], ["ramp"]):
        return post(argv[0])
    if len(argv) > 1:
        print("usage: python3 -m plavon.review_jitter [models | ramp | OUT]", file=sys.stderr)
        return 2
    results, failed = collect(Path(argv[0]) if argv else OUT)
    for title, header, rows in tables(results):
        print(title)
        print("\n".join(rst_table(header, rows)))
        print()
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(document(results, failed))
    print(f"wrote {DOC.relative_to(ROOT)}")
    for corner, reason in failed.items():
        print(f"review-jitter: {corner} not measured: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
