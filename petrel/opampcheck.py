import csv
import math
import os
import re
import sys
from pathlib import Path

from .loader import load_primitive
from .mirror import Mirror
from .pair import Pair
from .params import read_toml

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TYPICAL = "tt"
# the thermal noise factor of a MOS channel, 2/3 in strong inversion and n/2 (about 0.65) in weak
GAMMA = 2 / 3

# (row, second calculation, how they are compared, tolerance)
PAIRS = (
    ("phase_margin", "phase_margin_open", "difference", 5.0),
    ("thd", "thd_fourier", "difference", 2.0),
    ("unity_gain_bandwidth", "loop_crossover", "ratio", 0.10),
)
# the folded cascode's bandwidth in the open-loop run drives INN from a source, while in the loop INN's
# gate loads the output, so its second calculation scales the open-loop figure by the load's share
FOLDED_PAIRS = (
    ("phase_margin", "phase_margin_open", "difference", 5.0),
    ("thd", "thd_fourier", "difference", 2.0),
    ("unity_gain_bandwidth", "loop_crossover", "loaded ratio", 0.10),
)
NOISE_ROW = "noise_density"
NOISE_TOLERANCE = 0.20

# 40 samples estimate sigma to about 11 %, so 30 % passes them and fails a factor of 2
OFFSET_ROWS = ("offset_low_sigma", "offset_high_sigma")
OFFSET_TOLERANCE = 0.30
SIGMA_WHERE = re.compile(rf"{TYPICAL}, sigma of (\d+) samples")


class CheckError(Exception):
    """An input that cannot be compared, which therefore fails."""


def read_values(path):
    """{(row, where): value} from the values table that signoff writes."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such file {path}")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CheckError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise CheckError(f"{path}:{number}: garbled line")
            try:
                value = float(record["value"])
            except ValueError:
                raise CheckError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise CheckError(f"{path}:{number}: value {record['value']!r} is not finite")
            key = (record["row"], record["where"])
            if key in values:
                raise CheckError(f"{path}:{number}: {key[0]} at {key[1]} twice")
            values[key] = value
    return values


def hand_noise(sizing):
    """Output noise density in nV/rtHz of the buffer below its bandwidth: the shot noise 2qI of the
    two pair devices and of the two load devices, referred to the input by the pair's gm."""
    try:
        gm, current = sizing["gm_pair_us"] * 1e-6, sizing["id_pair_ua"] * 1e-6
    except (KeyError, TypeError):
        raise CheckError("the op-amp's sizing has no gm_pair_us and id_pair_ua") from None
    if not (gm > 0 and current > 0):
        raise CheckError(f"gm_pair_us and id_pair_ua must be positive, not {gm * 1e6:g} and {current * 1e6:g}")
    return 1e9 * math.sqrt(8 * CHARGE * current) / gm


def hand_noise_folded(sizing, temperature=27.0):
    """Output noise density in nV/rtHz of the folded buffer below its bandwidth: the channel noise
    4kT gamma g_m of the two pair devices, the two sinks and the two load devices, referred to the
    input by the pair's g_m. The cascodes' own noise returns through their sources and is left out."""
    try:
        gm_pair, gm_sink, gm_load = (float(sizing[key]) * 1e-6 for key in ("gm_pair_us", "gm_sink_us", "gm_load_us"))
    except (KeyError, TypeError, ValueError):
        raise CheckError("the op-amp's sizing has no gm_pair_us, gm_sink_us and gm_load_us") from None
    if not (gm_pair > 0 and gm_sink > 0 and gm_load > 0):
        raise CheckError("gm_pair_us, gm_sink_us and gm_load_us must be positive")
    thermal = 4 * BOLTZMANN * (temperature + KELVIN) * GAMMA
    return 1e9 * math.sqrt(thermal * 2 * (gm_pair + gm_sink + gm_load)) / gm_pair


def load_share(sizing):
    """(C_L + C_out) / (C_L + C_out + C_in): the loop's unity-gain frequency against the open-loop run's."""
    try:
        load, output, gate = (float(sizing[key]) for key in ("load_pf", "output_ff", "input_ff"))
    except (KeyError, TypeError, ValueError):
        raise CheckError("the op-amp's sizing has no load_pf, output_ff and input_ff") from None
    if not (load > 0 and output >= 0 and gate >= 0):
        raise CheckError("load_pf must be positive, and output_ff and input_ff not negative")
    return (1e3 * load + output) / (1e3 * load + output + gate)


