import json
import math
import re
import sys
from pathlib import Path

# the decks run this file by its path, from a folder where the package is not importable
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.common import MeasureError, Parser, finite, report  # noqa: E402

# terminal pairs of a MOS device, as (name, first terminal, second terminal)
PAIRS = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vds", "d", "s"),
         ("vdb", "d", "b"), ("vsb", "s", "b"), ("vgb", "g", "b"))
CHANNEL = ("vgs", "vgd", "vds")
JUNCTION = ("vdb", "vsb")
GROUND = {"0", "gnd"}
LISTED = re.compile(r"^\s*\d+\s+:\s+(.*)$")


def listing(path):
    """The statements of an ngspice listing, without their line numbers."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    except OSError as error:
        raise MeasureError(f"{path} cannot be read ({error.strerror})") from None
    lines = [found.group(1).strip() for found in map(LISTED.match, text.splitlines()) if found]
    if not lines:
        raise MeasureError(f"{path} is not an ngspice listing")
    return lines


def instance_cells(lines):
    """{instance path: subcircuit} of every instance below the top level, from a logical listing.

    The listing writes a call's parameters as bare values after the subcircuit's name, so the name
    is the first word that names a subcircuit with as many ports as the words before it."""
    ports = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            names = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                names.append(word)
            ports[words[1].lower()] = len(names)

    bodies, top, inside = {name: [] for name in ports}, [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        elif keyword == ".ends" and inside:
            inside.pop()
        elif keyword.startswith("x"):
            called = [word.lower() for index, word in enumerate(words[1:], 1)
                      if ports.get(word.lower()) == index - 1]
            if not called:
                raise MeasureError(f"instance {words[0]} calls no subcircuit of the listing")
            (bodies[inside[-1]] if inside else top).append((keyword, called[0]))

    cells = {}
    pending = [(name, cell) for name, cell in top]
    while pending:
        path, cell = pending.pop()
        if path.count(".") > 50:
            raise MeasureError(f"the hierarchy below {path} does not end")
        cells[path] = cell
        pending += [(f"{path}.{name}", child) for name, child in bodies.get(cell, [])]
    return cells


def mos_devices(lines):
    """[(instance path, kind, {terminal: node})] of the MOS models in an expanded listing."""
    devices = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("n."):
            continue
        model = words[5].lower()
        kind = "nmos" if "nmos" in model else "pmos" if "pmos" in model else None
        if kind is None:
            continue
        path = words[0].lower()[2:].rpartition(".")[0]
        devices.append((path, kind, dict(zip("dgsb", (word.lower() for word in words[1:5])))))
    return devices


def owner(path, cells):
    """The cell that holds a device directly: the bench's top level, or a cell of the listing.

    A kit standard cell placed inside one of the project's cells owns its devices, so they stay
    outside the row."""
    parent = path.rpartition(".")[0]
    return cells.get(parent, "bench")


def expression(first, second):
    first, second = (None if node in GROUND else node for node in (first, second))
    if first and second:
        return f"v({first})-v({second})"
    return f"v({first or second})" if first or second else None


def plan(args):
    cells = instance_cells(listing(args.logical))
    own = {cell.lower() for cell in args.cells}
    if missing := own - set(cells.values()):
        raise MeasureError(f"the netlist instantiates no {', '.join(sorted(missing))}")
    measured, outside = [], {}
    for path, kind, nodes in mos_devices(listing(args.expanded)):
        cell = owner(path, cells)
        if cell not in own:
            outside[cell] = outside.get(cell, 0) + 1
            continue
        measured.append({"path": path, "cell": cell, "kind": kind, "nodes": nodes})
    if not measured:
        raise MeasureError("the netlist has no MOS device in the cells " + " ".join(args.cells))

    nodes = sorted({node for device in measured for node in device["nodes"].values()} - GROUND)
    supply = args.supply.lower()
    if supply not in nodes:
        nodes.append(supply)
    pairs = []
    for device in measured:
        for _, first, second in PAIRS:
            pair = tuple(sorted((device["nodes"][first], device["nodes"][second])))
            if pair[0] != pair[1] and expression(*pair) and pair not in pairs:
                pairs.append(pair)
    pairs += [(node, "0") for node in nodes if (node, "0") not in pairs and ("0", node) not in pairs]

    Path(args.plan).write_text(json.dumps({"supply": supply, "devices": measured, "outside": outside,
                                           "pairs": pairs}, indent=1) + "\n")
    return nodes


def read_plan(path):
    try:
        content = json.loads(Path(path).read_text())
        return content["supply"], content["devices"], content["outside"], [tuple(pair) for pair in content["pairs"]]
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"{path} is not a stress plan") from None


def read_peaks(path, count):
    try:
        words = Path(path).read_text().split()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}: {word!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: {word} is not a peak voltage")
        values.append(value)
    if len(values) != count:
        raise MeasureError(f"{path} holds {len(values)} peaks for {count} pairs")
    return values


def measure(args):
    supply, devices, outside, pairs = read_plan(args.plan)
    peaks = dict(zip(pairs, read_peaks(args.peaks, len(pairs))))

    def peak(first, second):
        if first == second or {first, second} <= GROUND:
            return 0.0
        first, second = ("0" if node in GROUND else node for node in (first, second))
        return peaks.get((first, second), peaks.get((second, first)))

    # each device's worst of every pair
    rows = []
    for device in devices:
        values = {name: peak(device["nodes"][first], device["nodes"][second]) for name, first, second in PAIRS}
        if None in values.values():
            raise MeasureError(f"{args.peaks} has no peak for a pair of {device['path']}")
        rows.append((device, values))

    lines, figures = [], []
    for name, _, _ in PAIRS:
        device, values = max(rows, key=lambda row: row[1][name])
        lines.append(f"stress worst {name} {values[name]:.4f} V at {device['path']} ({device['cell']})")
        figures.append((f"stress_{name}_max", values[name]))
    figures.insert(0, ("stress_junction_max", max(values[name] for _, values in rows for name in JUNCTION)))
    figures.insert(0, ("stress_channel_max", max(values[name] for _, values in rows for name in CHANNEL)))
    for cell in args.boot.split(",") if args.boot else []:
        own = [values for device, values in rows if device["cell"] == cell]
        if not own:
            raise MeasureError(f"the plan has no device of cell {cell}")
        for name in CHANNEL:
            figures.append((f"boot_{name}_max", max(values[name] for values in own)))
    figures.append(("stress_devices", len(rows)))

    # every terminal on a node that rises above the supply's peak
    ceiling = peak(supply, "0") + args.margin
    for node in sorted({node for device in devices for node in device["nodes"].values()} - GROUND):
        if peak(node, "0") <= ceiling:
            continue
        terminals = [f"{device['path']}:{terminal}" for device in devices
                     for terminal, net in device["nodes"].items() if net == node]
        lines.append(f"stress boosted {node} {peak(node, '0'):.4f} V: {' '.join(terminals)}")
    for cell, count in sorted(outside.items()):
        lines.append(f"stress outside {cell} {count} devices")
    if args.table:
        Path(args.table).write_text("\n".join(lines) + "\n")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = Parser(prog="measure.stress")
    commands = parser.add_subparsers(dest="command", required=True)
    planning = commands.add_parser("plan")
    planning.add_argument("--logical", required=True)
    planning.add_argument("--expanded", required=True)
    planning.add_argument("--cells", nargs="+", required=True)
    planning.add_argument("--supply", required=True)
    planning.add_argument("--plan", required=True)
    listing_pairs = commands.add_parser("pairs")
    listing_pairs.add_argument("--plan", required=True)
    reading = commands.add_parser("report")
    reading.add_argument("--plan", required=True)
    reading.add_argument("--peaks", required=True)
    reading.add_argument("--boot", default="")
    reading.add_argument("--margin", type=finite, default=0.1)
    reading.add_argument("--table")

    try:
        args = parser.parse_args(argv)
        if args.command == "plan":
            print(" ".join(plan(args)))
            return 0
        if args.command == "pairs":
            print(" ".join(expression(*pair) for pair in read_plan(args.plan)[3]))
            return 0
    except MeasureError as error:
        print(f"measure.stress: {error}", file=sys.stderr)
        return 1
    return report("measure.stress", lambda _: measure(args), argv)


if __name__ == "__main__":
    sys.exit(main())
