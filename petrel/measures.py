import math
import os
import re
import sys
from pathlib import Path

import numpy as np

LOG = "run.log"
BAND = 0.10                # settled within 10 % of the final value
VSEN_BAND = 1e-3           # V: the vsen_settling row's band about Vsen at the started operating point
VSEN_FINE_BAND = 2e-4      # V: the band of the own figure printed beside it
RECOVERY_SEGMENT = 500e-6  # s: each hold of benches/tvc_buffered/step.sp, which steps down at 0 and up one hold later
RECOVERY_BAND = 1e-3       # V about VBUF at the end of its hold
FOLLOW_BAND = 1.0          # mV of follower error beyond its value at the reference input
FOLLOW_REFERENCE = 0.5     # V, the middle of the Vsen window
THD_FREQUENCY = 1e3
THD_PERIODS = 2            # the last two periods of the run
THD_HARMONICS = 9          # the fundamental to the ninth, the lines of ngspice's fourier
THD_POINTS = 4096
START_PHASE = 135.0        # degrees from 0, the loop gain at the lowest frequency
FOURIER_THD = re.compile(r"No\. Harmonics:\s*(\d+),\s*THD:\s*(\S+)\s*%")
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


def read_rows(folder, name, columns, kind):
    """The path of a wrdata file and its rows of finite numbers, each of exactly columns fields."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"no such file {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = [math.nan]
        if not all(math.isfinite(field) for field in row):
            raise MeasureError(f"{path}:{number}: not {kind}")
        rows.append(row)
    return path, rows


def read_trace(folder, name, least, axis, descending=False):
    """x and y columns of a wrdata file of one vector, x strictly increasing.

    A sweep run downwards (descending) must fall strictly, and is returned turned round.
    """
    path, rows = read_rows(folder, name, 2, "a pair of numbers")
    if len(rows) < least:
        raise MeasureError(f"{path} has {len(rows)} points, fewer than {least}")
    x, y = np.array(rows).T
    for i in range(1, len(x)):
        if not (x[i] < x[i - 1] if descending else x[i] > x[i - 1]):
            raise MeasureError(f"{path}: {axis} goes from {x[i - 1]:g} to {x[i]:g}, "
                               f"not strictly {'down' if descending else 'up'}")
    return (x[::-1], y[::-1]) if descending else (x, y)


def read_complex(folder, name, vectors):
    """Frequency and one complex array per vector of a wrdata file of an AC run."""
    path, rows = read_rows(folder, name, 3 * vectors, "a row of numbers")
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} points, fewer than 2")
    table = np.array(rows)
    frequency = table[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(table[:, 3 * k], frequency):
            raise MeasureError(f"{path}: vector {k + 1} is on other frequencies than the first")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: the frequencies are not positive and strictly up")
    return frequency, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]


def line_fit(x, y):
    """Slope of the least-squares line through the points, and the residuals from it."""
    x = x - x.mean()
    # offset by the first point so that a flat trace gives a slope of exactly zero
    y = y - y[0]
    slope = np.dot(x, y) / np.dot(x, x)
    return slope, y - y.mean() - slope * x


# figures by kind

def settled(time, trace, final, band):
    """Time after which trace stays within band of final, interpolated; the end of the run if it ends outside."""
    outside = np.abs(trace - final) > band
    if outside[-1]:
        return time[-1]
    if not outside.any():
        return time[0]
    k = np.flatnonzero(outside)[-1]
    edge = final + math.copysign(band, trace[k] - final)
    share = (edge - trace[k]) / (trace[k + 1] - trace[k])
    return time[k] + share * (time[k + 1] - time[k])


def settling(folder, final_name):
    """Time after which the traced voltage stays within BAND of its final value, and its last value."""
    time, bias = read_trace(folder, "startup.dat", 2, "time")
    final = value(read_log(folder), final_name)
    if not final > 0:
        raise MeasureError(f"{final_name} = {final:g} is not positive")
    return settled(time, bias, final, BAND * final) * 1e6, bias[-1]


def startup(folder):
    settle, end = settling(folder, "bias_final_v")
    return {"settle_us": settle, "bias_end_v": end}


def settle_times(folder, net, bands):
    """Times in us after which net's trace stays within each band of its value at the started operating point."""
    time, trace = read_trace(folder, f"{net}.dat", 2, "time")
    final = value(read_log(folder), f"{net}_final_v")
    if not final > 0:
        raise MeasureError(f"{net}_final_v = {final:g} is not positive")
    return [settled(time, trace, final, band) * 1e6 for band in bands]


