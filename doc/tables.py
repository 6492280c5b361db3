import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")
BEGIN = "<!-- begin {name}: written by doc/tables.py from a sign-off run -->"
END = "<!-- end {name} -->"


class TableError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None


def read_rows(spec):
    """{row: {where: value}} and the row order, from values.csv, and {about: (limit, status)} from table.md."""
    path = spec / "values.csv"
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path} cannot be read ({error.strerror})") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path} is not a table of row, where, value, unit and netlist")
    rows, units, order = {}, {}, []
    for line, record in enumerate(records, 2):
        row = record["row"]
        if row not in rows:
            rows[row], units[row] = {}, record["unit"]
            order.append(row)
        if record["where"] in rows[row]:
            raise TableError(f"{path}:{line} repeats {row} at {record['where']}")
        rows[row][record["where"]] = number(record["value"], f"{path}:{line}")
    return rows, units, order


def read_table(spec):
    """[(about, limit, worst, unit, where, status)] from table.md, in its order."""
    path = spec / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path} cannot be read ({error.strerror})") from None
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        raise TableError(f"{path} does not start with the row table")
    entries = []
    for line in lines[2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: {line!r} has {len(cells)} cells, not 8")
        about, limit, worst, unit, where, _, _, status = cells
        entries.append((about, limit, worst, unit, where, status))
    return entries


def bench_figures(spec, bench):
    """{corner: {figure: value}} of one bench, from the logs in each of its run folders."""
    found = {}
    folder = spec / bench
    if not folder.is_dir():
        raise TableError(f"{folder} does not exist")
    for corner in CORNERS:
        run = folder / corner
        if not run.is_dir():
            continue
        figures = {}
        for log in LOGS:
            if (run / log).is_file():
                for line in (run / log).read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match:
                        figures[match.group(1)] = number(match.group(2), f"{run / log}")
        found[corner] = figures
    if not found:
        raise TableError(f"{folder} holds no corner's run")
    return found


def shown(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.4g}"


def spec_rows(configuration):
    """[(name, about)] of every [[spec]] row of a configuration and the files that it includes."""
    path = Path(configuration)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path} cannot be read ({error})") from None
    rows = []
    if "include" in data:
        rows += spec_rows(path.parent.parent / data["include"])
    for entry in data.get("spec", []):
        if "name" not in entry or "about" not in entry:
            raise TableError(f"{path} has a [[spec]] row without a name or an about")
        rows.append((entry["name"], entry["about"]))
    return rows


def row_table(spec, configuration):
    values, _, _ = read_rows(spec)
    statuses = {entry[0]: entry for entry in read_table(spec)}
    lines = ["| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | Status |", "|---|---|---|---|---|---|---|---|"]
    for name, about in spec_rows(configuration):
        if about not in statuses:
            raise TableError(f"table.md has no row {about!r}")
        _, limit, worst, unit, where, status = statuses[about]
        found = values.get(name, {})
        if any(place.startswith("tt sample") for place in found):
            cells = [f"{worst} ({where})", "", "", ""]
        else:
            cells = [shown(found[corner]) if corner in found else "" for corner in CORNERS]
        # netlists are named once in the text, so the status keeps only its verdict
        verdict = status.split(" on the ")[0] + (" (stretch)" if status.endswith("(stretch)") else "")
        lines.append(f"| {about} | {limit} | {' | '.join(cells)} | {unit} | {verdict} |")
    return lines


def figure_table(spec, bench, names):
    figures = bench_figures(spec, bench)
    lines = ["| Figure | tt | ss_hot | ss_cold | ff_cold |", "|---|---|---|---|---|"]
    for name in names:
        cells = []
        for corner in CORNERS:
            value = figures.get(corner, {}).get(name)
            cells.append("" if value is None else shown(value))
        if not any(cells):
            raise TableError(f"no run of {bench} printed {name}")
        lines.append(f"| `{name}` | {' | '.join(cells)} |")
    return lines


def fill(document, name, lines):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    if document.count(begin) != 1 or document.count(end) != 1:
        raise TableError(f"the document must hold the markers of {name} once each")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="fill the datasheet's tables from a sign-off run")
    parser.add_argument("run", type=Path, help="a run folder of signoff, such as build/signoff/hokamp")
    parser.add_argument("document", type=Path, help="the markdown file whose marked tables are refilled")
    parser.add_argument("--configuration", type=Path, default=Path("signoff/hokamp.toml"))
    parser.add_argument("--figures", action="append", default=[], metavar="BENCH:NAME,NAME",
                        help="a table of one bench's figures at each corner")
    options = parser.parse_args(argv)
    spec = options.run / "spec"
    try:
        document = options.document.read_text()
        document = fill(document, "rows", row_table(spec, options.configuration))
        for item in options.figures:
            bench, colon, names = item.partition(":")
            if not colon or not names:
                raise TableError(f"--figures {item!r} is not BENCH:NAME,NAME")
            document = fill(document, bench, figure_table(spec, bench, names.split(",")))
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    options.document.write_text(document)
    return 0


if __name__ == "__main__":
    sys.exit(main())
