import math
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .drift import LOAD
from .handcalc import array_resistance

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0.0, 27.0, 100.0)
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

VALUE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class SpiceError(Exception):
    """An ngspice run that gave no usable result."""


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + KELVIN) / CHARGE


def current(m, ratio, resistance, temperature):
    """Equation (1): the core current set by M1 against M2 and R, with M2's slope factor m."""
    return thermal_voltage(temperature) * m * math.log(ratio) / resistance


def run(deck, folder):
    """Values that an ngspice deck printed as 'name = value'."""
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    values = {}
    for name, text in VALUE.findall(result.stdout):
        try:
            values[name] = float(text)
        except ValueError:
            raise SpiceError(f"ngspice printed {name} = {text}") from None
    if result.returncode:
        raise SpiceError(f"ngspice exited {result.returncode}:\n{result.stdout[-1500:]}")
    return values


def m2_fingers(converter):
    """Instance paths of M2's fingers, the B side of the core pair, in the converter."""
    pair = converter.parts["core_pair"]
    unit = next(u for u in pair.units() if u.side == "B")
    return [f"xtvc.xcore.x{unit.name}_{finger}" for finger in range(pair.fingers)], pair.units_a / pair.units_b


OPERATING_POINT = """operating point of {name}
.lib {models} {corner}
.include {netlist}
Vsupply vdd 0 {vdd}
xtvc vdd 0 vsen vramp vdd ibias {name}
{load}.nodeset v(xtvc.pg)={pg} v(xtvc.ng)=0.65
.control
set num_threads=1
foreach t {temperatures}
  option temp=$t
  op
  let gm2 = {gm}
  let id2 = abs({id})
  let ir = abs(@b.xtvc.xr.xunit_1.x0.brbody[i])
  let i6 = {i6}
  echo "gm2_$t = $&gm2"
  echo "id2_$t = $&id2"
  echo "ir_$t = $&ir"
  echo "i6_$t = $&i6"
end
.endc
.end
"""


def operating_points(converter, netlist, corner, temperatures=TEMPERATURES, vdd=3.3):
    """M2's gm and I_D, the current in R and the current in M6, at each temperature."""
    fingers, _ = m2_fingers(converter)
    device = converter.kit.mos["pmos"]["device"]
    sensor = converter.kit.mos["nmos"]["device"]
    gm = " + ".join(f"@m.{f}.m{device}[gm]" for f in fingers)
    idd = " + ".join(f"@m.{f}.m{device}[id]" for f in fingers)
    i6 = " + ".join(f"abs(@m.xtvc.xm6_{k}.m{sensor}[id])" for k in range(converter.devices["sensor"].fingers))
    deck = OPERATING_POINT.format(
        name=converter.name, models=os.path.expandvars(MODELS), corner=corner, netlist=netlist, vdd=vdd,
        pg=vdd - 0.9, load=LOAD, temperatures=" ".join(f"{t:g}" for t in temperatures), gm=gm, id=idd, i6=i6)
    with tempfile.TemporaryDirectory() as folder:
        values = run(deck, folder)
    points = {}
    for t in temperatures:
        keys = [f"{name}_{t:g}" for name in ("gm2", "id2", "ir", "i6")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise SpiceError(f"{corner}: no {missing[0]} in the ngspice output")
        points[t] = dict(zip(("gm2", "id2", "ir", "i6"), (values[key] for key in keys)))
    return points


def model(converter, point, temperature):
    """I_r by equation (1), with m from M2's operating point and R from the kit's formula."""
    m = point["id2"] / (point["gm2"] * thermal_voltage(temperature))
    _, ratio = m2_fingers(converter)
    return current(m, ratio, array_resistance(converter.resistor), temperature), m


def compare(converter, netlist, corners=CORNERS, temperatures=TEMPERATURES):
    """(corner, temperature, model, current in R, current in M6, m) for every combination."""
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = dict(zip(corners, pool.map(
            lambda corner: operating_points(converter, netlist, corner, temperatures), corners)))
    rows = []
    for corner in corners:
        for t in temperatures:
            point = results[corner][t]
            predicted, m = model(converter, point, t)
            rows.append((corner, t, predicted, point["ir"], point["i6"], m))
    return rows
