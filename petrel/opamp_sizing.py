import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import sympy

from .handcalc import (AREA_CAP, HEAD, HEAD_WIDTH, LENGTH_LOSS, PERIMETER_CAP, SHEET, array_resistance,
                       effective_width, mim_capacitance)
from .irmodel import CORNERS, MODELS, SpiceError, run, thermal_voltage
from .loader import block_from_table, load
from .sizing import toml_text

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "designs" / "opamp.toml"
CAPACITOR = ROOT / "designs" / "mim_opamp_miller.toml"
RESISTOR = ROOT / "designs" / "res_opamp_null.toml"

# targets at tt, 3.3 V and 27 C
BANDWIDTH = 1.55e6         # Hz, above the 1 MHz row for the corners and the passives
LOAD = 2e-12
SUPPLY_LIMIT = 5e-6
MARGIN_WANTED = 60.0       # degrees
TEMPERATURE = 27.0
INPUT = 0.5
GRID = 0.01

CELLS = {"pair": "pair_opamp_p", "load": "mirror_opamp_load", "bias_n": "mirror_opamp_bias",
         "bias_p": "mirror_opamp_p", "capacitor": "mim_opamp_miller", "resistor": "res_opamp_null"}
SECOND_STAGE = (10.0, 1.0, 2)
CAPACITOR_UNITS = (2, 2)
RESISTOR_UNIT = (0.69, 4)

# Miller compensation with a nulling resistor
GM1, GM6, CC, CL, C1, RZ, FU = sympy.symbols("g_m1 g_m6 C_c C_L C_1 R_z f_u", positive=True)
BANDWIDTH_EQUATION = sympy.Eq(FU, GM1 / (2 * sympy.pi * CC))
# the zero 1/(C_c (1/g_m6 - R_z)) placed on the output pole g_m6 / C_L
NULLING_EQUATION = sympy.Eq(1 / (CC * (RZ - 1 / GM6)), GM6 / CL)
SIDE, UNITS, TOTAL = sympy.symbols("s n C", positive=True)
CAPACITOR_EQUATION = sympy.Eq(TOTAL, UNITS * (AREA_CAP * SIDE ** 2 + PERIMETER_CAP * 4 * SIDE))


def solution(equation, unknown):
    solutions = sympy.solve(equation, unknown)
    if len(solutions) != 1:
        raise ValueError(f"{equation} has {len(solutions)} solutions for {unknown}, not one")
    return solutions[0]


CC_OF = sympy.lambdify((GM1, FU), solution(BANDWIDTH_EQUATION, CC), "math")
RZ_OF = sympy.lambdify((GM6, CC, CL), solution(NULLING_EQUATION, RZ), "math")
SIDE_OF = sympy.lambdify((TOTAL, UNITS), solution(CAPACITOR_EQUATION, SIDE), "math")


def positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (0 < value < math.inf):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def miller_capacitance(gm1, bandwidth):
    """C_c in F that puts the unity-gain frequency gm1 / (2 pi C_c) at the bandwidth in Hz."""
    positive(gm1=gm1, bandwidth=bandwidth)
    return CC_OF(gm1, bandwidth)


def nulling_resistance(gm6, cc, load):
    """R_z in ohm whose zero lands on the output pole."""
    positive(gm6=gm6, cc=cc, load=load)
    return RZ_OF(gm6, cc, load)


def unit_side(capacitance, units):
    """Side in um of each of the MiM's square units for the total capacitance in F."""
    positive(capacitance=capacitance, units=units)
    return SIDE_OF(capacitance, units)


def unit_length(resistance, width, units):
    """Body length in um of each unit of a series array of the total resistance in ohm."""
    positive(resistance=resistance, width=width, units=units)
    effective = effective_width(width)
    unit = resistance / units - 2 * HEAD / (effective + HEAD_WIDTH)
    if unit <= 0:
        raise ValueError(f"{resistance:g} ohm is below the heads of {units} units")
    return unit * effective / SHEET + LENGTH_LOSS


def dc_gain(point):
    """Open-loop gain in dB of the two stages from their operating point."""
    first = point["gm1"] / (point["gds1"] + point["gds3"])
    second = point["gm6"] / (point["gds6"] + point["gds7"])
    return 20 * math.log10(first * second)


def phase_margin(bandwidth, gm6, cc, load, c1, rz, gm3, cm):
    """Phase margin in degrees at the bandwidth in Hz, by hand from the output pole, the pole of R_z
    and C_1, the nulling zero, and the load mirror's pole with its zero at twice its frequency."""
    omega = 2 * math.pi * bandwidth
    output_pole = gm6 * cc / (c1 * cc + load * (c1 + cc))
    third_pole = 1 / (rz * c1)
    # the zero's phase lead, omega C_c (R_z - 1/g_m6), with no zero at all for R_z = 1/g_m6
    lead = math.atan(omega * cc * (rz - 1 / gm6))
    mirror_pole = gm3 / cm
    lag = (math.atan(omega / output_pole) + math.atan(omega / third_pole) - lead
           + math.atan(omega / mirror_pole) - math.atan(omega / (2 * mirror_pole)))
    return 90 - math.degrees(lag)


