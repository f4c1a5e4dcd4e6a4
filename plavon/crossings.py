"""Gathers the figures of make crossings into doc/review/crossings.rst, against the specification's limits."""

import csv
import sys
import tomllib
from pathlib import Path

from plavon.bias_bench import BenchError, printed

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "review.toml"
LIMITS = ROOT / "signoff" / "plavon.limits.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "review" / "crossings.rst"
TARGET = "make crossings"
# the kit's typical sheet resistances, ohm/sq, which the ratio corners move rhigh's against
TYPICAL_SHEET = {"rsh_rhigh": 1360.0, "rsh_rppd": 260.0}
# a ratio corner's strips must read the move that its params set within this many points
SHEET_TOLERANCE_PCT = 1.0
SHEET_FIGURES = ("rhigh_kohm", "rppd_kohm", "ratio_pct")


class GatherError(RuntimeError):
    pass


def limits_of(rows):
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


def rows_and_corners():
    """The crossings' rows, each held to the locked limit of the row of the same name, and the corners of
    the review configuration that the locked file does not have."""
    config = tomllib.loads(CONFIG.read_text())
    locked_file = tomllib.loads(LIMITS.read_text())
    locked = limits_of(locked_file["spec"])
    rows = config["spec"]
    for row in rows:
        if row["name"] not in locked:
            raise GatherError(f"{CONFIG.name}: row {row['name']} has no row of that name in the specification")
        if (row.get("min"), row.get("max")) != locked[row["name"]]:
            raise GatherError(f"{CONFIG.name}: row {row['name']} has limits {row.get('min')}, {row.get('max')}, "
                              f"the specification {locked[row['name']]}")
    locked_corners = {corner["name"] for corner in locked_file["corner"]}
    crossing = [corner for corner in config["corner"] if corner["name"] not in locked_corners]
    return rows, [corner["name"] for corner in crossing], crossing


def read_values(out):
    """(row, where) -> (value, unit, netlist) from every bench folder's values.csv."""
    values = {}
    for path in sorted(Path(out).glob("*/spec/values.csv")):
        with open(path, newline="") as f:
            for entry in csv.DictReader(f):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    continue
                values[(entry["row"], entry["where"])] = (value, entry["unit"], entry["netlist"])
    return values


def sheets(out, corners):
    """{corner: {figure: value}} from the sheet bench's run logs."""
    found = {}
    for corner in corners:
        log = Path(out) / "sheet" / "spec" / "sheet" / corner / "run.log"
        if not log.is_file():
            raise GatherError(f"{log}: no such file, so the sheet bench did not run at {corner}")
        text = log.read_text(errors="replace")
        try:
            found[corner] = {name: printed(text, name) for name in SHEET_FIGURES}
        except BenchError as error:
            raise GatherError(f"{log}: {error}") from None
    return found


def sheet_misses(corner_table, found):
    """A ratio corner whose strips did not move as its params set, so the kit's own sheet won."""
    misses = []
    for corner in corner_table:
        params = corner.get("params", {})
        moved = {key: params[key] / TYPICAL_SHEET[key] for key in TYPICAL_SHEET if key in params}
        if not moved:
            continue
        wanted = 100 * (moved.get("rsh_rhigh", 1.0) / moved.get("rsh_rppd", 1.0) - 1)
        read = found[corner["name"]]["ratio_pct"]
        if abs(read - wanted) > SHEET_TOLERANCE_PCT:
            misses.append(f"the strips at {corner['name']} read a ratio {read:+.2f} % from typical, "
                          f"against the {wanted:+.2f} % that its params set")
    return misses


def corner_of(where, corners):
    """The corner that a figure's place names, as the longest corner name that begins it."""
    named = [c for c in corners if where == c or (where.startswith(c) and not where[len(c)].isalnum())]
    return max(named, key=len) if named else None


def judge(value, low, high):
    if low is not None and value < low:
        return False
    if high is not None and value > high:
        return False
    return True


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".rstrip()
    if low is not None:
        return f"at least {low:g} {unit}".rstrip()
    return f"at most {high:g} {unit}".rstrip()


