import sys
from pathlib import Path

from .measures import MeasureError
from .opampcheck import MODELS, SIGMA_WHERE, TYPICAL, CheckError, hand_offset, read_values
from .params import read_toml
from .trim import read_decoding

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# (row of the buffered block, row of the converter's own run, tolerance as a ratio)
CONVERTER_PAIRS = (
    ("sensitivity_vsen", "sensitivity", 0.005),
    ("sensitivity", "sensitivity", 0.01),
)
LINEARITY_TOLERANCE_C = 0.05
OFFSET_TOLERANCE_MV = 0.02
DRIFT_TOLERANCE = 0.30
# the one-point trim at VBUF differs from the one at VSEN by at most the buffer's drift in C, and the
# decoding's quadratic term adds about 2 % to that
TRIM_SLACK = 1.1
TRIM_FLOOR_C = 0.002
SIGMA_TOLERANCE = 0.30


def figure(values, row, where, source):
    if (row, where) not in values:
        raise CheckError(f"{source} has no {row} at {where}")
    return values[(row, where)]


def line(lines, problems, name, where, first, second, shown, agrees, bound):
    verdict = "agrees" if agrees else "DIFFERS"
    lines.append(f"{name:<26} {where:<8} {first:>10.4g} {second:>10.4g} {shown:>10}  {verdict}")
    if not agrees:
        problems.append(f"{name} at {where}: {first:g} against {second:g}, {shown} (at most {bound})")


def compare(buffered, converter, slope, hand_sigma):
    """One line per comparison, and the list of problems."""
    lines, problems = [], []
    for where in CORNERS:
        try:
            for row, other, tolerance in CONVERTER_PAIRS:
                first = figure(buffered, row, where, "the buffered block's table")
                second = figure(converter, other, where, "the converter's table")
                departure = first / second - 1
                line(lines, problems, f"{row}/tvc", where, first, second, f"{100 * departure:+.2f} %",
                     abs(departure) <= tolerance, f"{100 * tolerance:g} %")

            first = figure(buffered, "linearity_vsen", where, "the buffered block's table")
            second = figure(converter, "linearity", where, "the converter's table")
            line(lines, problems, "linearity_vsen/tvc", where, first, second, f"{first - second:+.3g}",
                 abs(first - second) <= LINEARITY_TOLERANCE_C, f"{LINEARITY_TOLERANCE_C:g} C")

            # the offset of the tempco run against the supply deck's own operating points
            offset = figure(buffered, "buffer_offset", where, "the buffered block's table")
            alone = figure(buffered, "buffer_offset_supply", where, "the buffered block's table")
            line(lines, problems, "buffer_offset/supply", where, offset, alone, f"{offset - alone:+.3g}",
                 abs(offset - alone) <= OFFSET_TOLERANCE_MV, f"{OFFSET_TOLERANCE_MV:g} mV")

            drift = figure(buffered, "buffer_offset_drift", where, "the buffered block's table")
            ends = [figure(buffered, f"buffer_offset_{end}_flat_r", where, "the buffered block's table")
                    for end in ("0c", "100c")]
            by_supply = max(abs(end - alone) for end in ends) / slope
            if not by_supply > 0:
                problems.append(f"buffer_offset_drift at {where}: the supply deck's offset does not move")
            else:
                departure = drift / by_supply - 1
                line(lines, problems, "buffer_offset_drift/supply", where, drift, by_supply,
                     f"{100 * departure:+.1f} %", abs(departure) <= DRIFT_TOLERANCE, f"{100 * DRIFT_TOLERANCE:g} %")

            trim = figure(buffered, "trim_one_point_decoded", where, "the buffered block's table")
            at_vsen = figure(converter, "trim_one_point_decoded", where, "the converter's table")
            bound = TRIM_SLACK * drift + TRIM_FLOOR_C
            line(lines, problems, "trim_one_point_decoded/tvc", where, trim, at_vsen, f"{trim - at_vsen:+.3g}",
                 abs(trim - at_vsen) <= bound, f"{bound:.3g} C, the drift")
        except CheckError as error:
            problems.append(str(error))

    found = [(value, int(match[1])) for (row, where), value in buffered.items()
             if row == "buffer_offset_sigma" and (match := SIGMA_WHERE.fullmatch(where))]
    if len(found) != 1:
        problems.append(f"buffer_offset_sigma: {'no' if not found else len(found)} sigma of samples at {TYPICAL}")
    else:
        sigma, samples = found[0]
        departure = sigma / hand_sigma - 1
        line(lines, problems, "buffer_offset_sigma/hand", TYPICAL, sigma, hand_sigma, f"{100 * departure:+.1f} %",
             abs(departure) <= SIGMA_TOLERANCE, f"{100 * SIGMA_TOLERANCE:g} % over {samples} samples")
    return lines, problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3, 4):
        print("usage: python -m petrel.bufferedcheck BUFFERED.csv TVC.csv [OPAMP.toml [MODELS]]", file=sys.stderr)
        return 2
    design_path = Path(argv[2]) if len(argv) >= 3 else ROOT / "designs" / "opamp.toml"
    models = argv[3] if len(argv) == 4 else MODELS
    try:
        slope = abs(read_decoding(ROOT / "views" / "tvc_decoding.toml")["slope_mv_per_c"])
        hand_sigma = hand_offset(read_toml(design_path), design_path.parent, models)
        lines, problems = compare(read_values(argv[0]), read_values(argv[1]), slope, hand_sigma)
    except (CheckError, MeasureError, ValueError, OSError) as error:
        lines, problems = [], [str(error)]
    print(f"{'figure/second':<26} {'where':<8} {'figure':>10} {'second':>10} {'departure':>10}")
    for text in lines:
        print(text)
    for problem in problems:
        print(f"bufferedcheck: FAIL {problem}")
    if not problems:
        print(f"bufferedcheck: pass ({len(lines)} figures agree with their second calculation)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