def table(cc_side, rz_length, sizing=None):
    result = {"block": "opamp", "name": "opamp", "kit": "sky130", "cells": dict(CELLS),
              "second_stage": dict(zip(("w", "l", "fingers"), SECOND_STAGE))}
    if sizing:
        result["sizing"] = sizing
    capacitor = {"primitive": "mim", "name": CELLS["capacitor"], "kit": "sky130", "unit": round(cc_side, 2),
                 "columns": CAPACITOR_UNITS[0], "rows": CAPACITOR_UNITS[1]}
    resistor = {"primitive": "resistor", "name": CELLS["resistor"], "kit": "sky130", "unit_w": RESISTOR_UNIT[0],
                "unit_l": round(rz_length, 2), "units": RESISTOR_UNIT[1], "strap": "series"}
    return result, capacitor, resistor


POINT = """operating point of the op-amp in unity gain at {corner}
.lib {models} {corner}
.include {converter}
.include {opamp}
.temp {temperature}
Vsupply vdd 0 3.3
Vdda vdda 0 3.3
xtvc vdd 0 vsen vramp vdd ibias tvc
Vbias ibias ibias_in 0
xopamp vdda 0 inp out out ibias_in {cell}
Vin inp 0 {input}
.nodeset v(xtvc.pg)=2.4 v(xtvc.ng)=0.65
.control
set num_threads=1
op
{lets}
.endc
.end
"""


def probes(opamp):
    """ngspice expressions of each figure that the sizing reads, summed over the fingers."""
    kit = opamp.kit
    pmos, nmos = kit.mos["pmos"]["device"], kit.mos["nmos"]["device"]
    pair, load, bias_p = (opamp.parts[key] for key in ("pair", "load", "bias_p"))

    def fingers(cell, prefix, names, model):
        return [f"@m.xopamp.{prefix}.x{name}_{k}.m{model}" for name in names for k in range(cell.fingers)]

    side_b = fingers(pair, "xpair", [u.name for u in pair.units() if u.side == "B"], pmos)
    load_out = fingers(load, "xload", [u.name for u in load.units() if u.branch == "OUT1"], nmos)
    load_all = fingers(load, "xload", [u.name for u in load.units() if u.branch], nmos)
    stage_load = fingers(bias_p, "xbias_p", [u.name for u in bias_p.units() if u.branch == "OUT2"], pmos)
    stage = [f"@m.xopamp.xm6_{k}.m{nmos}" for k in range(opamp.devices["second_stage"].fingers)]

    def total(devices, key, magnitude=False):
        terms = [f"abs({d}[{key}])" if magnitude else f"{d}[{key}]" for d in devices]
        return " + ".join(terms)

    return {"gm1": total(side_b, "gm"), "id1": total(side_b, "id", True), "gds1": total(side_b, "gds"),
            "gm3": total(load_out, "gm"), "gds3": total(load_out, "gds"), "cm": total(load_all, "cgg"),
            "gm6": total(stage, "gm"), "id6": total(stage, "id", True), "gds6": total(stage, "gds"),
            "c1": total(stage, "cgg"), "gds7": total(stage_load, "gds"),
            "ibias": "i(vbias)", "idd": "-i(vdda) + i(vbias)"}


def operating_point(opamp, converter_netlist, opamp_netlist, corner, expressions=None):
    """The figures of expressions (by default the Miller op-amp's probes) at one corner in unity gain."""
    expressions = probes(opamp) if expressions is None else expressions
    lets = []
    for name, expression in expressions.items():
        lets += [f"let {name} = {expression}", f"print {name}"]
    deck = POINT.format(corner=corner, models=os.path.expandvars(MODELS), converter=converter_netlist,
                        opamp=opamp_netlist, cell=opamp.name, temperature=TEMPERATURE, input=INPUT,
                        lets="\n".join(lets))
    with tempfile.TemporaryDirectory() as folder:
        values = run(deck, folder)
    missing = [name for name in expressions if name not in values]
    if missing:
        raise SpiceError(f"{corner}: no {missing[0]} in the ngspice output")
    point = {name: values[name] for name in expressions}
    bad = [name for name, v in point.items() if not (np.isfinite(v) and v > 0)]
    if bad:
        raise SpiceError(f"{corner}: {bad[0]} = {point[bad[0]]:g} is not positive")
    return point


