import csv
import sys
from pathlib import Path

from .build import load
from .kit import ParameterError
from .mim import Mim
from .resistors import ResistorArray

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 0.10
CORNER = "tt"

# res_xhigh_po at tt, from the kit's model: no temperature coefficient, as ngspice simulates it
SHEET = 2000.0            # ohm per square
LENGTH_LOSS = 0.0592      # um, drawn less effective length
WIDTH_LOSS = 0.056        # um, drawn less effective width
CROWDING = 0.0672         # um of width lost per um below 0.69 um
CROWDING_BELOW = 0.69
HEAD = 188.2              # ohm um, each head over (effective width + 1.41 um)
HEAD_WIDTH = 1.41

# cap_mim_m3_1 at tt
AREA_CAP = 2.00e-15       # F per um^2
PERIMETER_CAP = 0.19e-15  # F per um


def effective_width(w):
    return w - WIDTH_LOSS - CROWDING * max(CROWDING_BELOW - w, 0.0)


def unit_resistance(w, l):
    """One res_xhigh_po unit in ohm, body and both heads, w and l in um."""
    width = effective_width(w)
    return SHEET * (l - LENGTH_LOSS) / width + 2 * HEAD / (width + HEAD_WIDTH)


def array_resistance(array):
    unit = unit_resistance(array.w / 1000, array.l / 1000)
    return unit * array.units if array.strap == "series" else unit / array.units


def unit_capacitance(side):
    return AREA_CAP * side * side + PERIMETER_CAP * 4 * side


def mim_capacitance(mim):
    return unit_capacitance(mim.side / 1000) * mim.columns * mim.rows


# stretch row name prefix: (primitive, hand value in the row's unit)
FIGURES = {
    "resistance_": (ResistorArray, lambda cell: array_resistance(cell) / 1e3, "kOhm"),
    "capacitance_": (Mim, lambda cell: mim_capacitance(cell) * 1e12, "pF"),
}


class HandError(Exception):
    """A figure that cannot be compared, which therefore fails."""


def read_values(path):
    """Values at the typical corner by row name, from the values table that signoff writes."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no such file {path}")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise HandError(f"{path} has no row, where, value and unit columns")
        for number, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise HandError(f"{path}:{number}: garbled line")
            if record["where"] != CORNER:
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise HandError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            values.setdefault(record["row"], []).append((value, record["unit"]))
    return values


def compare(values, designs):
    """One line per hand-calculated row, and the list of problems."""
    lines, problems = [], []
    for prefix, (kind, hand, unit) in FIGURES.items():
        for design in sorted(designs.glob("*.toml")):
            try:
                cell = load(design)
            except ParameterError as error:
                raise HandError(str(error)) from None
            if not isinstance(cell, kind):
                continue
            row = prefix + cell.name
            found = values.get(row, [])
            if len(found) != 1:
                problems.append(f"{row}: {len(found)} values at {CORNER}, not one")
                continue
            value, printed_unit = found[0]
            if printed_unit != unit:
                problems.append(f"{row}: unit {printed_unit!r}, not {unit!r}")
                continue
            expected = hand(cell)
            departure = value / expected - 1
            verdict = "agrees" if abs(departure) <= TOLERANCE else "DIFFERS"
            lines.append(f"{row:<34} {value:>12.4g} {expected:>12.4g} {unit:<5} {100 * departure:>+7.2f} %  {verdict}")
            if verdict != "agrees":
                problems.append(f"{row}: {value:g} {unit} against {expected:g} {unit} by hand, "
                                f"{100 * departure:+.1f} % (at most {100 * TOLERANCE:g} %)")
    if not lines and not problems:
        problems.append(f"no design in {designs} has a hand-calculated figure")
    return lines, problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python -m petrel.handcalc VALUES.csv [DESIGNS]", file=sys.stderr)
        return 2
    designs = Path(argv[1]) if len(argv) == 2 else ROOT / "designs"
    try:
        lines, problems = compare(read_values(argv[0]), designs)
    except HandError as error:
        lines, problems = [], [str(error)]
    print(f"{'row':<34} {'extracted':>12} {'by hand':>12} {'unit':<5} {'departure':>9}")
    for line in lines:
        print(line)
    for problem in problems:
        print(f"handcalc: FAIL {problem}")
    if not problems:
        print(f"handcalc: pass ({len(lines)} figures within {100 * TOLERANCE:g} % of the hand calculation)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