def gather(out):
    rows, corners, corner_table = rows_and_corners()
    values = read_values(out)
    table, misses = [], []
    for row in rows:
        low, high = row.get("min"), row.get("max")
        unit = row.get("unit", "")
        for corner in corners:
            found = [(where, v) for (name, where), v in values.items()
                     if name == row["name"] and corner_of(where, corners) == corner]
            if not found:
                table.append((row["name"], corner, "no figure", limit_text(low, high, unit), "MISS"))
                misses.append(f"{row['name']} at {corner} has no figure, because its run failed or was not made")
                continue
            for where, (value, unit_found, netlist) in sorted(found):
                if netlist != "schematic":
                    raise GatherError(f"{row['name']} at {where}: netlist {netlist}, expected schematic")
                ok = judge(value, low, high)
                table.append((row["name"], where, f"{value:.4g}", limit_text(low, high, unit), "met" if ok else "MISS"))
                if not ok:
                    misses.append(f"{row['name']} at {where} reads {value:.4g} {unit}, against "
                                  f"{limit_text(low, high, unit)}".rstrip())
    found = sheets(out, corners)
    misses += sheet_misses(corner_table, found)
    return table, misses, corner_table, found


def rst_table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(x).ljust(w) for x, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def corner_rows(corner_table):
    rows = []
    for c in corner_table:
        passives = c.get("res", "typ")
        sheet = [f"{key} {value:g}" for key, value in c.get("params", {}).items() if key in TYPICAL_SHEET]
        if sheet:
            passives += ", " + ", ".join(sheet)
        rows.append((c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", passives))
    return rows


def write(table, misses, corner_table, found):
    lines = [f".. Generated by {TARGET} from plavon/crossings.py. Do not edit.", "",
             "Crossings", "=========", "",
             "The locked corners put slow transistors with slow passives at the low supply and cold, and fast",
             "with fast at the high supply and hot. The crossings below set process, passives, supply and",
             "temperature against each other, where a branch can lose its headroom or the LCBC share can be",
             "off its intended size. We run the osc, drift, supply, startup and bias testbenches there",
             "through signoff/review.toml, which holds these corners and the same rows and limits as the",
             "specification.", "",
             "Corners", "-------", "",
             "Passives are the res, cap and hbt sections of the kit, all three alike. Where a crossing",
             "names no passives they follow the transistors, as at the locked corners. The two ratio",
             "corners set rhigh's sheet resistance 27 % above and below its typical ratio to rppd's through",
             "the parameter rsh_rhigh, which covers the spread of that ratio at 3 sigma.", ""]
    lines += rst_table(("Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"), corner_rows(corner_table))
    lines += ["", "The sheet bench simulates one 96 um strip of each resistor at the corner's temperature, so the",
              "run shows that a ratio corner's parameter reached the devices. The ratio is rhigh's strip over",
              "rppd's, against the ratio of the kit's typical sheets.", ""]
    lines += rst_table(("Corner", "rhigh strip (kohm)", "rppd strip (kohm)", "Ratio from typical (%)"),
                       [(c["name"], *(f"{found[c['name']][name]:.2f}" for name in SHEET_FIGURES))
                        for c in corner_table])
    lines += ["", "Results", "-------", "",
              f"Every figure comes from the whole circuit with the core extracted from its layout, as in",
              f"signoff/plavon.toml, and the bias and control as schematics with the estimated wire loads, made",
              f"by ``{TARGET}``. signoff sim labels every figure as schematic, and the netlists in the run",
              "folders hold the extracted core.",
              "The drift row is taken at 1.2 V and the supply row at 0, 27 and 70 C at every corner.", ""]
    lines += rst_table(("Row", "Where", "Figure", "Limit", "Result"), table)
    lines.append("")
    if misses:
        lines += ["Misses", "------", ""]
        lines += [f"- {miss}." for miss in misses]
    else:
        lines += ["Every row is met at every crossing."]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(lines).rstrip() + "\n")


def main(argv):
    out = Path(argv[0]) if argv else OUT
    try:
        table, misses, corner_table, found = gather(out)
    except (GatherError, OSError, tomllib.TOMLDecodeError) as error:
        print(error, file=sys.stderr)
        return 1
    write(table, misses, corner_table, found)
    print(DOC.read_text())
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
