import cmath
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import sympy

from .irmodel import CORNERS, SpiceError, thermal_voltage
from .loader import load
from .opamp_folded import FoldedOpAmp
from .opamp_sizing import operating_point
from .sizing import toml_text

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "designs" / "opamp_folded.toml"
BIAS_P = ROOT / "designs" / "mirror_folded_p.toml"

# targets at tt, 3.3 V and 27 C
BANDWIDTH = 1.3e6          # Hz, the unity-gain frequency in the loop, above the 1 MHz row for the corners and the passives
LOAD = 2e-12
SUPPLY_LIMIT = 5e-6
MARGIN_WANTED = 60.0       # degrees
TEMPERATURE = 27.0
INPUT = 0.5
TRIAL_TAIL = 10            # units of the PMOS bias mirror in the tail for the first operating point

CELLS = {"bias_n": "mirror_opamp_bias", "bias_p": "mirror_folded_p", "pair": "pair_opamp_p",
         "sink": "mirror_folded_sink", "load": "mirror_folded_load"}
DIODE_N = (2, 10, 1)
DIODE_P = (10, 2, 1)
# the PMOS bias mirror: one unit in the diode PB, then the tail, the sinks' diode and the NMOS cascode's diode
BIAS_P_UNIT = (8.0, 4.0, 1)

# the fold on the output's side passes the pair's current through its cascode to OUT; the other fold's
# current passes through the mirror's node D1 as well, so half the signal meets the fold's pole alone
# and half meets it and the mirror's pole with its zero at twice its frequency. Driven at one input, the
# pair's common source takes the tail's pole 2 g_m1 / C_tail.
S, GM1, GOUT, CL, PF, PM, PT = sympy.symbols("s g_m1 g_out C_L p_F p_M p_T", positive=True)
GAIN = (GM1 / 2 * (1 / (1 + S / PF) + (1 + S / (2 * PM)) / ((1 + S / PF) * (1 + S / PM)))
        / ((1 + S / PT) * (S * CL + GOUT)))
GAIN_OF = sympy.lambdify((S, GM1, GOUT, CL, PF, PM, PT), GAIN, "cmath")
# with the output's pole far below, the margin at the crossing omega_u, as a function of the folds' pole
OMEGA = sympy.symbols("omega", positive=True)
MARGIN = 90 - 180 / sympy.pi * (sympy.atan(OMEGA / PF) + sympy.atan(OMEGA / PT)
                                + (sympy.atan(OMEGA / PM) - sympy.atan(OMEGA / (2 * PM))) / 2)


def positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (0 < value < math.inf):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def open_loop(frequency, gm1, gout, cl, pf, pm, pt):
    """The open-loop gain at frequency in Hz, from the pair's g_m, the output's conductance and capacitance,
    and the folds', mirror's and tail's poles in rad/s."""
    positive(frequency=frequency, gm1=gm1, gout=gout, cl=cl, pf=pf, pm=pm, pt=pt)
    return GAIN_OF(2j * math.pi * frequency, gm1, gout, cl, pf, pm, pt)


