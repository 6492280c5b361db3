import os
import sys
from pathlib import Path

from measure.common import MeasureError, Parser, filled, number, report, template_text
from measure.model import joined_lines
from measure.trim import run_deck

TOKENS = ("@HEADER@", "@NETLIST@", "@TARGET@", "@PROBES@")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# output stage of the ota: kind, gate and the unordered drain and source nets of each device
OUTPUT_STAGE = {
    "M5": ("nmos", "a", {"m7", "vss"}),
    "M6": ("nmos", "b", {"m8", "vss"}),
    "M7": ("pmos", "m7", {"vdd", "m7"}),
    "M8": ("pmos", "m8", {"vdd", "m8"}),
    "M9": ("pmos", "m7", {"vdd", "x9"}),
    "M10": ("pmos", "m8", {"vdd", "x10"}),
    "M9c": ("pmos", "vcasp", {"x9", "outn"}),
    "M10c": ("pmos", "vcasp", {"x10", "outp"}),
    "M11": ("nmos", "b", {"x11", "vss"}),
    "M12": ("nmos", "a", {"x12", "vss"}),
    "MC1": ("nmos", "vcmc", {"x11", "vss"}),
    "MC2": ("nmos", "vcmc", {"x12", "vss"}),
    "M11c": ("nmos", "vcasn", {"outn", "x11"}),
    "M12c": ("nmos", "vcasn", {"outp", "x12"}),
}

# copies of the bench current: cell, kind, gate, drain and source nets, and the ratio. MR1 is left
# out, because it copies the M1 units at their drain voltage and not the bench current
MIRRORS = {
    "MB1": ("bias", "nmos", "ibias", {"nb1", "vss"}, 1),
    "MB3": ("bias", "nmos", "ibias", {"nb3", "vss"}, 1),
    "MB2": ("bias", "nmos", "ibias", {"nb2", "vss"}, 1),
    "MP7": ("bias", "pmos", "pref", {"vdd", "ncas"}, 1),
    "M17": ("ota", "nmos", "nbias", {"n17", "vss"}, 4),
}
INSTANCES = {"ota": "xota", "bias": "xbias"}
TARGETS = (0.0, 0.4, -0.4)


def subcircuit(text, cell):
    """MOS devices of one subcircuit as (name, kind, drain, gate, source)."""
    devices, inside, found = [], False, False
    for line in joined_lines(text):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside, found = True, True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX" and len(fields) > 5 and fields[5] in MODELS:
            devices.append((fields[0], MODELS[fields[5]], fields[1].lower(), fields[2].lower(), fields[3].lower()))
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    return devices


def identify(devices, kind, gate, channel, role):
    """The one device of that kind whose gate and channel nets match, drain and source either way."""
    matches = [device for device in devices
               if device[1] == kind and device[3] == gate and {device[2], device[4]} == channel]
    if len(matches) != 1:
        nets = " ".join(sorted(channel))
        raise MeasureError(f"{len(matches)} devices match {role} ({kind}, gate {gate}, channel {nets}), one expected")
    return matches[0]


def probe_lines(netlist_text, with_currents):
    """ngspice lines that echo the margin of every output-stage device, and the mirror currents."""
    cells = {cell: subcircuit(netlist_text, cell) for cell in INSTANCES}
    lines = []
    for role, (kind, gate, channel) in OUTPUT_STAGE.items():
        name = identify(cells["ota"], kind, gate, channel, role)[0].lower()
        device = f"@n.{INSTANCES['ota']}.{name}.nsg13_lv_{kind}"
        lines.append(f"let probe = abs({device}[vds]) - abs({device}[vdss])")
        lines.append(f'echo "margin {role} $&probe"')
    if with_currents:
        for role, (cell, kind, gate, channel, _) in MIRRORS.items():
            name = identify(cells[cell], kind, gate, channel, role)[0].lower()
            lines.append(f"let probe = 1e6*abs(@n.{INSTANCES[cell]}.{name}.nsg13_lv_{kind}[ids])")
            lines.append(f'echo "current {role} $&probe"')
    return "\n".join(lines)


def parse_log(text, expected):
    """{(kind, role): value} from the echoed lines, every expected pair exactly once."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("margin", "current", "residual", "reference"):
            continue
        if fields[0] in ("residual", "reference"):
            fields = [fields[0], "", *fields[1:]]
        if len(fields) != 3:
            raise MeasureError(f"garbled line: {line.strip()}")
        key = (fields[0], fields[1])
        if key in values:
            raise MeasureError(f"{' '.join(key).strip()} is printed twice")
        values[key] = number(fields[2], f"line '{line.strip()}'")
    missing = [key for key in expected if key not in values]
    if missing:
        raise MeasureError(f"{' '.join(missing[0]).strip()} was not printed")
    return values


def expected_keys(with_currents):
    keys = [("margin", role) for role in OUTPUT_STAGE] + [("residual", ""), ("reference", "")]
    if with_currents:
        keys += [("current", role) for role in MIRRORS]
    return keys


def worst_margin(runs):
    """(margin in V, role, target) of the smallest margin over every run."""
    worst = None
    for target, values in runs.items():
        for (kind, role), value in values.items():
            if kind == "margin" and (worst is None or value < worst[0]):
                worst = (value, role, target)
    if worst is None:
        raise MeasureError("no margin was printed")
    return worst


def bias_error(values):
    """(largest relative error in %, role) of the mirror branches against the bench current."""
    reference = values[("reference", "")]
    if reference <= 0:
        raise MeasureError(f"the bench current is {reference} uA")
    errors = [(100 * abs(values[("current", role)] / (ratio * reference) - 1), role)
              for role, (*_, ratio) in MIRRORS.items()]
    return max(errors)


def measure(argv):
    parser = Parser(prog="measure.margins", description="drain margins of the output stage and bias mirror errors")
    parser.add_argument("template", help="deck with @HEADER@, @NETLIST@, @TARGET@ and @PROBES@ tokens")
    parser.add_argument("--residual-ua", type=float, default=1.0,
                        help="largest current left in the output sources")
    options = parser.parse_args(argv)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    template = Path(options.template)
    if not template.is_file():
        raise MeasureError(f"{template} does not exist")
    text = template_text(template, TOKENS)
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise MeasureError(f"{netlist} does not exist")
    netlist_text = netlist.read_text()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    runs = {}
    for index, target in enumerate(TARGETS):
        with_currents = index == 0
        deck = filled(text, {"@HEADER@": str(Path(os.environ["SIGNOFF_HEADER"]).resolve()),
                             "@NETLIST@": str(netlist.resolve()), "@TARGET@": f"{target:g}",
                             "@STEP@": f"{target / 20 if target else 0.01:g}",
                             "@PROBES@": probe_lines(netlist_text, with_currents)}, template.parent)
        printed = run_deck(folder / f"{template.stem}_{index}{template.suffix}", deck)
        values = parse_log(printed, expected_keys(with_currents))
        if values[("residual", "")] > options.residual_ua:
            raise MeasureError(f"the servos left {values[('residual', '')]:g} uA in the output sources "
                               f"at {target:+g} V")
        runs[target] = values

    margin, role, target = worst_margin(runs)
    print(f"worst margin: {role} at {target:+g} V")
    quiescent = worst_margin({0.0: runs[0.0]})[0]
    error, branch = bias_error(runs[0.0])
    print(f"worst mirror branch: {branch}")
    return [("leg_margin_mv", 1000 * margin), ("leg_margin_quiescent_mv", 1000 * quiescent),
            ("bias_error_pct", error)]


def main(argv=None):
    return report("measure.margins", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