def size(log=print):
    """The op-amp's table and its capacitor's and resistor's, from operating points at the five corners."""
    trial = block_from_table(table(11.0, 4.5)[0], "sizing")
    converter = load(ROOT / "designs" / "tvc.toml")
    with tempfile.TemporaryDirectory() as folder:
        converter_netlist = Path(folder) / "tvc.spice"
        converter_netlist.write_text(converter.netlist())
        opamp_netlist = Path(folder) / "opamp.spice"
        opamp_netlist.write_text(trial.netlist())
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            points = dict(zip(CORNERS, pool.map(
                lambda corner: operating_point(trial, converter_netlist, opamp_netlist, corner), CORNERS)))

    typical = points["tt"]
    cc = miller_capacitance(typical["gm1"], BANDWIDTH)
    rz = nulling_resistance(typical["gm6"], cc, LOAD)
    side = round(unit_side(cc, CAPACITOR_UNITS[0] * CAPACITOR_UNITS[1]) / GRID) * GRID
    length = round(unit_length(rz, RESISTOR_UNIT[0], RESISTOR_UNIT[1]) / GRID) * GRID
    result, capacitor_table, resistor_table = table(side, length)
    capacitor = load_table(capacitor_table, CAPACITOR)
    resistor = load_table(resistor_table, RESISTOR)
    cc_drawn, rz_drawn = mim_capacitance(capacitor), array_resistance(resistor)
    log(f"C_c wanted {cc * 1e12:.3f} pF, {capacitor.name} {cc_drawn * 1e12:.3f} pF by hand ({side:.2f} um units); "
        f"R_z wanted {rz / 1e3:.2f} kOhm, {resistor.name} {rz_drawn / 1e3:.2f} kOhm by hand ({length:.2f} um units)")

    figures = {}
    for corner, point in points.items():
        ugb = point["gm1"] / (2 * math.pi * cc_drawn)
        margin = phase_margin(ugb, point["gm6"], cc_drawn, LOAD, point["c1"], rz_drawn, point["gm3"], point["cm"])
        figures[corner] = {"ibias_na": point["ibias"] * 1e9, "idd_ua": point["idd"] * 1e6, "gain_db": dc_gain(point),
                           "ugb_mhz": ugb / 1e6, "margin_deg": margin}
        thermal = thermal_voltage(TEMPERATURE)
        log(f"{corner}: IBIAS {point['ibias'] * 1e9:.2f} nA, supply {point['idd'] * 1e6:.3f} uA, "
            f"gm/I_D pair {point['gm1'] / point['id1']:.2f}, M6 {point['gm6'] / point['id6']:.2f} /V "
            f"(1/V_T {1 / thermal:.1f}), gain {dc_gain(point):.1f} dB, bandwidth {ugb / 1e6:.3f} MHz, "
            f"phase margin {margin:.1f} deg by hand")
        if point["idd"] > SUPPLY_LIMIT:
            raise SpiceError(f"{corner}: supply {point['idd'] * 1e6:.3f} uA above {SUPPLY_LIMIT * 1e6:g} uA")
        if margin < MARGIN_WANTED:
            raise SpiceError(f"{corner}: phase margin {margin:.1f} deg by hand, below {MARGIN_WANTED:g}")

    sizing = {
        "bandwidth_mhz": BANDWIDTH / 1e6, "load_pf": LOAD * 1e12, "input_v": INPUT,
        "gm_pair_us": round(typical["gm1"] * 1e6, 4), "id_pair_ua": round(typical["id1"] * 1e6, 4),
        "gm_load_us": round(typical["gm3"] * 1e6, 4), "gm_second_us": round(typical["gm6"] * 1e6, 4),
        "id_second_ua": round(typical["id6"] * 1e6, 4), "gate_second_ff": round(typical["c1"] * 1e15, 2),
        "gate_load_ff": round(typical["cm"] * 1e15, 2),
        "capacitance_wanted_pf": round(cc * 1e12, 4), "capacitance_by_hand_pf": round(cc_drawn * 1e12, 4),
        "resistance_wanted_kohm": round(rz / 1e3, 3), "resistance_by_hand_kohm": round(rz_drawn / 1e3, 3),
    }
    for key in ("ibias_na", "idd_ua", "gain_db", "ugb_mhz", "margin_deg"):
        sizing[key] = [round(figures[corner][key], 3) for corner in CORNERS]
    sizing["corners"] = list(CORNERS)
    result["sizing"] = sizing
    return result, capacitor_table, resistor_table


def load_table(entries, path):
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / path.name
        copy.write_text(toml_text(entries, HEADER))
        return load(copy)


HEADER = "# written by python3 -m petrel.opamp_sizing; change the targets there, not here"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m petrel.opamp_sizing", file=sys.stderr)
        return 2
    try:
        result, capacitor, resistor = size()
    except (SpiceError, ValueError) as error:
        print(f"opamp sizing: FAIL {error}")
        return 1
    for path, entries in ((TARGET, result), (CAPACITOR, capacitor), (RESISTOR, resistor)):
        path.write_text(toml_text(entries, HEADER))
        print(f"opamp sizing: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
