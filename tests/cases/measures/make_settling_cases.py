import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
WRITTEN = "* written by tests/cases/measures/make_settling_cases.py"
PREFIX = "settling_"
TITLE = "startup: 10 us supply ramp from 0 V, 2 ms, against the started operating point"
FINAL = 0.5
# tran 2u 2m, as in benches/tvc/startup.sp
STEPS = np.arange(1001) * 2e-6
# 1/t tail: A / t is 1 mV at 499 us and 0.2 mV at 2495 us, so the run goes to 5 ms
TAIL = 0.499e-6
LONG = np.arange(1, 2501) * 2e-6


def wrdata(time, trace):
    """ngspice's wrdata text: each number as % .10e followed by a space."""
    return "".join(f"{t: .10e} {v: .10e} \n" for t, v in zip(time, trace))


def log(rows, printed):
    lines = [WRITTEN, "", "Note: No compatibility mode selected!", "", "", f"Circuit: {TITLE}", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", f"No. of Data Rows : {rows}",
             "idd_settled_ua = 3.840000e-01"]
    return "\n".join(lines + list(printed)) + "\n"


def final_lines(final=f"{FINAL:e}", again=None):
    lines = ["bias_final_v = 9.800000e-02", f"vsen_final_v = {final}"]
    return lines + ([f"vsen_final_v = {again}"] if again else [])


def broken(time, points):
    """Vsen above FINAL by the offsets (mV) of a broken line through points (us, mV)."""
    at, offset = np.array(points, dtype=float).T
    return FINAL + 1e-3 * np.interp(time * 1e6, at, offset)


def case(folder, name, time, vsen, **printed):
    where = folder / name
    where.mkdir()
    (where / "vsen.dat").write_text(wrdata(time, vsen))
    (where / "run.log").write_text(log(len(time), final_lines(**printed)))


def write(folder):
    for old in folder.iterdir():
        if old.is_dir() and old.name.startswith(PREFIX):
            shutil.rmtree(old)
    # 2 mV above to the final value over 1000 to 1002 us: out of the 1 mV band up to 1001 us
    case(folder, "settling_1001us", STEPS, broken(STEPS, [(0, 5), (1000, 2), (1002, 0), (2000, 0)]))
    case(folder, "settling_999us", STEPS, broken(STEPS, [(0, 5), (998, 2), (1000, 0), (2000, 0)]))
    # the same from below, 2 mV under the final value
    case(folder, "settling_below_1001us", STEPS, broken(STEPS, [(0, -5), (1000, -2), (1002, 0), (2000, 0)]))
    case(folder, "settling_below_999us", STEPS, broken(STEPS, [(0, -5), (998, -2), (1000, 0), (2000, 0)]))
    case(folder, "settling_tail", LONG, FINAL + TAIL / LONG)
    # 3 mV falling to 1.5 mV at 2 ms: outside both bands at the end of the run
    case(folder, "settling_never", STEPS, broken(STEPS, [(0, 3), (2000, 1.5)]))
    # inside from 100 us, out again at 650 to 750 us, in at 775 us for good; 0.2 mV at 1520 us
    case(folder, "settling_reentered", STEPS,
         broken(STEPS, [(0, 10), (100, 0.5), (600, 0.5), (650, 1.5), (750, 1.5), (800, 0.5), (2000, 0)]))
    case(folder, "settling_inside", STEPS, broken(STEPS, [(0, 0.1), (2000, 0)]))
    # with the start-up row's trace beside it: the bias reaches 0.098 V at 150 us, 90 % of it at 135 us
    case(folder, "settling_with_bias", STEPS, broken(STEPS, [(0, 5), (998, 2), (1000, 0), (2000, 0)]))
    bias = 0.098 * np.minimum(STEPS / 150e-6, 1)
    (folder / "settling_with_bias" / "startup.dat").write_text(wrdata(STEPS, bias))

    rising = broken(STEPS, [(0, -500), (100, 0), (2000, 0)])
    (folder / "settling_no_trace").mkdir()
    (folder / "settling_no_trace" / "run.log").write_text(log(0, final_lines()))
    case(folder, "settling_no_log", STEPS, rising)
    (folder / "settling_no_log" / "run.log").unlink()
    case(folder, "settling_garbled", STEPS, rising)
    lines = (folder / "settling_garbled" / "vsen.dat").read_text().splitlines(keepends=True)
    lines[3] = lines[3].replace("e-0", "e-0x", 1)
    (folder / "settling_garbled" / "vsen.dat").write_text("".join(lines))
    case(folder, "settling_short_row", STEPS, rising)
    lines = (folder / "settling_short_row" / "vsen.dat").read_text().splitlines(keepends=True)
    lines[3] = lines[3].split()[0] + "\n"
    (folder / "settling_short_row" / "vsen.dat").write_text("".join(lines))
    case(folder, "settling_no_final", STEPS, rising, final="")
    log_file = folder / "settling_no_final" / "run.log"
    log_file.write_text("".join(line for line in log_file.read_text().splitlines(keepends=True)
                                if not line.startswith("vsen_final_v")))
    case(folder, "settling_final_failed", STEPS, rising, final="failed")
    case(folder, "settling_final_twice", STEPS, rising, again="5.010000e-01")
    case(folder, "settling_final_garbled", STEPS, rising, final="5.0O0000e-01")
    case(folder, "settling_final_negative", STEPS, rising, final="-5.000000e-01")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    write(Path(argv[0]) if argv else HERE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
