import math
import os
import re
import sys
from pathlib import Path

import numpy as np

LOG = "run.log"
BAND = 0.10                # settled within 10 % of the final bias
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
CROSSING = re.compile(r"crossing_(\d{3})$")
LEVEL = re.compile(r"^(cross|window)_(\d{3})$")


class MeasureError(Exception):
    """An input that cannot give its figure, which therefore fails."""


# reading ngspice output

def read_log(folder, name=LOG):
    """Every value printed for each name in run.log, or in another log of the folder, names in lower case."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"no such file {path}")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])
    return printed


def value(printed, name, source=LOG):
    found = printed.get(name)
    if not found:
        raise MeasureError(f"{source} has no {name}")
    if len(set(found)) > 1:
        raise MeasureError(f"{source} prints {name} {len(found)} times with different values")
    text = found[0]
    if text.lower() == "failed":
        raise MeasureError(f"{name} failed")
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise MeasureError(f"{name} = {text!r} is not a number")
    return number


def read_trace(folder, name, least, axis):
    """x and y columns of a wrdata file of one vector, x strictly increasing."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"no such file {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = [math.nan]
        if not all(math.isfinite(field) for field in row):
            raise MeasureError(f"{path}:{number}: not a pair of numbers")
        rows.append(row)
    if len(rows) < least:
        raise MeasureError(f"{path} has {len(rows)} points, fewer than {least}")
    x, y = np.array(rows).T
    for i in range(1, len(x)):
        if not x[i] > x[i - 1]:
            raise MeasureError(f"{path}: {axis} goes from {x[i - 1]:g} to {x[i]:g}, not strictly up")
    return x, y


def line_fit(x, y):
    """Slope of the least-squares line through the points, and the residuals from it."""
    x = x - x.mean()
    # offset by the first point so that a flat trace gives a slope of exactly zero
    y = y - y[0]
    slope = np.dot(x, y) / np.dot(x, x)
    return slope, y - y.mean() - slope * x


# figures by kind

def startup(folder):
    time, bias = read_trace(folder, "startup.dat", 2, "time")
    final = value(read_log(folder), "bias_final_v")
    if not final > 0:
        raise MeasureError(f"bias_final_v = {final:g} is not positive")

    outside = np.abs(bias - final) > BAND * final
    if outside[-1]:
        settle = time[-1]
    elif not outside.any():
        settle = time[0]
    else:
        k = np.flatnonzero(outside)[-1]
        edge = final + math.copysign(BAND * final, bias[k] - final)
        share = (edge - bias[k]) / (bias[k + 1] - bias[k])
        settle = time[k] + share * (time[k + 1] - time[k])
    return {"settle_us": settle * 1e6, "bias_end_v": bias[-1]}


def crossings(printed, prefix):
    """(level in mV, time in s) of each prefix_NNN line, lowest level first."""
    points = []
    for name in sorted(printed):
        match = LEVEL.match(name)
        if match and match[1] == prefix:
            points.append((int(match[2]), value(printed, name)))
    return points


def nonlinearity(points, prefix):
    """Largest departure from the fitted line in % of the span, and the slope in V/s."""
    if len(points) < 3:
        raise MeasureError(f"{LOG} has {len(points)} {prefix}_ levels, fewer than 3")
    step = points[1][0] - points[0][0]
    for (low, early), (high, late) in zip(points, points[1:]):
        if high - low != step:
            raise MeasureError(f"{prefix}_{high:03d} breaks the {step} mV spacing of the levels below it")
        if not late > early:
            raise MeasureError(f"{prefix}_{high:03d} at {late:g} s does not come after "
                               f"{prefix}_{low:03d} at {early:g} s")

    level = np.array([point[0] for point in points]) / 1000
    time = np.array([point[1] for point in points])
    slope, residual = line_fit(time, level)
    return 100 * np.max(np.abs(residual)) / (level[-1] - level[0]), slope


def ramp(folder):
    printed = read_log(folder)
    inl, slope = nonlinearity(crossings(printed, "cross"), "cross")
    figures = {"inl_pct": inl, "slope_v_per_us": slope * 1e-6, "slope_mv_per_us": slope * 1e-3}
    window = crossings(printed, "window")
    if window:
        figures["inl_window_pct"] = nonlinearity(window, "window")[0]
    return figures


def tempco(folder, name="tempco.dat"):
    temperature, vsen = read_trace(folder, name, 3, "temperature")
    slope, residual = line_fit(temperature, vsen)
    if slope == 0:
        raise MeasureError("Vsen has a slope of zero against temperature")
    return {"slope_mv_per_c": 1000 * abs(slope), "fit_error_c": np.max(np.abs(residual)) / abs(slope)}


def crossing(folder):
    printed = read_log(folder)
    points = [(name, value(printed, name)) for name in sorted(printed) if CROSSING.match(name)]
    if len(points) < 3:
        raise MeasureError(f"{LOG} has {len(points)} crossing_ temperatures, fewer than 3")
    temperature = np.array([float(CROSSING.match(name)[1]) for name, _ in points])
    time = np.array([t for _, t in points])
    if not np.all(time > 0):
        raise MeasureError("a crossing time is not positive")
    slope, residual = line_fit(temperature, time)
    if slope == 0:
        raise MeasureError("the crossing time has a slope of zero against temperature")

    # the stated decoding, T = A + B ln t
    log_slope, log_residual = line_fit(temperature, np.log(time))
    return {"slope_us_per_c": 1e6 * abs(slope), "worst_c": np.max(np.abs(residual)) / abs(slope),
            "decoded_worst_c": np.max(np.abs(log_residual)) / abs(log_slope)}


KINDS = {"startup": startup, "ramp": ramp, "tempco": tempco, "crossing": crossing}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    folder = os.environ.get("SIGNOFF_DIR") or "."
    if "--dir" in argv:
        at = argv.index("--dir")
        folder = argv[at + 1] if at + 1 < len(argv) else None
        del argv[at:at + 2]
    if len(argv) != 1 or argv[0] not in KINDS or folder is None:
        print(f"usage: python -m petrel.measures {{{','.join(KINDS)}}} [--dir FOLDER]", file=sys.stderr)
        return 2

    kind = argv[0]
    try:
        figures = {name: float(figure) for name, figure in KINDS[kind](Path(folder)).items()}
        for name, figure in figures.items():
            if not math.isfinite(figure):
                raise MeasureError(f"{name} comes out as {figure}")
    except (MeasureError, OSError) as error:
        print(f"measures: FAIL {kind}: {error}")
        return 1

    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