def crossing(gm1, gout, cl, pf, pm, pt):
    """(unity-gain frequency in Hz, phase margin in degrees) of the open-loop gain, by bisection on |A| = 1."""
    low, high = 1.0, 1e10
    if abs(open_loop(low, gm1, gout, cl, pf, pm, pt)) <= 1:
        raise ValueError("the open-loop gain is below 1 at 1 Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, gm1, gout, cl, pf, pm, pt)) > 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(cmath.phase(open_loop(low, gm1, gout, cl, pf, pm, pt)))
    return low, 180 + phase


def fold_pole_needed(bandwidth, pm, pt, margin=MARGIN_WANTED):
    """The least folds' pole in rad/s that leaves margin degrees at bandwidth Hz beside the mirror's and
    the tail's poles, or 0 where the other poles alone take more than 90 - margin degrees."""
    positive(bandwidth=bandwidth, pm=pm, pt=pt, margin=margin)
    equation = MARGIN.subs({OMEGA: 2 * math.pi * bandwidth, PM: pm, PT: pt})
    if float(equation.subs(PF, sympy.oo)) <= margin:
        return 0.0
    found = [float(v) for v in sympy.solve(sympy.Eq(equation, margin), PF) if v.is_real and v > 0]
    if len(found) != 1:
        raise ValueError(f"{len(found)} folds' poles leave {margin:g} deg at {bandwidth:g} Hz, not one")
    return found[0]


def dc_gain(point):
    """Open-loop gain in dB: the pair's g_m into the cascoded output, the cascodes' g_m r_o over the
    folds' conductance below and over the load's output conductance above."""
    down = point["gdsc"] * (point["gdss"] + point["gds1"]) / point["gmc"]
    up = point["gdslc"] * point["gdsl"] / point["gmlc"]
    return 20 * math.log10(point["gm1"] / (down + up))


def figures(point):
    """(gain dB, unity-gain Hz, margin deg, folds' pole rad/s, mirror's pole rad/s) by hand."""
    pf = point["gmc"] / point["cf"]
    pm = point["gml"] / point["cm"]
    pt = 2 * point["gm1"] / point["ctail"]
    gout = point["gm1"] / 10 ** (dc_gain(point) / 20)
    ugb, margin = crossing(point["gm1"], gout, LOAD + point["cout"] + point["cin"], pf, pm, pt)
    return dc_gain(point), ugb, margin, pf, pm, pt


def table(tail, sizing=None):
    result = {"block": "opamp_folded", "name": "opamp_folded", "kit": "sky130", "cells": dict(CELLS),
              "diode_n": dict(zip(("w", "l", "fingers"), DIODE_N)),
              "diode_p": dict(zip(("w", "l", "fingers"), DIODE_P))}
    if sizing:
        result["sizing"] = sizing
    bias_p = {"primitive": "mirror", "name": CELLS["bias_p"], "kit": "sky130", "polarity": "pmos",
              "unit_w": BIAS_P_UNIT[0], "unit_l": BIAS_P_UNIT[1], "fingers": BIAS_P_UNIT[2],
              "input_units": 1, "output_units": [tail, 1, 1]}
    return result, bias_p


def probes(opamp):
    """ngspice expressions of each figure that the sizing reads, summed over the fingers."""
    kit = opamp.kit
    pmos, nmos = kit.mos["pmos"]["device"], kit.mos["nmos"]["device"]
    pair, sink, load_cell, bias_p = (opamp.parts[key] for key in ("pair", "sink", "load", "bias_p"))

    def fingers(cell, prefix, units, model):
        return [f"@m.xopamp.{prefix}.x{unit.name}_{k}.m{model}" for unit in units for k in range(cell.fingers)]

    def branch(cell, name, row):
        return [u for u in cell.units() if u.branch == name and u.row == row]

    side_a = fingers(pair, "xpair", [u for u in pair.units() if u.side == "A"], pmos)
    side_b = fingers(pair, "xpair", [u for u in pair.units() if u.side == "B"], pmos)
    tail = fingers(bias_p, "xbias_p", branch(bias_p, "OUT1", 1), pmos)
    sink_out = fingers(sink, "xsink", branch(sink, "OUT2", 1), nmos)
    cascode = fingers(sink, "xsink", branch(sink, "OUT2", 2), nmos)
    load_out = fingers(load_cell, "xload", branch(load_cell, "OUT2", 1), pmos)
    load_cascode = fingers(load_cell, "xload", branch(load_cell, "OUT2", 2), pmos)
    load_gates = fingers(load_cell, "xload", [u for u in load_cell.units() if u.branch and u.row == 1], pmos)
    left_cascodes = (fingers(load_cell, "xload", branch(load_cell, "OUT1", 2), pmos)
                     + fingers(sink, "xsink", branch(sink, "OUT1", 2), nmos))

    def total(devices, key, magnitude=False):
        terms = [f"abs({d}[{key}])" if magnitude else f"{d}[{key}]" for d in devices]
        return " + ".join(terms)

    return {"gm1": total(side_a, "gm"), "id1": total(side_a, "id", True), "gds1": total(side_a, "gds"),
            "gms": total(sink_out, "gm"), "ids": total(sink_out, "id", True), "gdss": total(sink_out, "gds"),
            "gmc": total(cascode, "gm"), "idc": total(cascode, "id", True), "gdsc": total(cascode, "gds"),
            "gml": total(load_out, "gm"), "gdsl": total(load_out, "gds"),
            "gmlc": total(load_cascode, "gm"), "gdslc": total(load_cascode, "gds"),
            "cf": " + ".join([total(side_a, "cdd"), total(sink_out, "cdd"), total(cascode, "css")]),
            "cout": " + ".join([total(cascode, "cdd"), total(load_cascode, "cdd")]),
            "cm": " + ".join([total(load_gates, "cgg"), total(left_cascodes, "cdd")]),
            "cin": total(side_a, "cgg"),
            "ctail": " + ".join([total(side_a + side_b, "css"), total(tail, "cdd")]),
            "vf": "v(xopamp.f2)", "ibias": "i(vbias)", "idd": "-i(vdda) + i(vbias)"}


def points(tail):
    """Operating points at the five corners with tail units in the tail."""
    result, bias_p = table(tail)
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / BIAS_P.name
        copy.write_text(toml_text(bias_p, HEADER))
        part = load(copy)
        trial = FoldedOpAmp.from_table(result, "sizing", lambda path: part if path == BIAS_P else load(path))
        converter = load(ROOT / "designs" / "tvc.toml")
        converter_netlist = Path(folder) / "tvc.spice"
        converter_netlist.write_text(converter.netlist())
        opamp_netlist = Path(folder) / "opamp_folded.spice"
        opamp_netlist.write_text(trial.netlist())
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            return dict(zip(CORNERS, pool.map(
                lambda corner: operating_point(trial, converter_netlist, opamp_netlist, corner, probes(trial)),
                CORNERS)))


def tail_units(point, tail, bandwidth=BANDWIDTH, load_capacitance=LOAD):
    """Units in the tail that give the pair the g_m of the bandwidth into the load, the output's and the
    inverting input's capacitance, with g_m taken in proportion to the current at the trial's g_m/I_D."""
    positive(bandwidth=bandwidth, load=load_capacitance)
    wanted = 2 * math.pi * bandwidth * (load_capacitance + point["cout"] + point["cin"])
    return max(1, round(tail * wanted / point["gm1"])), wanted


def size(log=print):
    trial = points(TRIAL_TAIL)
    tail, wanted = tail_units(trial["tt"], TRIAL_TAIL)
    log(f"trial of {TRIAL_TAIL} tail units: g_m {trial['tt']['gm1'] * 1e6:.2f} uS at tt; "
        f"{wanted * 1e6:.2f} uS wanted, {tail} units")
    found = points(tail)
    typical = found["tt"]
    rows = {}
    for corner, point in found.items():
        gain, ugb, margin, pf, pm, pt = figures(point)
        needed = fold_pole_needed(ugb, pm, pt)
        rows[corner] = {"ibias_na": point["ibias"] * 1e9, "idd_ua": point["idd"] * 1e6, "gain_db": gain,
                        "ugb_mhz": ugb / 1e6, "margin_deg": margin, "fold_pole_mhz": pf / (2 * math.pi) / 1e6,
                        "fold_pole_needed_mhz": needed / (2 * math.pi) / 1e6,
                        "mirror_pole_mhz": pm / (2 * math.pi) / 1e6, "tail_pole_mhz": pt / (2 * math.pi) / 1e6,
                        "fold_v": point["vf"]}
        thermal = thermal_voltage(TEMPERATURE)
        log(f"{corner}: IBIAS {point['ibias'] * 1e9:.2f} nA, supply {point['idd'] * 1e6:.3f} uA, "
            f"gm/I_D pair {point['gm1'] / point['id1']:.2f}, sink {point['gms'] / point['ids']:.2f} /V "
            f"(1/V_T {1 / thermal:.1f}), folds at {point['vf'] * 1e3:.0f} mV, gain {gain:.1f} dB, "
            f"bandwidth {ugb / 1e6:.3f} MHz, margin {margin:.1f} deg by hand; folds' pole "
            f"{pf / 2e6 / math.pi:.2f} MHz ({needed / 2e6 / math.pi:.2f} needed), mirror's {pm / 2e6 / math.pi:.2f} MHz, "
            f"tail's {pt / 2e6 / math.pi:.2f} MHz")
        if point["idd"] > SUPPLY_LIMIT:
            raise SpiceError(f"{corner}: supply {point['idd'] * 1e6:.3f} uA above {SUPPLY_LIMIT * 1e6:g} uA")
        if margin < MARGIN_WANTED:
            raise SpiceError(f"{corner}: phase margin {margin:.1f} deg by hand, below {MARGIN_WANTED:g}")

    sizing = {
        "bandwidth_mhz": BANDWIDTH / 1e6, "load_pf": LOAD * 1e12, "input_v": INPUT, "tail_units": tail,
        "gm_pair_us": round(typical["gm1"] * 1e6, 4), "id_pair_ua": round(typical["id1"] * 1e6, 4),
        "gm_sink_us": round(typical["gms"] * 1e6, 4), "id_sink_ua": round(typical["ids"] * 1e6, 4),
        "gm_cascode_us": round(typical["gmc"] * 1e6, 4), "id_cascode_ua": round(typical["idc"] * 1e6, 4),
        "gm_load_us": round(typical["gml"] * 1e6, 4),
        "fold_ff": round(typical["cf"] * 1e15, 2), "mirror_ff": round(typical["cm"] * 1e15, 2),
        "output_ff": round(typical["cout"] * 1e15, 2), "input_ff": round(typical["cin"] * 1e15, 2),
    }
    for key in ("ibias_na", "idd_ua", "gain_db", "ugb_mhz", "margin_deg", "fold_pole_mhz", "fold_pole_needed_mhz",
                "mirror_pole_mhz", "tail_pole_mhz", "fold_v"):
        sizing[key] = [round(rows[corner][key], 3) for corner in CORNERS]
    sizing["corners"] = list(CORNERS)
    return table(tail, sizing)


HEADER = "# written by python3 -m petrel.opamp_folded_sizing; change the targets there, not here"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m petrel.opamp_folded_sizing", file=sys.stderr)
        return 2
    try:
        result, bias_p = size()
    except (SpiceError, ValueError) as error:
        print(f"opamp_folded sizing: FAIL {error}")
        return 1
    for path, entries in ((TARGET, result), (BIAS_P, bias_p)):
        path.write_text(toml_text(entries, HEADER))
        print(f"opamp_folded sizing: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
