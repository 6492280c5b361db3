import argparse
import bisect
import math
import re
import sys
from pathlib import Path


SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
            ("k", 1e3), ("g", 1e9), ("t", 1e12))


class MeasureError(Exception):
    pass


class Waveform:
    def __init__(self, names, rows, source):
        self.source = source
        self.names = names
        self.time = [row[0] for row in rows]
        self.data = {name.lower(): [row[index] for row in rows] for index, name in enumerate(names)}

    def column(self, name):
        matches = [entry for entry in self.names if entry.lower() == name.lower()]
        if not matches:
            raise MeasureError(f"{self.source} has no column {name} (it has {' '.join(self.names)})")
        if len(matches) > 1:
            raise MeasureError(f"{self.source} has column {name} more than once")
        return self.data[name.lower()]

    def at(self, name, time):
        values = self.column(name)
        if not self.time[0] <= time <= self.time[-1]:
            raise MeasureError(f"t = {time:g} s lies outside the record of {self.source} "
                               f"({self.time[0]:g} to {self.time[-1]:g} s)")
        index = bisect.bisect_left(self.time, time)
        if self.time[index] == time:
            return values[index]
        before, after = index - 1, index
        fraction = (time - self.time[before]) / (self.time[after] - self.time[before])
        return values[before] + fraction * (values[after] - values[before])

    def window(self, name, start, stop):
        """Interpolated end points with every raw point strictly between them."""
        values = self.column(name)
        first = bisect.bisect_right(self.time, start)
        last = bisect.bisect_left(self.time, stop)
        times = [start, *self.time[first:last], stop]
        points = [self.at(name, start), *values[first:last], self.at(name, stop)]
        return times, points


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text} is not a finite number")
    return value


def spice_number(text, params=None):
    """Value of a SPICE number such as 25.1n or 1meg, or of {name} from params."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if params is None or name not in params:
            raise MeasureError(f"{text} names no known parameter")
        return float(params[name])
    lower = text.lower()
    for suffix, scale in SUFFIXES:
        if lower.endswith(suffix):
            return number(text[:-len(suffix)], f"SPICE number {text!r}") * scale
    return number(text, f"SPICE number {text!r}")


def joined_lines(text):
    """Deck lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_waveform(path, minimum_rows=2):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path} cannot be read ({error.strerror})") from None

    lines = [(index, line.split()) for index, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # header check
    _, names = lines[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path} has no line of column names (set wr_vecnames before wrdata)")
    if len(names) < 2:
        raise MeasureError(f"{path} names a scale but no data column")

    rows = []
    for line_number, fields in lines[1:]:
        where = f"{path}:{line_number}"
        if len(fields) != len(names):
            raise MeasureError(f"{where} has {len(fields)} fields for {len(names)} column names")
        row = [number(field, where) for field in fields]
        if rows and row[0] < rows[-1][0]:
            raise MeasureError(f"{where}: {names[0]} runs backwards")

        # wrdata prints nine significant digits, so two timepoints femtoseconds apart late
        # in a long run can print as equal; the later one is kept
        if rows and row[0] == rows[-1][0]:
            rows[-1] = row
        else:
            rows.append(row)
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path} has {len(rows)} rows of data, fewer than {minimum_rows}")
    return Waveform(names, rows, path)


def split_list(text):
    """Split at commas outside parentheses, so that v(outp,outn) stays whole."""
    items, depth, current = [], 0, ""
    for character in text:
        if character == "," and depth == 0:
            items.append(current.strip())
            current = ""
            continue
        depth += {"(": 1, ")": -1}.get(character, 0)
        current += character
    items.append(current.strip())
    if any(not item for item in items):
        raise MeasureError(f"{text!r} has an empty item")
    return items


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def positive(text):
    value = finite(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def report(program, measure, argv):
    """Print every figure, or one line on stderr and exit code 1 when anything is wrong."""
    try:
        figures = measure(argv)
        for name, value in figures:
            if isinstance(value, float) and not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        message = " ".join(str(error).split())
        print(f"{program}: {message}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)


def resolved(text, folder):
    """Deck text with every relative .include made absolute from folder."""
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if found and not found.group(2).startswith("@") and not Path(found.group(2)).is_absolute():
            line = found.group(1) + str((folder / found.group(2)).resolve())
        lines.append(line)
    return "\n".join(lines) + "\n"


def template_text(template, tokens):
    """The text of a deck template, which must hold every one of tokens."""
    text = Path(template).read_text()
    for token in tokens:
        if token not in text:
            raise MeasureError(f"{template} has no {token}")
    return text


def filled(text, replacements, folder):
    """Deck text with each token replaced by its value and every relative .include made absolute
    from folder."""
    for token, value in replacements.items():
        text = text.replace(token, value)
    return resolved(text, folder)
