import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

def draw(path, shapes):
    layers = rules.kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, box in shapes:
        index = layout.layer(*layers[name])
        top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def tie(x, y):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            ("Cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


# one small violating shape for each rule
CASES = {
    "LU.b": [("Activ", (0, 0, 2, 2)), *tie(30, 0)],
    "M1.e": [("Metal1", (0, 0, 5, 1)), ("Metal1", (0, 1.2, 5, 1.4))],
    "M2.e": [("Metal2", (0, 0, 5, 0.5)), ("Metal2", (0, 0.72, 5, 0.92))],
    "M3.e": [("Metal3", (0, 0, 5, 0.5)), ("Metal3", (0, 0.72, 5, 0.92))],
    "M4.e": [("Metal4", (0, 0, 5, 0.5)), ("Metal4", (0, 0.72, 5, 0.92))],
    "M5.e": [("Metal5", (0, 0, 5, 0.5)), ("Metal5", (0, 0.72, 5, 0.92))],
    "M2.f": [("Metal2", (0, 0, 12, 12)), ("Metal2", (0, 12.4, 12, 12.8))],
    "TM2.bR": [("TopMetal2", (0, 0, 60, 6)), ("TopMetal2", (0, 10, 60, 12))],
}


@pytest.mark.parametrize("rule", sorted(CASES))
def test_violation_is_found(tmp_path, rule):
    code, output = run(draw(tmp_path / "case.gds", CASES[rule]))
    assert code == 1, output
    found = [line for line in output.splitlines() if line.startswith(rule + ":")]
    assert len(found) == 1, output
    assert "(" in found[0] and ")" in found[0]


def test_clean_layout_passes(tmp_path):
    shapes = [
        ("Activ", (0, 0, 2, 2)), *tie(15, 0),
        # wide lines at their spacing
        ("Metal1", (0, 10, 5, 11)), ("Metal1", (0, 11.22, 5, 11.42)),
        ("Metal2", (0, 20, 12, 32)), ("Metal2", (0, 32.6, 12, 33)),
        ("Metal3", (0, 40, 5, 40.5)), ("Metal3", (0, 40.74, 5, 40.94)),
        ("TopMetal2", (0, 50, 60, 56)), ("TopMetal2", (0, 61, 60, 63)),
        # closer, but over a short run or beside a line that is not wide
        ("Metal1", (20, 10, 25, 11)), ("Metal1", (20, 11.2, 20.9, 11.4)),
        ("Metal4", (20, 20, 25, 20.39)), ("Metal4", (20, 20.6, 25, 20.8)),
        ("TopMetal2", (20, 70, 60, 76)), ("TopMetal2", (20, 78, 60, 80)),
    ]
    code, output = run(draw(tmp_path / "clean.gds", shapes))
    assert code == 0, output
    assert "0 violations" in output


def test_missing_layout_fails(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code != 0
    assert "no such layout" in output


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a layout")
    code, output = run(path)
    assert code != 0
    assert "cannot read" in output
