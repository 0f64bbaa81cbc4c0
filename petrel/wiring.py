import math
import sys
from collections import Counter
from pathlib import Path

from .build import load
from .kit import ParameterError
from .pair import Pair

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 0.01
SIDES = (("DA", "DB"), ("GA", "GB"))


class WiringError(Exception):
    """A netlist that cannot be read, which therefore fails."""


def element_nodes(words):
    """Node names of one element line: two for R and C, those before the model for M and X."""
    kind = words[0][0].upper()
    if kind in "RC":
        return words[1:3]
    if kind in "MX":
        given = [word for word in words[1:] if "=" not in word]
        return given[:-1]
    return []


def cell_nets(ports, lines):
    """Nets of a cell: its ports and every node named without a piece's suffix."""
    nets = set(ports)
    for line in lines:
        words = line.split()
        if words and not words[0].startswith((".", "*", "+")):
            nets.update(node for node in element_nodes(words) if "__" not in node)
    return nets


def net_of(node, nets):
    """The net that a node belongs to.

    With rc extraction a net NET is split into NET and pieces NET__*. A node is taken as a piece only
    when the name before its suffix is a net of the cell, so DAX__1 stays a net of its own beside DA.
    """
    base = node
    while "__" in base:
        base = base.rsplit("__", 1)[0]
        if base in nets:
            return base
    return node


def netlist_lines(path):
    """Ports, and (line number, line) of a netlist with continuation lines joined."""
    numbered, ports = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+") and numbered:
            numbered[-1][1] += " " + line[1:]
        else:
            numbered.append([number, line])
    for _, line in numbered:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports += words[2:]
    return ports, numbered


def wiring_capacitance(path):
    """Total wiring capacitance on each net of an extracted netlist, in F, summed over the net's pieces."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no such file {path}")
    ports, numbered = netlist_lines(path)
    nets = cell_nets(ports, [line for _, line in numbered])
    totals = Counter()
    found = 0
    for number, line in numbered:
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: capacitor line of {len(words)} words, not 4")
        try:
            value = float(words[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: value {words[3]!r} is not a number") from None
        if not math.isfinite(value):
            raise WiringError(f"{path}:{number}: value {words[3]!r} is not a number")
        if value < 0:
            raise WiringError(f"{path}:{number}: negative capacitance {value}")
        found += 1

        # a capacitor between two pieces of one net couples the net to nothing else, so it is left out
        first, second = net_of(words[1], nets), net_of(words[2], nets)
        if first == second:
            continue
        totals[first] += value
        totals[second] += value
    if not found:
        raise WiringError(f"{path} holds no capacitor")
    return totals


def compare(totals, cell):
    """Lines and problems for one cell: each side's net against the other's."""
    lines, problems = [], []
    for a, b in SIDES:
        missing = [net for net in (a, b) if net not in totals]
        if missing:
            problems.append(f"{cell}: net {missing[0]} has no wiring capacitance")
            continue
        ca, cb = totals[a], totals[b]
        departure = abs(ca - cb) / max(ca, cb)
        verdict = "alike" if departure <= TOLERANCE else "DIFFERS"
        lines.append(f"{cell:<18} {a}/{b}  {ca * 1e15:>9.3f} {cb * 1e15:>9.3f} fF  {100 * departure:>6.2f} %  {verdict}")
        if verdict != "alike":
            problems.append(f"{cell}: {a} {ca * 1e15:.3f} fF against {b} {cb * 1e15:.3f} fF, "
                            f"{100 * departure:.2f} % apart (at most {100 * TOLERANCE:g} %)")
    return lines, problems


def common_centroid_cells(designs):
    cells = []
    for design in sorted(Path(designs).glob("*.toml")):
        try:
            primitive = load(design)
        except ParameterError as error:
            raise WiringError(str(error)) from None
        if isinstance(primitive, Pair) and primitive.arrangement == "common_centroid":
            cells.append(primitive.name)
    if not cells:
        raise WiringError(f"no common-centroid pair in {designs}")
    return cells


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python -m petrel.wiring NETLISTS [DESIGNS]", file=sys.stderr)
        return 2
    netlists = Path(argv[0])
    designs = Path(argv[1]) if len(argv) == 2 else ROOT / "designs"
    lines, problems = [], []
    try:
        for cell in common_centroid_cells(designs):
            try:
                more_lines, more_problems = compare(wiring_capacitance(netlists / f"{cell}.spice"), cell)
            except WiringError as error:
                more_lines, more_problems = [], [str(error)]
            lines += more_lines
            problems += more_problems
    except WiringError as error:
        problems.append(str(error))
    print(f"{'cell':<18} {'nets':<6} {'side A':>9} {'side B':>9}     {'apart':>7}")
    for line in lines:
        print(line)
    for problem in problems:
        print(f"wiring: FAIL {problem}")
    if not problems:
        print(f"wiring: pass ({len(lines)} net pairs of common-centroid pairs within {100 * TOLERANCE:g} %)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
