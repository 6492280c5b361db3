"""Wiring capacitance of the differential pairs of an extracted netlist, each side against the other."""

import sys
from collections import defaultdict
from pathlib import Path

from measure.common import MeasureError, Parser, joined_lines, spice_number

RELATIVE = 0.01
FLOOR = 0.3e-15
RESISTORS = ("rppd", "rhigh", "rsil")


class Wiring:
    def __init__(self, text, source):
        self.source = source
        self.total = defaultdict(float)
        self.coupling = defaultdict(float)
        self.resistors = defaultdict(list)
        count = 0
        for index, line in enumerate(joined_lines(text)):
            fields = line.split()
            if len(fields) > 4 and fields[0][0] in "xX" and fields[4].lower() in RESISTORS:
                for end, other in ((fields[1], fields[2]), (fields[2], fields[1])):
                    self.resistors[end].append((index, other))
            if not fields or fields[0][0] not in "cC":
                continue
            if len(fields) < 4:
                raise MeasureError(f"{source}: capacitor line {line.strip()!r} has no value")
            name, first, second, value = fields[:4]
            farads = spice_number(value)
            if farads < 0:
                raise MeasureError(f"{source}: {name} is negative ({value})")
            self.total[first] += farads
            if second != first:
                self.total[second] += farads
            self.coupling[frozenset((first, second))] += farads
            count += 1
        if not count:
            raise MeasureError(f"{source} holds no capacitor")

    def chain(self, start, end):
        """Inner nodes of the series resistor chain from start to end, in order."""
        if start not in self.resistors:
            raise MeasureError(f"{self.source} has no resistor on {start}")
        nodes, used, node = [], set(), start
        while node != end:
            ahead = [(index, other) for index, other in self.resistors[node] if index not in used]
            if len(ahead) != 1 or (node != start and len(self.resistors[node]) != 2):
                raise MeasureError(f"the chain from {start} to {end} in {self.source} branches or stops at {node}")
            index, node = ahead[0]
            used.add(index)
            if node != end:
                nodes.append(node)
        return nodes

    def between(self, first, second):
        return self.coupling.get(frozenset((first, second)), 0.0)


def members(wiring, pair):
    """[(label, net, net)] of a pair such as 'inp,inn'."""
    sides = pair.split(",")
    if len(sides) != 2 or not all(sides):
        raise MeasureError(f"{pair!r} is not two nets")
    for net in sides:
        if net not in wiring.total:
            raise MeasureError(f"{wiring.source} has no net {net}")
    return [(f"{sides[0]}/{sides[1]}", *sides)]


def judge(first, second):
    """(difference, allowed) of two capacitances: 1% of the larger, or 0.3 fF where that is more."""
    return abs(first - second), max(RELATIVE * max(first, second), FLOOR)


def chain_members(wiring, chain):
    """[(label, net, net)] of the inner nodes of two resistor chains such as 'inp,inn,s', position by position."""
    nets = chain.split(",")
    if len(nets) != 3 or not all(nets):
        raise MeasureError(f"{chain!r} is not two starts and a common end")
    left, right = (wiring.chain(start, nets[2]) for start in nets[:2])
    if len(left) != len(right) or not left:
        raise MeasureError(f"the chains {chain} in {wiring.source} have {len(left)} and {len(right)} inner nodes")
    return [(f"{nets[0]}/{nets[1]} chain node {index}", first, second)
            for index, (first, second) in enumerate(zip(left, right), 1)]


def compare(wiring, pairs, victims, chains=()):
    """[(label, first, second, difference, allowed)] for every pair's total and its coupling to each victim."""
    rows = []
    matched = [member for pair in pairs for member in members(wiring, pair)]
    matched += [member for chain in chains for member in chain_members(wiring, chain)]
    if not matched:
        raise MeasureError("no pair or chain to compare")
    for victim in victims:
        if victim not in wiring.total:
            raise MeasureError(f"{wiring.source} has no net {victim}")
    for label, first, second in matched:
        rows.append((label, wiring.total[first], wiring.total[second]))
        for victim in victims:
            rows.append((f"{label} to {victim}", wiring.between(first, victim), wiring.between(second, victim)))
    return [(label, first, second, *judge(first, second)) for label, first, second in rows]


def main(argv=None):
    parser = Parser(prog="measure.pairs", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--pair", action="append", default=[], help="two nets with a comma, as inp,inn")
    parser.add_argument("--chain", action="append", default=[],
                        help="two resistor chains from their starts to a common end, as inp,inn,s")
    parser.add_argument("--victim", action="append", default=[], help="a net whose coupling to each side is compared")
    try:
        options = parser.parse_args(argv)
        path = Path(options.netlist)
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasureError(f"{path} cannot be read ({error.strerror})") from None
        rows = compare(Wiring(text, path), options.pair, options.victim, options.chain)
    except MeasureError as error:
        print(f"measure.pairs: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    unequal = 0
    for label, first, second, difference, allowed in rows:
        verdict = "equal" if difference <= allowed else "UNEQUAL"
        unequal += verdict != "equal"
        print(f"{label:<32} {first * 1e15:9.3f} {second * 1e15:9.3f} fF  differ {difference * 1e15:7.3f}"
              f"  allowed {allowed * 1e15:6.3f}  {verdict}")
    print(f"{path}: {len(rows)} comparisons, {unequal} unequal")
    return 1 if unequal else 0


if __name__ == "__main__":
    sys.exit(main())
