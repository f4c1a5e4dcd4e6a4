"""Model sweeps over temperature, supply and leakage at the three corners: python3 -m plavon.sweeps"""

import resource
import subprocess
import sys
import time
from pathlib import Path

from plavon.bias_bench import BenchError
from plavon.measure import MeasureError
from plavon.model_bench import run_model

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sweeps"
CORNERS = ["tt", "ss_1p08V_0C", "ff_1p32V_70C"]
NOMINAL_VDD = 1.2
VDD_MIN, VDD_MAX, VDD_STEP = 1.08, 1.32, 0.01
TEMP_MIN, TEMP_MAX, TEMP_STEP = 0.0, 70.0, 1.0
SUPPLY_TEMPS = (0, 27, 70)
LEAK_SCALES = (1.0, 0.0, 0.5, 2.0)
# one transistor run to set the model's CPU time against: the osc testbench at tt, schematic
TRANSISTOR_RUN = ["signoff", "sim", "signoff/plavon.toml", "osc", "--corner", "tt", "--schematic",
                  "--samples", "0", "-j", "1", "--out", "build/sweeps/transistor_osc"]


def params(corner):
    path = ROOT / "model" / f"plavon_{corner}.params"
    if not path.exists():
        raise BenchError(f"{path} is missing; make model-params writes it")
    return path


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(step):
    start = child_cpu()
    result = step()
    return result, child_cpu() - start


def transistor_run():
    with open(OUT / "transistor_osc.log", "w") as log:
        done = subprocess.run(TRANSISTOR_RUN, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(TRANSISTOR_RUN)} exited {done.returncode}, see {OUT}/transistor_osc.log")


def temperature_sweep(corner, scale, folder):
    points = int(round((TEMP_MAX - TEMP_MIN) / TEMP_STEP)) + 1
    return run_model(folder, params(corner), TEMP_MIN, NOMINAL_VDD, leak_scale=scale, points=points,
                     temp_step=TEMP_STEP)


def supply_sweep(corner, temp, folder):
    points = int(round((VDD_MAX - VDD_MIN) / VDD_STEP)) + 1
    return run_model(folder, params(corner), temp, VDD_MIN, points=points, vdd_step=VDD_STEP)


def write(path, found, heading):
    lines = [f"# {heading}, written by python3 -m plavon.sweeps from the model", "temp vdd freq_khz"]
    lines += [f"{temp:.3f} {vdd:.4f} {1e6 / period:.6f}" for temp, vdd, period in (found[i] for i in sorted(found))]
    path.write_text("\n".join(lines) + "\n")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    cpu = []
    try:
        for corner in CORNERS:
            for scale in LEAK_SCALES:
                found, seconds = timed(lambda: temperature_sweep(corner, scale, OUT))
                write(OUT / f"temp_{corner}_leak_{scale:g}.txt", found,
                      f"frequency against temperature at {corner}, 1.2 V, leakage scaled by {scale:g}")
                cpu.append((f"temperature, {corner}, leakage x{scale:g}", len(found), seconds))
            for temp in SUPPLY_TEMPS:
                found, seconds = timed(lambda: supply_sweep(corner, temp, OUT))
                write(OUT / f"supply_{corner}_{temp}C.txt", found, f"frequency against supply at {corner}, {temp} C")
                cpu.append((f"supply, {corner}, {temp} C", len(found), seconds))

        wall = time.monotonic()
        _, seconds = timed(transistor_run)
        cpu.append(("transistors: osc testbench, tt, 480 us, schematic", 1, seconds))
        wall = time.monotonic() - wall
    except (BenchError, MeasureError) as failure:
        print(f"sweeps: {failure}", file=sys.stderr)
        return 1

    lines = ["# CPU seconds of each sweep, written by python3 -m plavon.sweeps", "sweep;points;cpu_s"]
    lines += [f"{name};{points};{seconds:.2f}" for name, points, seconds in cpu]
    (OUT / "cpu.txt").write_text("\n".join(lines) + "\n")
    for name, points, seconds in cpu:
        print(f"{name:<50} {points:>4} points {seconds:>8.2f} s CPU")
    print(f"transistor run wall time {wall:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
