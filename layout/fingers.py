"""Join the fingers that Magic extracts one by one into the devices of the schematic.

Magic writes every finger of a MOS as a device of its own, and the PSP model is evaluated once per
device, so a whole-circuit transient on the raw extraction runs about three times slower than on the
schematic. The fingers of an unmatched device become one instance of one finger's width with ng = 1
and m equal to the finger count, because the kit's card divides the gate fringe capacitance by ng
and multiplies every charge and current by m. Junction areas and perimeters are given per finger,
which m multiplies back to Magic's total. The fingers of a matched device (named on the command
line) are never averaged: those that are identical in nets, orientation, size and junctions are
written as one line with m equal to their count, and any that differ stay lines of their own. At a
corner the kit computes the same for each of them, so that line is exact there, and it cuts the run
time of the whole-circuit transients by about 40%. The kit draws sigma(W) and sigma(L) once per
instance, so a mismatch run splits every m back into instances of their own (measure/trim.py).
Capacitors, resistors and dummies are copied as they are.
"""
import argparse
import fnmatch
import sys
from collections import defaultdict
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text, where):
    try:
        if text[-1].lower() in SCALE:
            return float(text[:-1]) * SCALE[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"{where}: {text!r} is not a number") from None


def logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path} cannot be read ({error.strerror})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number} continues no line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def mos(line, where):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or fields[5] not in MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        name, separator, text = field.partition("=")
        if not separator or not text:
            raise NetlistError(f"{where}: {field!r} is not a parameter")
        parameters[name.lower()] = text
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"{where}: {fields[0]} has no {name}")
    return fields[0], fields[1:5], fields[5], parameters


def kind(nets, model, parameters, where):
    """What makes fingers interchangeable: terminals with drain and source unordered, model, l, finger width."""
    drain, gate, source, bulk = nets
    fingers = value(parameters.get("ng", "1"), where)
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"{where}: ng={parameters.get('ng')} is not a finger count")
    width = value(parameters["w"], where) / fingers
    return (tuple(sorted((drain, source))), gate, bulk, model,
            round(value(parameters["l"], where) * 1e9, 3), round(width * 1e9, 3)), int(fingers)


def is_matched(name, patterns):
    bare = name[1:] if name[:1] in "xX" else name
    return any(fnmatch.fnmatchcase(bare, pattern) for pattern in patterns)


def schematic_devices(path, matched=()):
    """{kind: [finger count of each device]}, in the schematic's order, and the kinds of the matched
    devices; a matched device of n fingers counts as n devices of one."""
    devices = defaultdict(list)
    matched_kinds = set()
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        device = mos(line, where)
        if device:
            key, fingers = kind(*device[1:], where)
            if is_matched(device[0], matched):
                devices[key].extend([1] * fingers)
                matched_kinds.add(key)
            else:
                devices[key].append(fingers)
    if not devices:
        raise NetlistError(f"{path} holds no MOS device")
    return devices, matched_kinds


def joined(group, where):
    """One device line for fingers that share their nets, in the orientation of the first."""
    name, nets, model, first = group[0]
    drain = nets[0]
    junctions = dict.fromkeys(JUNCTIONS, 0.0)
    for _, finger_nets, _, parameters in group:
        flipped = finger_nets[0] != drain
        for side in JUNCTIONS:
            if side in parameters:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[side] if flipped else side
                junctions[target] += value(parameters[side], where)
    count = len(group)
    fields = [name, *nets, model, f"w={value(first['w'], where):.8g}", f"l={first['l']}", "ng=1", f"m={count}"]
    fields += [f"{side}={junctions[side] / count:.8g}" for side in JUNCTIONS if side in first]
    fields += [f"{key}={text}" for key, text in first.items() if key not in ("w", "l", "ng", "m", *JUNCTIONS)]
    return " ".join(fields)


def merged_units(devices, where):
    """Device lines for a list of joined lines and single matched fingers, in which the matched
    fingers that are identical in nets, orientation and every parameter become one line with m equal
    to their count, at the place of the first."""
    lines = []
    units = {}
    for device in devices:
        if isinstance(device, str):
            lines.append(device)
            continue
        name, nets, model, parameters = device
        identity = (tuple(nets), model, tuple(sorted(parameters.items())))
        if identity in units:
            units[identity][1] += 1
        else:
            units[identity] = [len(lines), 1]
            lines.append(device)
    for index, count in units.values():
        name, nets, model, parameters = lines[index]
        for key in ("ng", "m"):
            if value(parameters.get(key, "1"), where) != 1:
                raise NetlistError(f"{where}: {name} has {key}={parameters[key]}, a single finger has 1")
        fields = [name, *nets, model, f"w={parameters['w']}", f"l={parameters['l']}", "ng=1", f"m={count}"]
        fields += [f"{key}={text}" for key, text in parameters.items() if key not in ("w", "l", "ng", "m")]
        lines[index] = " ".join(fields)
    return lines


def join(extracted, schematic, matched=()):
    wanted, matched_kinds = schematic_devices(schematic, matched)
    lines = logical_lines(extracted)
    fingers = defaultdict(list)
    first_line = {}
    taken = set()
    for index, (number, line) in enumerate(lines):
        where = f"{extracted}:{number}"
        device = mos(line, where)
        if not device:
            continue
        key, count = kind(*device[1:], where)
        if key not in wanted:
            continue
        if count != 1:
            raise NetlistError(f"{where}: {device[0]} already has {count} fingers")
        fingers[key].append(device)
        first_line.setdefault(key, index)
        taken.add(index)

    # each schematic device takes its share of fingers in the order of the extraction
    replacement = {}
    for key, counts in wanted.items():
        found = fingers.get(key, [])
        if len(found) != sum(counts):
            terminals = " ".join(key[0]) + f" gate {key[1]}"
            raise NetlistError(f"{extracted} has {len(found)} fingers of {key[3]} ({terminals}, "
                               f"l={key[4]:g} nm, w={key[5]:g} nm), the schematic {sum(counts)}")
        start = 0
        devices = []
        for count in counts:
            if count == 1 and key in matched_kinds:
                devices.append(found[start])
            else:
                devices.append(joined(found[start:start + count], extracted))
            start += count
        replacement[first_line[key]] = merged_units(devices, extracted)

    output = []
    for index, (_, line) in enumerate(lines):
        if index in taken:
            output.extend(replacement.pop(index, []))
        else:
            output.append(line)
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/fingers.py", description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--matched", default="", help="schematic devices whose fingers are never averaged, "
                        "as name patterns with commas between them (M1_*,M3)")
    options = parser.parse_args(argv)
    matched = [pattern for pattern in options.matched.split(",") if pattern]
    try:
        text = join(options.extracted, options.schematic, matched)
    except NetlistError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