def threshold_coefficient(models, device):
    """The kit's sw_mm_vth0 of one device instance, in mV um."""
    models = Path(os.path.expandvars(str(models)))
    if not models.is_file():
        raise CheckError(f"no such file {models}")
    found = re.findall(rf"^\+?\s*sw_mm_vth0_{device}\s*=\s*([^\s;]+)", models.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise CheckError(f"{models} gives sw_mm_vth0_{device} {len(found)} times, not once")
    try:
        coefficient = 1000 * float(found[0])
    except ValueError:
        raise CheckError(f"{models}: sw_mm_vth0_{device} = {found[0]!r} is not a number") from None
    if not coefficient > 0:
        raise CheckError(f"{models}: sw_mm_vth0_{device} = {found[0]} is not positive")
    return coefficient


def cell(design, folder, key, kind):
    try:
        name = design["cells"][key]
    except (KeyError, TypeError):
        raise CheckError(f"the op-amp's design names no {key} cell") from None
    part = load_primitive(Path(folder) / f"{name}.toml")
    if not isinstance(part, kind):
        raise CheckError(f"{key} cell {name} is not a {kind.__name__.lower()}")
    return part


def hand_offset(design, folder, models):
    """Sigma in mV of the input offset from the threshold mismatch of the pair's sides and of the load's
    diode and output, the load's referred to the input by g_m,load / g_m,pair. Each finger is a device
    instance of its own, so a side varies as one device of the side's whole gate area."""
    sizing = design.get("sizing", {})
    try:
        gm_pair, gm_load = float(sizing["gm_pair_us"]), float(sizing["gm_load_us"])
    except (KeyError, TypeError, ValueError):
        raise CheckError("the op-amp's sizing has no gm_pair_us and gm_load_us") from None
    if not (gm_pair > 0 and gm_load > 0):
        raise CheckError(f"gm_pair_us and gm_load_us must be positive, not {gm_pair:g} and {gm_load:g}")
    pair = cell(design, folder, "pair", Pair)
    load = cell(design, folder, "load", Mirror)
    if load.input_units < 1 or len(load.output_units) != 1:
        raise CheckError(f"load cell {load.name} must have a diode of its own and one output")

    def variance(part, units):
        coefficient = threshold_coefficient(models, part.kit.mos[part.polarity]["device"])
        area = units * part.fingers * part.w * part.l / 1e6
        return coefficient ** 2 / area

    pair_variance = variance(pair, pair.units_a) + variance(pair, pair.units_b)
    load_variance = variance(load, load.input_units) + variance(load, load.output_units[0])
    return math.sqrt(pair_variance + (gm_load / gm_pair) ** 2 * load_variance)


def compare(values, noise, offset, pairs=PAIRS, share=1.0, offset_rows=OFFSET_ROWS):
    """One line per comparison, and the list of problems."""
    lines, problems = [], []
    names = {name for pair in pairs for name in pair[:2]}
    corners = sorted({where for row, where in values if row in names})
    if not corners:
        problems.append(f"no figure of {', '.join(sorted(names))} in the table")
    for row, second, kind, tolerance in pairs:
        for where in corners:
            if (row, where) not in values or (second, where) not in values:
                missing = row if (row, where) not in values else second
                problems.append(f"{missing}: no figure at {where}")
                continue
            first, other = values[(row, where)], values[(second, where)]
            if kind == "difference":
                departure = first - other
                shown, bound = f"{departure:+.3g}", f"{tolerance:g}"
            else:
                if not other > 0:
                    problems.append(f"{second} at {where} is {other:g}, not positive")
                    continue
                departure = first * (share if kind == "loaded ratio" else 1) / other - 1
                shown, bound = f"{100 * departure:+.2f} %", f"{100 * tolerance:g} %"
            verdict = "agrees" if abs(departure) <= tolerance else "DIFFERS"
            lines.append(f"{row:<22} {where:<8} {first:>10.4g} {other:>10.4g} {shown:>10}  {verdict}")
            if verdict != "agrees":
                problems.append(f"{row} at {where}: {first:g} against {other:g} by {second}, {shown} "
                                f"(at most {bound})")

    if (NOISE_ROW, TYPICAL) not in values:
        problems.append(f"{NOISE_ROW}: no figure at {TYPICAL}")
    else:
        measured = values[(NOISE_ROW, TYPICAL)]
        against_hand(lines, problems, NOISE_ROW, measured, noise, NOISE_TOLERANCE,
                     f"{measured:g} nV/rtHz against {noise:g}")

    for row in offset_rows:
        found = [(value, int(match[1])) for (name, where), value in values.items()
                 if name == row and (match := SIGMA_WHERE.fullmatch(where))]
        if len(found) != 1:
            problems.append(f"{row}: {'no' if not found else len(found)} sigma of samples at {TYPICAL}"
                            + ("" if not found else ", not one"))
            continue
        measured, samples = found[0]
        against_hand(lines, problems, row, measured, offset, OFFSET_TOLERANCE,
                     f"{measured:g} mV over {samples} samples against {offset:g} mV")
    return lines, problems


def against_hand(lines, problems, row, measured, hand, tolerance, words):
    """One figure at tt against its hand calculation, as a relative departure."""
    departure = measured / hand - 1
    verdict = "agrees" if abs(departure) <= tolerance else "DIFFERS"
    lines.append(f"{row:<22} {TYPICAL:<8} {measured:>10.4g} {hand:>10.4g} {100 * departure:>+8.2f} %  {verdict}")
    if verdict != "agrees":
        problems.append(f"{row} at {TYPICAL}: {words} by hand, {100 * departure:+.1f} % "
                        f"(at most {100 * tolerance:g} %)")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2, 3):
        print("usage: python -m petrel.opampcheck VALUES.csv [OPAMP.toml [MODELS]]", file=sys.stderr)
        return 2
    design_path = Path(argv[1]) if len(argv) >= 2 else ROOT / "designs" / "opamp.toml"
    models = argv[2] if len(argv) == 3 else MODELS
    try:
        design = read_toml(design_path)
        sizing = design.get("sizing")
        if not isinstance(sizing, dict):
            raise CheckError(f"{design_path} has no [sizing] table")
        if design.get("block") == "opamp_folded":
            # no offset rows until the folded cascode is drawn and sampled after extraction
            lines, problems = compare(read_values(argv[0]), hand_noise_folded(sizing), None, FOLDED_PAIRS,
                                      load_share(sizing), ())
        else:
            noise = hand_noise(sizing)
            offset = hand_offset(design, design_path.parent, models)
            lines, problems = compare(read_values(argv[0]), noise, offset)
    except (CheckError, ValueError) as error:
        lines, problems = [], [str(error)]
    print(f"{'row':<22} {'where':<8} {'figure':>10} {'second':>10} {'departure':>10}")
    for line in lines:
        print(line)
    for problem in problems:
        print(f"opampcheck: FAIL {problem}")
    if not problems:
        print(f"opampcheck: pass ({len(lines)} figures agree with their second calculation)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
