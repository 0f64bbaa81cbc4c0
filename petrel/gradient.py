import csv
import sys
from pathlib import Path

GRADIENT_UV_PER_UM = 1.0   # 1 mV per mm
ROW_TOLERANCE_UM = 0.05


class GradientError(Exception):
    """A units table that cannot be read, which therefore fails."""


def read_units(path):
    """(side, x, y, area) of each active unit from a units table that the build writes."""
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"no such file {path}")
    units = []
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["unit", "side", "x_um", "y_um", "gate_area_um2"]:
            raise GradientError(f"{path} has no unit, side, x_um, y_um and gate_area_um2 columns")
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise GradientError(f"{path}:{number}: garbled line")
            if record["side"] not in ("A", "B"):
                raise GradientError(f"{path}:{number}: side {record['side']!r} is neither A nor B")
            try:
                x, y, area = (float(record[key]) for key in ("x_um", "y_um", "gate_area_um2"))
            except ValueError:
                raise GradientError(f"{path}:{number}: a coordinate or area is not a number") from None
            if not area > 0:
                raise GradientError(f"{path}:{number}: gate area {area} is not positive")
            units.append((record["side"], x, y, area))
    for side in ("A", "B"):
        if not any(unit[0] == side for unit in units):
            raise GradientError(f"{path} has no unit of side {side}")
    return units


def centroid(units, side):
    chosen = [u for u in units if u[0] == side]
    area = sum(u[3] for u in chosen)
    return (sum(u[1] * u[3] for u in chosen) / area, sum(u[2] * u[3] for u in chosen) / area)


def offsets(units, gradient=GRADIENT_UV_PER_UM):
    """Offset in uV that a threshold rising by gradient uV/um along x and along y leaves.

    The offset is dVt(B) - dVt(A), the gate voltage that B needs over A for equal current
    in a pair whose units differ only in threshold.
    """
    ax, ay = centroid(units, "A")
    bx, by = centroid(units, "B")
    # rounded so that a cancelled gradient prints as 0, not as a signed residue of the sums
    return round(gradient * (bx - ax), 9) + 0.0, round(gradient * (by - ay), 9) + 0.0


def rows(units):
    """Units grouped by y, top row first, for the offsets of single rows."""
    groups = []
    for unit in sorted(units, key=lambda u: -u[2]):
        if groups and abs(groups[-1][0][2] - unit[2]) <= ROW_TOLERANCE_UM:
            groups[-1].append(unit)
        else:
            groups.append([unit])
    return groups


def report(path):
    """Lines of the study for one units table."""
    units = read_units(path)
    name = Path(path).stem
    x, y = offsets(units)
    lines = [f"{name:<18} {'cell':<8} {x:>+9.3f} {y:>+9.3f}"]
    for number, row in enumerate(rows(units), start=1):
        order = "".join(u[0] for u in sorted(row, key=lambda u: u[1]))
        if {u[0] for u in row} == {"A", "B"}:
            rx, _ = offsets(row)
            lines.append(f"{name:<18} {'row ' + str(number):<8} {rx:>+9.3f} {'':>9}  {order}")
        else:
            lines.append(f"{name:<18} {'row ' + str(number):<8} {'one side':>9} {'':>9}  {order}")
    return lines


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m petrel.gradient build/units/CELL.csv ...", file=sys.stderr)
        return 2
    print(f"offset in uV for a threshold gradient of {GRADIENT_UV_PER_UM:g} mV/mm, dVt(B) - dVt(A)")
    print(f"{'cell':<18} {'part':<8} {'along x':>9} {'along y':>9}  order")
    status = 0
    for path in paths:
        try:
            for line in report(path):
                print(line)
        except GradientError as error:
            print(f"gradient: FAIL {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
