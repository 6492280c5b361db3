"""Latch-up tie distance (LU.b) and wide-metal spacing of drawn GDS files."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_DISTANCE = 20.0

# layer, wider than (um), run above (um), least space (um)
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

LAYER_NAMES = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class RuleError(Exception):
    pass


def kit_layers(path=None):
    """Drawing layer numbers by name, from the kit's KLayout layer properties."""
    if path is None:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer table {path}: {error}")
    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        base, _, purpose = name.partition(".")
        if purpose != "drawing" or base not in LAYER_NAMES:
            continue
        number, _, datatype = source.partition("@")[0].partition("/")
        layers[base] = (int(number), int(datatype))
    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        raise RuleError(f"the kit's layer table {path} lacks {', '.join(missing)}")
    return layers


def read_layout(path):
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius, dbu, points=256):
    """A polygon inside a circle of the radius, so sizing by it never overstates reach."""
    scale = radius / dbu
    return db.Polygon([db.Point(round(scale * math.cos(2 * math.pi * k / points)),
                                round(scale * math.sin(2 * math.pi * k / points))) for k in range(points)])


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def check_latchup(layout, top, layers):
    dbu = layout.dbu
    active = flat_region(layout, top, layers["Activ"])
    psd = flat_region(layout, top, layers["pSD"])
    nwell = flat_region(layout, top, layers["NWell"])
    contact = flat_region(layout, top, layers["Cont"])
    metal1 = flat_region(layout, top, layers["Metal1"])

    nplus = (active - psd) - nwell
    tied_contacts = contact & metal1
    ties = ((active & psd) - nwell).interacting(tied_contacts)

    # every point of N+ must lie within the tie distance, not merely touch the sized ties
    reach = ties.minkowski_sum(disc(TIE_DISTANCE, dbu)) if not ties.is_empty() else db.Region()
    reach.merge()
    far = nplus - reach
    return [f"LU.b: N+ active farther than {TIE_DISTANCE:g} um from a substrate tie at {place(polygon.bbox(), dbu)}"
            for polygon in far.each()]


def wide_parts(metal, width, dbu):
    half = round(width / 2 / dbu)
    return metal.sized(-half).sized(half) & metal


def check_wide_spacing(layout, top, layers):
    dbu = layout.dbu
    found = []
    for name, width, run, space in WIDE_SPACING:
        metal = flat_region(layout, top, layers[name])
        if metal.is_empty():
            continue
        wide = wide_parts(metal, width, dbu)
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        run_dbu = round(run / dbu)
        pairs = metal.space_check(round(space / dbu), whole_edges=False, metrics=db.Metrics.Euclidian,
                                  min_projection=run_dbu + 1)
        for pair in pairs.each():
            beside_wide = False
            for edge in (pair.first, pair.second):
                overlap = db.Edges([edge]) & wide_edges
                if overlap.length() > run_dbu:
                    beside_wide = True
            if beside_wide:
                found.append(f"{name} wide spacing: space {pair.distance() * dbu:.3f} um beside a line wider than "
                             f"{width:g} um over a run above {run:g} um, needs {space:g} um, at {place(pair.bbox(), dbu)}")
    return found


def check_file(path, layers):
    layout, top = read_layout(path)
    return check_latchup(layout, top, layers) + check_wide_spacing(layout, top, layers)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layers", help="KLayout layer properties file of the kit")
    args = parser.parse_args(argv)

    try:
        layers = kit_layers(args.layers)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in args.gds:
        try:
            violations = check_file(path, layers)
        except RuleError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        for violation in violations:
            print(f"{path}: {violation}")
        if violations:
            status = max(status, 1)
        else:
            print(f"{path}: LU.b and wide-metal spacing clean")
    return status


if __name__ == "__main__":
    sys.exit(main())
