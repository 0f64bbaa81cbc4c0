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


def wiring_capacitance(path):
    """Total wiring capacitance on each net of an extracted netlist, in F."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no such file {path}")
    totals = Counter()
    found = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: capacitor line of {len(words)} words, not 4")
        try:
            value = float(words[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: value {words[3]!r} is not a number") from None
        if value < 0:
            raise WiringError(f"{path}:{number}: negative capacitance {value}")
        totals[words[1]] += value
        totals[words[2]] += value
        found += 1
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
