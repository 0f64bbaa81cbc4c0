import math
import os
import sys
import tempfile
from pathlib import Path

import sympy

from .handcalc import effective_width, HEAD, HEAD_WIDTH, LENGTH_LOSS, SHEET, array_resistance, mim_capacitance
from .irmodel import MODELS, SpiceError, m2_fingers, operating_points, run, thermal_voltage
from .loader import block_from_table

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "designs" / "tvc.toml"

# targets at tt, 3.3 V and 27 C
CURRENT = 70e-9
SLOPE = 1.7e3             # V/s, 1.7 mV/us
TEMPERATURE = 27.0
MIRROR_RATIO = 1.0        # Kr
UNITS = 10
UNIT_WIDTH = 0.35
GRID = 0.01
WEAK_TOLERANCE = 0.10
ITERATIONS = 10

CELLS = {"core_pair": "pair_tvc_core", "core_mirror": "mirror_tvc_n", "outputs": "mirror_tvc_out",
         "capacitor": "mim_ramp"}
DEVICES = {
    "sensor": (25.0, 1.0, 4),
    "reset": (2.0, 1.0, 1),
    "bias_diode": (20.0, 4.0, 4),
    "bias_sink": (10.0, 8.0, 4),
    "startup_cap": (20.0, 20.0, 1),
    "startup_discharge": (0.42, 20.0, 1),
    "startup_inject": (1.0, 1.0, 1),
    "startup_release": (2.0, 1.0, 1),
}


# equation (1) and the ramp
THERMAL, FACTOR, MIRROR, RATIO, RESISTANCE, CORE = sympy.symbols("V_T m K_r K R I_r", positive=True)
RAMP, CAPACITANCE, RATE = sympy.symbols("I_ramp C S", positive=True)
EQUATION_1 = sympy.Eq(CORE, THERMAL * FACTOR * MIRROR * sympy.log(RATIO) / RESISTANCE)
RAMP_SLOPE = sympy.Eq(RATE, RAMP / CAPACITANCE)


def solution(equation, unknown):
    solutions = sympy.solve(equation, unknown)
    if len(solutions) != 1:
        raise ValueError(f"{equation} has {len(solutions)} solutions for {unknown}, not one")
    return solutions[0]


R_SOLVED = solution(EQUATION_1, RESISTANCE)
C_SOLVED = solution(RAMP_SLOPE, CAPACITANCE)
RESISTANCE_OF = sympy.lambdify((CORE, THERMAL, FACTOR, MIRROR, RATIO), R_SOLVED, "math")
CAPACITANCE_OF = sympy.lambdify((RAMP, RATE), C_SOLVED, "math")


def positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (0 < value < math.inf):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def resistance_for(current, m, ratio, temperature, mirror=MIRROR_RATIO):
    """R in ohm for the core current in A, from equation (1) solved for R."""
    positive(current=current, m=m, ratio=ratio, mirror=mirror)
    if ratio <= 1:
        raise ValueError(f"K must be above 1, not {ratio!r}")
    return RESISTANCE_OF(current, thermal_voltage(temperature), m, mirror, ratio)


def capacitance_for(current, slope):
    """C in F that charges at the slope in V/s from the ramp current in A."""
    positive(current=current, slope=slope)
    return CAPACITANCE_OF(current, slope)


def ramp_share(outputs):
    """I_ramp over I_r: M7's units of the output mirror against the units of M5, which copies I_r."""
    units = outputs.output_units
    if len(units) != 3:
        raise ValueError(f"{outputs.name} must have three outputs (M5, M7 and M9 for IBIAS), not {len(units)}")
    return units[1] / units[0]


def unit_length(resistance):
    """Body length of one of the R array's units, in um, for a total resistance in ohm."""
    width = effective_width(UNIT_WIDTH)
    unit = resistance / UNITS - 2 * HEAD / (width + HEAD_WIDTH)
    return round((unit * width / SHEET + LENGTH_LOSS) / GRID) * GRID


def table(length, sizing=None):
    result = {"block": "tvc", "name": "tvc", "kit": "sky130", "cells": dict(CELLS),
              "resistor": {"unit_w": UNIT_WIDTH, "unit_l": round(length, 2), "units": UNITS}}
    for key, (w, l, fingers) in DEVICES.items():
        result[key] = {"w": w, "l": l, "fingers": fingers}
    if sizing:
        result["sizing"] = sizing
    return result


def converter(length):
    return block_from_table(table(length), "sizing")


def weak_inversion(full, tenth, tolerance=WEAK_TOLERANCE):
    """True when gm/I_D at the working current is within tolerance of its value at a tenth of it."""
    if not (full > 0 and tenth > 0):
        raise ValueError(f"gm/I_D must be positive, not {full} and {tenth}")
    return abs(full / tenth - 1) <= tolerance