def vsen_settling(folder):
    """Times after which Vsen stays within 1 mV and 0.2 mV of its value at the started operating point."""
    coarse, fine = settle_times(folder, "vsen", (VSEN_BAND, VSEN_FINE_BAND))
    return {"vsen_settle_us": coarse, "vsen_settle_fine_us": fine}


def vbuf_settling(folder):
    """Time after which the buffer's output stays within 1 mV of its value at the started operating point."""
    (settle,) = settle_times(folder, "vbuf", (VSEN_BAND,))
    return {"vbuf_settle_us": settle}


def buffer_startup(folder):
    settle, end = settling(folder, "out_final_v")
    return {"settle_us": settle, "out_end_v": end}


def recovery_time(time, trace, start, stop, band=RECOVERY_BAND):
    """Time from start until trace stays within band of its value at stop."""
    inner = (time > start) & (time < stop)
    when = np.concatenate(([start], time[inner], [stop]))
    level = np.interp(when, time, trace)
    recover = settled(when, level, level[-1], band) - start
    # a trace still moving in the second half of its hold may not have reached the value taken as its end
    if recover > (stop - start) / 2:
        raise MeasureError(f"VBUF has not settled after the step at {start * 1e6:g} us: it last leaves the "
                           f"{band * 1e3:g} mV band {recover * 1e6:.1f} us later, in the second half of the "
                           f"{(stop - start) * 1e6:g} us hold")
    return recover


def recovery(folder, segment=RECOVERY_SEGMENT):
    """Times from the supplies' step down and their step back up until VBUF stays within 1 mV of its value at the
    end of that hold."""
    time, vbuf = read_trace(folder, "step.dat", 3, "time")
    if time[0] > 0:
        raise MeasureError(f"the run starts at {time[0]:g} s, after the step down at 0")
    if time[-1] < 2 * segment * (1 - 1e-9):
        raise MeasureError(f"the run lasts {time[-1] * 1e6:g} us, less than two holds of {segment * 1e6:g} us")
    down = recovery_time(time, vbuf, 0, segment)
    up = recovery_time(time, vbuf, segment, time[-1])
    return {"recover_down_us": down * 1e6, "recover_up_us": up * 1e6, "recover_us": max(down, up) * 1e6}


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


def loop_gain(voltage_out, voltage_back, probe_current):
    """Middlebrook's loop gain from a voltage and a current injection at one probe.

    The probe source runs from the fed-back side (+) to the amplifier's output (-), and the
    current source injects 1 A into the fed-back side, so the current into the output side is
    the probe's current and the rest flows into the fed-back side.
    """
    voltage_ratio = -voltage_out / voltage_back
    current_ratio = probe_current / (1 - probe_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossovers(frequency, gain):
    """(frequency, phase in degrees) at each crossing of unity loop gain, phase unwrapped from the lowest frequency."""
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for k in range(len(level) - 1):
        if level[k] == 0:
            found.append((frequency[k], phase[k]))
            continue
        # a point exactly at unity is taken once, as the start of its interval
        if level[k + 1] == 0 or np.sign(level[k]) == np.sign(level[k + 1]):
            continue
        share = level[k] / (level[k] - level[k + 1])
        logf = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        found.append((10 ** logf, phase[k] + share * (phase[k + 1] - phase[k])))
    if level[-1] == 0:
        found.append((frequency[-1], phase[-1]))
    return found


def loop(folder):
    frequency, (voltage_out, voltage_back) = read_complex(folder, "loop_voltage.dat", 2)
    current_frequency, (probe_current,) = read_complex(folder, "loop_current.dat", 1)
    if not np.array_equal(frequency, current_frequency):
        raise MeasureError("the voltage and current injections ran on other frequencies")
    if np.any(voltage_back == 0) or np.any(probe_current == 1):
        raise MeasureError("a probe reading leaves the loop gain undefined")
    gain = loop_gain(voltage_out, voltage_back, probe_current)
    if abs(gain[0]) <= 1:
        raise MeasureError(f"the loop gain is {abs(gain[0]):.3g} at {frequency[0]:g} Hz, not above 1")
    # a loop gain that starts far from the positive real axis is positive feedback or a probe turned round
    if abs(np.degrees(np.angle(gain[0]))) > START_PHASE:
        raise MeasureError(f"the loop gain's phase is {np.degrees(np.angle(gain[0])):.1f} deg at {frequency[0]:g} Hz, "
                           f"not within {START_PHASE:g} deg of 0")
    found = crossovers(frequency, gain)
    if not found:
        raise MeasureError(f"the loop gain does not fall to 1 by {frequency[-1]:g} Hz")
    # the margin is the least over every crossing, the frequency that of the first, as an open-loop run reads it
    margin = min(180 + phase for _, phase in found)
    return {"phase_margin_deg": margin, "ugf_mhz": found[0][0] * 1e-6, "loop_gain_db": 20 * np.log10(abs(gain[0])),
            "crossings": len(found)}


def harmonic_distortion(time, voltage, frequency=THD_FREQUENCY, periods=THD_PERIODS,
                        harmonics=THD_HARMONICS, points=THD_POINTS):
    """THD in dB of the last whole periods, from harmonics 2 to harmonics against the fundamental."""
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"the run lasts {time[-1] - time[0]:g} s, less than {periods} periods")
    if points <= 2 * periods * harmonics:
        raise MeasureError(f"{points} points cannot resolve {harmonics} harmonics")
    grid = np.linspace(time[-1] - span, time[-1], points, endpoint=False)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, voltage)))
    lines = spectrum[[periods * k for k in range(1, harmonics + 1)]]
    if not lines[0] > 0:
        raise MeasureError("the fundamental is zero")
    return 20 * np.log10(np.sqrt(np.sum(lines[1:] ** 2)) / lines[0])


