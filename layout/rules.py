"""Our own measure of two kit rules on a layout: LU.b and the spacing beside wide metal."""

import math
import os
import re
import sys

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TIE_REACH = 20.0

# layer, wider than (um), parallel run above (um), space (um), rule
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22, "M1.e"),
    ("Metal1", 10.0, 10.0, 0.6, "M1.f"),
    *[(f"Metal{n}", 0.39, 1.0, 0.24, f"M{n}.e") for n in range(2, 6)],
    *[(f"Metal{n}", 10.0, 10.0, 0.6, f"M{n}.f") for n in range(2, 6)],
    ("TopMetal2", 5.0, 50.0, 5.0, "TM2.bR"),
]


class RuleError(Exception):
    pass


def kit_layers():
    """Layer and datatype of each drawing layer, from the kit's KLayout layer properties."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"cannot read the kit's layer properties: {error}")
    layers = {}
    for name, source in re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = source.split("/")
        layers[name] = (int(layer), int(datatype))
    return layers


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read it as a layout: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name the one to check")
        top = layout.cell(tops[0])
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, layers, name):
    if name not in layers:
        raise RuleError(f"layer {name} is not in the kit's layer properties")
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def latch_up(layout, top, layers):
    """Every part of N+ active outside NWell lies within 20 um of a contacted pSD tie outside NWell."""
    dbu = layout.dbu
    activ = region(layout, top, layers, "Activ")
    psd = region(layout, top, layers, "pSD")
    nwell = region(layout, top, layers, "NWell")
    contact = region(layout, top, layers, "Cont")
    n_plus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(contact)
    reach = ties.sized(round(TIE_REACH / dbu), round(TIE_REACH / dbu), 1)
    far = n_plus - reach
    return [f"LU.b: N+ active {place(polygon.bbox(), dbu)} lies more than {TIE_REACH:g} um from a substrate tie"
            for polygon in far.each()]


def wide_spacing(layout, top, layers):
    dbu = layout.dbu
    found = []
    for name, width, run, space, rule in WIDE_RULES:
        metal = region(layout, top, layers, name)
        if metal.is_empty():
            continue
        half = math.floor(width / dbu / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        along = wide.sized(1)
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                                  math.floor(run / dbu) + 1)
        for pair in pairs.each():
            edges = [pair.first, pair.second]
            if any(db.Edges([edge]).inside_part(along).length() > run / dbu for edge in edges):
                distance = pair.distance() * dbu
                found.append(f"{rule}: {name} {distance:.3f} um beside a line wider than {width:g} um "
                             f"(needs {space:g} um) at {place(pair.bbox(), dbu)}")
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [TOP_CELL]", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
        violations = latch_up(layout, top, layers) + wide_spacing(layout, top, layers)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for line in violations:
        print(line)
    print(f"rules: {top.name}: {len(violations)} violations of LU.b and the wide-metal spacing")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
