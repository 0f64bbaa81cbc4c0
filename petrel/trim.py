import math
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

import numpy as np

from petrel.measures import MeasureError, read_log, read_trace, value

TRIM = 27.0                 # C, the one-point trim
ENDS = (0.0, 100.0)         # C, the two-point trim
DECODING = Path("views/tvc_decoding.toml")
KEYS = ("v27_mv", "slope_mv_per_c", "c1", "c2")


# the decoding's design-wide constants

def read_decoding(path=DECODING):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no such file {path}")
    try:
        table = tomllib.loads(path.read_text()).get("decoding")
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise MeasureError(f"{path} has no [decoding] table")
    constants = {}
    for key in KEYS:
        number = table.get(key)
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasureError(f"{path}: decoding.{key} is not a finite number")
        constants[key] = float(number)
    if constants["slope_mv_per_c"] >= 0 or constants["c1"] >= 0:
        raise MeasureError(f"{path}: Vsen falls with temperature, so slope_mv_per_c and c1 must be negative")
    return constants


def linear(vsen_mv, v27_mv, constants):
    """Temperature from Vsen by the nominal slope alone, about a Vsen of v27_mv at 27 C."""
    return TRIM + (np.asarray(vsen_mv, float) - v27_mv) / constants["slope_mv_per_c"]


def decoded(vsen_mv, v27_mv, constants):
    """Temperature from Vsen by the design-wide quadratic, which removes the bow that every part shares."""
    x = np.asarray(vsen_mv, float) - v27_mv
    return TRIM + constants["c1"] * x + constants["c2"] * x * x


# the trims of one part: its own Vsen at 0 to 100 C and at 27 C

def _sweep(temperature, vsen_mv):
    temperature, vsen_mv = np.asarray(temperature, float), np.asarray(vsen_mv, float)
    if temperature.shape != vsen_mv.shape or temperature.ndim != 1 or len(temperature) < 3:
        raise MeasureError("the sweep needs at least 3 temperatures, each with one Vsen")
    if not (np.all(np.isfinite(temperature)) and np.all(np.isfinite(vsen_mv))):
        raise MeasureError("the sweep holds a value that is not a finite number")
    for end in ENDS:
        if np.count_nonzero(temperature == end) != 1:
            raise MeasureError(f"the sweep has no single point at {end:g} C, where the two-point trim calibrates")
    return temperature, vsen_mv


def _two_point(temperature, reading):
    """A part's readings scaled so that its calibration points read 0 and 100 C."""
    low, high = (reading[temperature == end][0] for end in ENDS)
    if high == low:
        raise MeasureError("the readings at 0 and 100 C are equal, so no two-point trim exists")
    return ENDS[0] + (ENDS[1] - ENDS[0]) * (reading - low) / (high - low)


def readings(temperature, vsen_mv, vsen_27_mv, constants):
    """The temperature that each trim reads at each point of the sweep, in C."""
    temperature, vsen_mv = _sweep(temperature, vsen_mv)
    if not math.isfinite(vsen_27_mv):
        raise MeasureError("Vsen at 27 C is not a finite number")
    nominal = constants["v27_mv"]
    return {"trim_one_point_c": linear(vsen_mv, vsen_27_mv, constants),
            "trim_two_point_c": _two_point(temperature, linear(vsen_mv, nominal, constants)),
            "trim_one_point_decoded_c": decoded(vsen_mv, vsen_27_mv, constants),
            "trim_two_point_decoded_c": _two_point(temperature, decoded(vsen_mv, nominal, constants))}


def errors(temperature, vsen_mv, vsen_27_mv, constants):
    """Largest temperature error over the sweep after each trim, in C."""
    found = readings(temperature, vsen_mv, vsen_27_mv, constants)
    temperature = np.asarray(temperature, float)
    return {name: float(np.max(np.abs(reading - temperature))) for name, reading in found.items()}


# fitting the constants to the nominal converter

def fit(temperature, vsen_mv, vsen_27_mv):
    temperature, vsen_mv = _sweep(temperature, vsen_mv)
    slope = np.polyfit(temperature, vsen_mv, 1)[0]
    x = vsen_mv - vsen_27_mv
    (c1, c2), *_ = np.linalg.lstsq(np.stack([x, x * x], 1), temperature - TRIM, rcond=None)
    return {"v27_mv": float(vsen_27_mv), "slope_mv_per_c": float(slope), "c1": float(c1), "c2": float(c2)}


def read_points(path):
    """temperature and Vsen columns of the committed characterisation, the 27 C point among them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no such file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#") or line.startswith("temp_c"):
            continue
        try:
            rows.append([float(field) for field in line.split(",")])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not two numbers") from None
        if len(rows[-1]) != 2 or not all(map(math.isfinite, rows[-1])):
            raise MeasureError(f"{path}:{number}: not two finite numbers")
    at = [row for row in rows if row[0] == TRIM]
    if len(at) != 1:
        raise MeasureError(f"{path} has {len(at)} points at 27 C, not one")
    sweep = [row for row in rows if row[0] != TRIM]
    return [row[0] for row in sweep], [row[1] for row in sweep], at[0][1]


def write_decoding(points, out):
    constants = fit(*read_points(points))
    lines = [f"# generated by python3 -m petrel.trim fit from {points}, the nominal converter's Vsen;",
             "# T = 27 + c1 x + c2 x^2 with x = Vsen - Vsen(27 C) in mV, Vsen(27 C) each part's own after a one-point trim",
             "[decoding]"]
    lines += [f"{key} = {constants[key]:.9g}" for key in KEYS]
    Path(out).write_text("\n".join(lines) + "\n")
    return constants


def write_points(folder, out):
    """The nominal tempco run's Vsen with R's coefficient, from its folder, as the fit's committed input."""
    folder = Path(folder)
    temperature, vsen = read_trace(folder, "tempco.dat", 3, "temperature")
    vsen_27 = value(read_log(folder, "command.log"), "vsen_027_mv", "command.log")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    rows = [f"# Vsen of the converter at tt, 3.3 V, with R's declared coefficient, copied from {folder} "
            f"on {date.today().isoformat()} at commit {commit or 'unknown'} by python3 -m petrel.trim points",
            "temp_c,vsen_mv"]
    rows += [f"{t:g},{1000 * v:.6f}" for t, v in zip(temperature, vsen)] + [f"{TRIM:g},{vsen_27:.6f}"]
    Path(out).write_text("\n".join(rows) + "\n")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    usage = "usage: python3 -m petrel.trim points RUN_FOLDER CSV | fit CSV TOML"
    if len(argv) != 3 or argv[0] not in ("points", "fit"):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[0] == "points":
            write_points(argv[1], argv[2])
        else:
            constants = write_decoding(argv[1], argv[2])
            print(" ".join(f"{key} = {value:.6g}" for key, value in constants.items()))
    except (MeasureError, OSError) as error:
        print(f"trim: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
