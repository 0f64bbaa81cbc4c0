import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
WRITTEN = "* written by tests/cases/measures/make_recovery_cases.py"
PREFIX = "recovery_"
TITLE = "step: both supplies stepped down by 0.3 V and back up in 1 us, each held 500 us, ramp held in reset"
# VBUF at the end of the low hold and at the end of the run, 0.6 mV apart
LOW, HIGH = 0.4998, 0.5004
HOLD = 500.0
# tran 0.5u 1m writes some two thousand points; every 5 us and the corners is enough for broken lines
GRID = np.arange(201) * 5.0


def wrdata(time, trace):
    """ngspice's wrdata text: each number as % .10e followed by a space."""
    return "".join(f"{t: .10e} {v: .10e} \n" for t, v in zip(time, trace))


def log(rows):
    lines = [WRITTEN, "", "Note: No compatibility mode selected!", "", "", f"Circuit: {TITLE}", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", f"No. of Data Rows : {rows}"]
    return "\n".join(lines) + "\n"


def ringing(settle, sign):
    """mV about the hold's end against us from its step: the step's swing, then 2 mV out at settle - 1 us and in
    at settle + 1 us, 1 mV out at settle."""
    return [(0, -0.6 * sign), (1, 90 * sign), (5, -8 * sign), (settle - 1, -2 * sign), (settle + 1, 0)]


def trace(down, up, end=1000.0):
    """Time in s and VBUF of a run whose holds follow the broken lines down and up (us, mV about the hold's end)."""
    corners = [at for at, _ in down] + [HOLD + at for at, _ in up] + [HOLD, end]
    time = np.unique(np.concatenate((GRID[GRID <= end], corners)))
    low = LOW + 1e-3 * np.interp(time, *zip(*(down + [(HOLD, 0)])))
    high = HIGH + 1e-3 * np.interp(time - HOLD, *zip(*(up + [(end - HOLD, 0)])))
    return time * 1e-6, np.where(time <= HOLD, low, high)


def case(folder, name, time=None, vbuf=None):
    where = folder / name
    where.mkdir()
    if time is not None:
        (where / "step.dat").write_text(wrdata(time, vbuf))
    (where / "run.log").write_text(log(0 if time is None else len(time)))


def write(folder):
    for old in folder.iterdir():
        if old.is_dir() and old.name.startswith(PREFIX):
            shutil.rmtree(old)

    # the step down falls 90 mV and the step up rises 90 mV; 1 mV out at 41 us after one and 21 us after the other
    case(folder, "recovery_down_worse", *trace(ringing(41, -1), ringing(21, 1)))
    case(folder, "recovery_up_worse", *trace(ringing(21, -1), ringing(41, 1)))

    # a bump of 0.999 mV and of 1.001 mV over 195 to 205 us in the low hold
    bump = [(195, 0), (200, 0.999), (205, 0)]
    case(folder, "recovery_just_inside", *trace(ringing(41, -1) + bump, ringing(21, 1)))
    bump[1] = (200, 1.001)
    case(folder, "recovery_just_past", *trace(ringing(41, -1) + bump, ringing(21, 1)))

    # 0.6 mV steps easing over each hold: never out of the band
    case(folder, "recovery_flat", *trace([(0, 0.6)], [(0, -0.6)]))

    # 3 mV out at 20 us creeping back to the hold's end: 1 mV out at 340 us, in the hold's second half
    case(folder, "recovery_creeping_down", *trace([(0, 0.6), (1, -90), (5, 8), (20, -3)], ringing(21, 1)))
    case(folder, "recovery_creeping_up", *trace(ringing(21, -1), [(0, -0.6), (1, 90), (5, -8), (20, 3)]))

    case(folder, "recovery_short_run", *trace(ringing(41, -1), ringing(21, 1), end=800.0))
    case(folder, "recovery_no_trace")
    case(folder, "recovery_garbled", *trace(ringing(41, -1), ringing(21, 1)))
    path = folder / "recovery_garbled" / "step.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[3] = lines[3].replace("e-0", "e-0x", 1)
    path.write_text("".join(lines))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    write(Path(argv[0]) if argv else HERE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
