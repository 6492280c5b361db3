import re
import sys
from pathlib import Path

import numpy

from measure.common import MeasureError, Parser, report

# footprint of one device before spacing and wiring, in um: a MOS finger is its gate plus the
# contacted diffusion and poly end caps around it, a resistor carries its two contact heads and a
# MIM capacitor its top-plate enclosure
MOS_WIDTH_MARGIN = 0.5
MOS_FINGER_MARGIN = 0.4
RESISTOR_WIDTH_MARGIN = 0.4
RESISTOR_LENGTH_MARGIN = 1.0
CAPACITOR_MARGIN = 1.2

# kit cells are placed in rows at this utilisation
ROW_UTILISATION = 0.7

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
KIT_CELL = re.compile(r"^sg13g2_\w+$")
KINDS = ("devices", "capacitors")


def value(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"{where}: {text!r} is not a size")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(fields, where):
    pairs = {}
    for field in fields:
        name, equals, text = field.partition("=")
        if not equals:
            raise MeasureError(f"{where}: {field!r} is not a parameter")
        pairs[name.lower()] = text
    return pairs


def sizes(pairs, names, where):
    missing = [name for name in names if name not in pairs]
    if missing:
        raise MeasureError(f"{where} has no {missing[0]}")
    return [value(pairs[name], where) / 1e-6 for name in names]


def footprint(model, pairs, where):
    """Kind ("devices" or "capacitors") and area in um² of one device of the kit, before spacing and wiring."""
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        width, length = sizes(pairs, ("w", "l"), where)
        fingers = int(value(pairs.get("ng", "1"), where))
        if fingers < 1:
            raise MeasureError(f"{where} has {fingers} fingers")
        return "devices", (width / fingers + MOS_WIDTH_MARGIN) * (fingers * (length + MOS_FINGER_MARGIN) + MOS_FINGER_MARGIN)
    if model in ("rppd", "rhigh", "rsil"):
        width, length = sizes(pairs, ("w", "l"), where)
        return "devices", (width + RESISTOR_WIDTH_MARGIN) * (length + RESISTOR_LENGTH_MARGIN)
    if model in ("cap_cmim", "cap_rfcmim"):
        width, length = sizes(pairs, ("w", "l"), where)
        return "capacitors", (width + CAPACITOR_MARGIN) * (length + CAPACITOR_MARGIN)
    raise MeasureError(f"{where}: {model} is not a device that the estimate knows")