GM_ID = """gm/id of the converter's devices in weak inversion
.lib {models} tt
Vsupply vdd 0 3.3
{devices}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def gm_over_id(converter, current):
    """gm/I_D of M1, M2 and M6, each diode-connected alone at its working current and a tenth of it."""
    kit = converter.kit
    pmos, nmos = kit.mos["pmos"]["device"], kit.mos["nmos"]["device"]
    pair = converter.parts["core_pair"]
    w, l = pair.w / 1000, pair.l / 1000
    sensor = converter.devices["sensor"]
    # M1's units share the core current, as M2's do
    parts = {"m1": (pmos, w, l, pair.units_a * pair.fingers, current),
             "m2": (pmos, w, l, pair.units_b * pair.fingers, current),
             "m6": (nmos, sensor.w, sensor.l, sensor.fingers, current)}
    devices, prints = [], []
    for name, (model, w, l, count, amps) in parts.items():
        for scale, tag in ((1.0, "full"), (0.1, "tenth")):
            node = f"{name}_{tag}"
            if model == pmos:
                devices.append(f"I{node} {node} 0 {amps * scale:g}")
            else:
                devices.append(f"I{node} vdd {node} {amps * scale:g}")
            rail = "vdd" if model == pmos else "0"
            for finger in range(count):
                devices.append(f"x{node}_{finger} {node} {node} {rail} {rail} {model} w={w:g} l={l:g}")
            gm = " + ".join(f"@m.x{node}_{k}.m{model}[gm]" for k in range(count))
            ids = " + ".join(f"abs(@m.x{node}_{k}.m{model}[id])" for k in range(count))
            prints.append(f"let {node} = ({gm}) / ({ids})")
            prints.append(f"print {node}")
    deck = GM_ID.format(models=os.path.expandvars(MODELS), devices="\n".join(devices), prints="\n".join(prints))
    with tempfile.TemporaryDirectory() as folder:
        values = run(deck, folder)
    missing = [f"{name}_{tag}" for name in parts for tag in ("full", "tenth") if f"{name}_{tag}" not in values]
    if missing:
        raise SpiceError(f"no {missing[0]} in the ngspice output")
    return {name: (values[f"{name}_full"], values[f"{name}_tenth"]) for name in parts}


def size(log=print):
    """Iterate R and m until they agree; returns the table to write, or raises."""
    length = 21.0
    for iteration in range(1, ITERATIONS + 1):
        trial = converter(length)
        _, ratio = m2_fingers(trial)
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "tvc.spice"
            netlist.write_text(trial.netlist())
            point = operating_points(trial, netlist, "tt", (TEMPERATURE,))[TEMPERATURE]
        m = point["id2"] / (point["gm2"] * thermal_voltage(TEMPERATURE))
        resistance = resistance_for(CURRENT, m, ratio, TEMPERATURE)
        new_length = unit_length(resistance)
        log(f"iteration {iteration}: unit {length:.2f} um, I_R {point['ir'] * 1e9:.2f} nA, m {m:.4f}, "
            f"R wanted {resistance / 1e6:.4f} MOhm, unit {new_length:.2f} um")
        if abs(new_length - length) < GRID / 2:
            break
        length = new_length
    else:
        raise SpiceError(f"R and m did not agree within {ITERATIONS} iterations")

    ratios = gm_over_id(trial, CURRENT)
    for name, (full, tenth) in ratios.items():
        log(f"{name}: gm/I_D {full:.3f} at the working current, {tenth:.3f} at a tenth, "
            f"{100 * (full / tenth - 1):+.1f} %")
    weak = [name for name, (full, tenth) in ratios.items() if not weak_inversion(full, tenth)]
    if weak:
        raise SpiceError(f"not in weak inversion: {', '.join(weak)}")

    ramp_current = CURRENT * ramp_share(trial.parts["outputs"])
    wanted = capacitance_for(ramp_current, SLOPE)
    capacitor = trial.parts["capacitor"]
    by_hand = mim_capacitance(capacitor)
    log(f"ramp: {ramp_current * 1e9:.2f} nA, C wanted {wanted * 1e12:.2f} pF for {SLOPE / 1e3:.2f} mV/us, "
        f"{capacitor.name} {by_hand * 1e12:.2f} pF by hand, {ramp_current / by_hand / 1e3:.2f} mV/us")

    sizing = {"current_na": CURRENT * 1e9, "ratio": ratio, "m": round(m, 4),
              "resistance_mohm": round(array_resistance(trial.resistor) / 1e6, 4),
              "current_in_r_na": round(point["ir"] * 1e9, 2)}
    sizing.update({f"gm_id_{name}": [round(full, 3), round(tenth, 3)] for name, (full, tenth) in ratios.items()})
    sizing.update({"slope_mv_per_us": SLOPE / 1e3, "capacitance_wanted_pf": round(wanted * 1e12, 2),
                   "capacitance_by_hand_pf": round(by_hand * 1e12, 2)})
    return table(length, sizing)


HEADER = "# written by python3 -m petrel.sizing; change the targets there, not here"


def toml_text(result, header=HEADER):
    def value(v):
        if isinstance(v, str):
            return f'"{v}"'
        if isinstance(v, list):
            return "[" + ", ".join(value(x) for x in v) + "]"
        return f"{v:g}" if isinstance(v, float) else str(v)

    lines = [header, ""]
    tables = []
    for key, v in result.items():
        if isinstance(v, dict):
            tables.append((key, v))
        else:
            lines.append(f"{key} = {value(v)}")
    for key, entries in tables:
        lines += ["", f"[{key}]"] + [f"{k} = {value(v)}" for k, v in entries.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0]) if argv else TARGET
    try:
        result = size()
    except (SpiceError, ValueError) as error:
        print(f"sizing: FAIL {error}")
        return 1
    target.write_text(toml_text(result))
    print(f"sizing: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
