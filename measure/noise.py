import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, Parser, positive, report
from measure.model import joined_lines

# ota devices by their connection, so that resized or extracted netlists group the same way
INPUTS = {"inp", "inn"}
FIRST_STAGE = {"a", "b"}
MIRROR_GATES = {"m7", "m8"}
KIT_RESISTORS = {"rppd", "rhigh", "rsil"}
GROUPS = ("m3_m4", "m15_m16", "m1_m2", "m7_m10", "r1_r2", "rest")


def read_raw(path):
    """Names and a points-by-variables array of a real, binary ngspice raw file."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    except OSError as error:
        raise MeasureError(f"{path} cannot be read ({error.strerror})") from None

    marker = content.find(b"\nBinary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary ngspice raw file")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    reading_names = False
    for line in header:
        if reading_names:
            parts = line.split()
            if len(parts) < 2 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            reading_names = True
        else:
            fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} gives no variable or point count") from None
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path} is not a real-valued plot")
    if len(names) != count:
        raise MeasureError(f"{path} names {len(names)} variables for {count}")

    body = content[marker + len(b"\nBinary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path} holds {len(body)} bytes for {points} points of {count} variables")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2:
        raise MeasureError(f"{path} has {points} points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return names, data


def column(names, data, name, source):
    matches = [index for index, entry in enumerate(names) if entry == name]
    if len(matches) != 1:
        raise MeasureError(f"{source} has {len(matches)} vectors named {name}")
    return data[:, matches[0]]


def device_noise(names, data):
    """Output noise density of each noisy element, keyed by its instance path.

    ngspice writes an element's total as onoise_<path> and each of its sources with a further
    suffix (onoise_<path>_flicker), and repeats some source names but never a total."""
    paths = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            paths.setdefault(name[len("onoise_"):], index)
    totals = {}
    for path, index in paths.items():
        cuts = [position for position, character in enumerate(path) if character == "_"]
        if not any(path[:position] in paths for position in cuts):
            totals[path] = data[:, index]
    return totals


def read_cell(path, cell):
    """Each device of one subcircuit as (model, nodes), by lower-case instance name."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError):
        raise MeasureError(f"{path} cannot be read as a netlist") from None

    devices = {}
    inside = False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
            continue
        if keyword == ".ends" and inside:
            break
        if not inside or keyword.startswith(("*", ".")):
            continue
        positional = [word.lower() for word in words[1:] if "=" not in word]
        if keyword.startswith("x"):
            if len(positional) < 3:
                raise MeasureError(f"{path}: instance {words[0]} has no model")
            devices[keyword] = (positional[-1], positional[:-1])
        else:
            devices[keyword] = (keyword[0], positional[:2])
    if not inside:
        raise MeasureError(f"{path} has no subcircuit {cell}")
    if not devices:
        raise MeasureError(f"{path}: subcircuit {cell} has no instances")
    return devices


def group_of(model, nodes):
    if "mos" in model and len(nodes) >= 4:
        drain, gate, source = nodes[:3]
        channel = {drain, source}
        if gate in INPUTS:
            return "m1_m2"
        if "pmos" in model and channel & FIRST_STAGE:
            return "m15_m16"
        if "nmos" in model and channel & FIRST_STAGE:
            return "m3_m4"
        if "pmos" in model and gate in MIRROR_GATES:
            return "m7_m10"
    elif model in KIT_RESISTORS and set(nodes[:2]) & FIRST_STAGE:
        return "r1_r2"
    return "rest"


def integral(frequency, density):
    """Trapezoids in log frequency, exact for flicker noise."""
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequency grid is not positive and rising")
    product = density * frequency
    return float(np.sum(np.diff(np.log(frequency)) * (product[1:] + product[:-1]) / 2))


def measure(argv):
    parser = Parser(prog="measure.noise")
    parser.add_argument("raw")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--instance", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--from-hz", type=positive, required=True)
    args = parser.parse_args(argv)

    names, data = read_raw(args.raw)
    source = args.raw
    frequency = column(names, data, "frequency", source)
    keep = frequency >= args.from_hz * (1 - 1e-9)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{source} has fewer than two points from {args.from_hz:g} Hz")
    frequency = frequency[keep]
    data = data[keep]
    input_density = column(names, data, "inoise_spectrum", source)
    output_density = column(names, data, "onoise_spectrum", source)
    weight = column(names, data, "weight", source)
    beta = column(names, data, "beta", source)[0]
    capacitance = column(names, data, "cs", source)[0]
    two_kt = column(names, data, "kt", source)[0] * 1e-21
    if min(beta, capacitance, two_kt) <= 0 or np.any(input_density <= 0) or np.any(output_density <= 0):
        raise MeasureError(f"{source}: beta, cs, kt and both noise spectra must be positive")

    # per-device output noise, every device of the run, which must add up to the total
    devices = device_noise(names, data)
    if not devices:
        raise MeasureError(f"{source} has no noise vector of any device")
    summed = np.sum(list(devices.values()), axis=0)
    if np.max(np.abs(summed / output_density - 1)) > 0.01:
        raise MeasureError(f"{source}: the devices' noise does not add up to onoise_spectrum")

    cell = read_cell(args.netlist, args.cell)
    instance = args.instance.lower()
    groups = {name: np.zeros_like(frequency) for name in GROUPS}
    found = 0
    for path, density in devices.items():
        parts = path.split(".")
        if len(parts) < 3 or parts[1] != instance:
            continue
        name = parts[2]
        if name not in cell:
            raise MeasureError(f"{source}: device {name} of {args.instance} is not in cell {args.cell}")
        groups[group_of(*cell[name])] += density
        found += 1
    if found == 0:
        raise MeasureError(f"{source} has no noise vector of instance {args.instance}")
    groups["rest"] += output_density - sum(groups.values())

    # input-referred through the open-loop gain, shaped by the hold loop
    gain_squared = output_density / input_density
    ota = integral(frequency, input_density * weight)
    ktc = two_kt / (beta * capacitance)
    figures = [
        ("density_first_nv", 1e9 * float(input_density[0]) ** 0.5),
        ("ota_uv", 1e6 * ota ** 0.5),
        ("ktc_uv", 1e6 * ktc ** 0.5),
        ("total_uv", 1e6 * (ota + ktc) ** 0.5),
    ]
    for name in GROUPS:
        part = integral(frequency, groups[name] / gain_squared * weight)
        figures.append((f"ota_{name}_uv", 1e6 * max(part, 0.0) ** 0.5))
    return figures


def main(argv=None):
    return report("measure.noise", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