def read_cell(path):
    """Kit-cell count and device footprints of one cell's netlist: ({kit cell: count}, [devices, capacitors] in um²)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path} cannot be read ({error.strerror})") from None

    # continuation lines joined
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))

    areas, cells, inside = {kind: 0.0 for kind in KINDS}, {}, False
    for number, line in lines:
        where = f"{path}:{number}"
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside:
                raise MeasureError(f"{where} opens a subcircuit inside another")
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword.startswith(".") or not inside:
            continue

        # estimated wire loads are plain capacitors, with no area of their own
        if keyword.startswith("c"):
            continue
        if not keyword.startswith("x"):
            raise MeasureError(f"{where}: {fields[0]} is not an instance of a kit device or cell")
        first = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        model = fields[first - 1]
        if KIT_CELL.match(model):
            cells[model] = cells.get(model, 0) + 1
        else:
            kind, area = footprint(model, parameters(fields[first:], where), where)
            areas[kind] += area
    if inside:
        raise MeasureError(f"{path} ends inside a subcircuit")
    if not any(areas.values()) and not cells:
        raise MeasureError(f"{path} holds no device")
    return cells, [areas[kind] for kind in KINDS]


def cell_sizes(lef):
    """{cell: um²} from the SIZE lines of a LEF library."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise MeasureError(f"{lef} cannot be read ({error.strerror})") from None
    found = {}
    for macro, width, height in re.findall(r"^MACRO\s+(\S+).*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M | re.S):
        found[macro] = value(width, lef) * value(height, lef)
    if not found:
        raise MeasureError(f"{lef} has no MACRO with a SIZE")
    return found


def instances(top):
    """{cell: count} of the subcircuit instances in the top level's netlist."""
    try:
        text = Path(top).read_text()
    except OSError as error:
        raise MeasureError(f"{top} cannot be read ({error.strerror})") from None
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            counts[fields[-1]] = counts.get(fields[-1], 0) + 1
    if not counts:
        raise MeasureError(f"{top} has no instance")
    return counts


def drawn_area(gds):
    """Bounding-box area in um² of the top cell of a GDS file."""
    try:
        import klayout.db as db
    except ImportError:
        raise MeasureError("the klayout module is not installed") from None
    if not Path(gds).is_file():
        raise MeasureError(f"{gds} does not exist")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{gds} has {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty() or box.area() <= 0:
        raise MeasureError(f"{gds} is empty")
    return box.area()


def estimate(counts, netlists, drawn, lef_sizes):
    """Per-cell area in um² and how it was found.

    netlists: {cell: (kit cells, [devices, capacitors])}, drawn: {cell: drawn area}. The drawn cells
    give one scale from footprint to layout for devices and one for capacitors, fitted by least
    squares, and the undrawn cells are scaled by them.
    """
    for cell in counts:
        if cell not in netlists:
            raise MeasureError(f"the top level places {cell}, whose netlist was not given")
    for cell in drawn:
        if cell not in netlists:
            raise MeasureError(f"the drawn cell {cell} has no netlist")
        if netlists[cell][0]:
            raise MeasureError(f"the drawn cell {cell} holds kit cells, which the scale cannot use")
    footprints = numpy.array([netlists[cell][1] for cell in sorted(drawn)]).reshape(-1, len(KINDS))
    if numpy.linalg.matrix_rank(footprints) < len(KINDS):
        raise MeasureError(f"the drawn cells ({', '.join(sorted(drawn)) or 'none'}) cannot set a scale for both "
                           "devices and capacitors")
    areas = numpy.array([drawn[cell] for cell in sorted(drawn)])
    scales = numpy.linalg.lstsq(footprints, areas, rcond=None)[0]
    if any(scale <= 0 for scale in scales):
        raise MeasureError(f"the drawn cells give a scale of {min(scales):.3g}, which is not positive")

    rows = []
    for cell, count in sorted(counts.items()):
        kit_cells, footprint_areas = netlists[cell]
        if cell in drawn:
            rows.append((cell, count, drawn[cell], "drawn"))
            continue
        area = float(numpy.dot(scales, footprint_areas))
        for name, number in kit_cells.items():
            if name not in lef_sizes:
                raise MeasureError(f"{cell} places {name}, which the LEF does not size")
            area += number * lef_sizes[name] / ROW_UTILISATION
        rows.append((cell, count, area, "estimated"))
    return scales, rows


def measure(argv):
    parser = Parser(prog="measure.area", description="macro area from the drawn cells and the device sizes of the others")
    parser.add_argument("top", help="the top level's SPICE netlist")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH", help="a cell's netlist")
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL=GDS", help="a drawn cell's layout")
    parser.add_argument("--lef", required=True, help="the kit's standard-cell LEF")
    parser.add_argument("--table", help="markdown table to write")
    options = parser.parse_args(argv)

    def pairs(items, flag):
        found = {}
        for item in items:
            cell, equals, path = item.partition("=")
            if not equals or not cell or not path:
                raise MeasureError(f"{flag} {item!r} is not CELL=PATH")
            found[cell] = path
        return found

    netlists = {cell: read_cell(path) for cell, path in pairs(options.netlist, "--netlist").items()}
    drawn = {cell: drawn_area(path) for cell, path in pairs(options.drawn, "--drawn").items()}
    scales, rows = estimate(instances(options.top), netlists, drawn, cell_sizes(options.lef))
    total = sum(count * area for _, count, area, _ in rows)

    if options.table:
        lines = ["| Cell | Instances | Area each (um²) | Source |", "|---|---|---|---|"]
        lines += [f"| `{cell}` | {count} | {area:.0f} | {source} |" for cell, count, area, source in rows]
        lines.append(f"| macro, blocks only | | {total:.0f} | |")
        Path(options.table).parent.mkdir(parents=True, exist_ok=True)
        Path(options.table).write_text("\n".join(lines) + "\n")
    return [("device_scale", scales[0]), ("capacitor_scale", scales[1]), *[(f"{cell}_um2", area) for cell, _, area, _ in rows], ("total_um2", total)]


def main(argv=None):
    return report("measure.area", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