def fourier_thd(folder):
    """THD in dB that ngspice's fourier printed into the log."""
    path = Path(folder) / LOG
    if not path.is_file():
        raise MeasureError(f"no such file {path}")
    found = FOURIER_THD.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise MeasureError(f"{LOG} holds {len(found)} fourier THD lines, not one")
    # fourier counts the DC line among its harmonics
    if int(found[0][0]) != THD_HARMONICS + 1:
        raise MeasureError(f"fourier THD over {found[0][0]} harmonics, not the {THD_HARMONICS + 1} that match "
                           f"harmonics 2 to {THD_HARMONICS}")
    try:
        percent = float(found[0][1])
    except ValueError:
        raise MeasureError(f"fourier THD {found[0][1]!r} is not a number") from None
    if not percent > 0:
        raise MeasureError(f"fourier THD {found[0][1]} % is not positive")
    return 20 * np.log10(percent / 100)


def thd(folder):
    time, voltage = read_trace(folder, "thd.dat", 3, "time")
    return {"thd_db": harmonic_distortion(time, voltage), "thd_fourier_db": fourier_thd(folder)}


def follower_range(folder, band=FOLLOW_BAND, reference=FOLLOW_REFERENCE):
    """Lowest input in mV down to which the follower error stays within band of its value at reference."""
    level, error = read_trace(folder, "range.dat", 3, "input", descending=True)
    if not level[0] < reference <= level[-1]:
        raise MeasureError(f"the sweep from {level[0]:g} to {level[-1]:g} V does not hold {reference:g} V")
    departure = np.abs(error - np.interp(reference, level, error))
    below = np.flatnonzero((level < reference) & (departure > band))
    if not below.size:
        raise MeasureError(f"the follower stays within {band:g} mV down to {level[0]:g} V, the sweep's end")
    k = below[-1]
    if departure[k + 1] > band:
        raise MeasureError(f"the follower error leaves the band between {level[k]:g} V and {level[k + 1]:g} V, "
                           f"above the reference")
    share = (departure[k] - band) / (departure[k] - departure[k + 1])
    return {"input_low_mv": 1000 * (level[k] + share * (level[k + 1] - level[k])),
            "error_at_reference_mv": float(np.interp(reference, level, error))}


KINDS = {"startup": startup, "ramp": ramp, "tempco": tempco, "crossing": crossing, "loop": loop, "thd": thd,
         "range": follower_range, "buffer_startup": buffer_startup, "settling": vsen_settling,
         "recovery": recovery, "vbuf_settling": vbuf_settling}


def main(argv=None):
    """Prints the figures of one or more kinds read from one folder; any kind that fails fails the whole."""
    argv = list(sys.argv[1:] if argv is None else argv)
    folder = os.environ.get("SIGNOFF_DIR") or "."
    if "--dir" in argv:
        at = argv.index("--dir")
        folder = argv[at + 1] if at + 1 < len(argv) else None
        del argv[at:at + 2]
    if not argv or any(kind not in KINDS for kind in argv) or len(set(argv)) < len(argv) or folder is None:
        print(f"usage: python -m petrel.measures {{{','.join(KINDS)}}} [KIND ...] [--dir FOLDER]", file=sys.stderr)
        return 2

    figures = {}
    for kind in argv:
        try:
            found = {name: float(figure) for name, figure in KINDS[kind](Path(folder)).items()}
            for name, figure in found.items():
                if not math.isfinite(figure):
                    raise MeasureError(f"{name} comes out as {figure}")
                if name in figures:
                    raise MeasureError(f"{name} is a figure of two kinds")
        except (MeasureError, OSError) as error:
            print(f"measures: FAIL {kind}: {error}")
            return 1
        figures.update(found)

    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
