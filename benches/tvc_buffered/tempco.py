import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from petrel.drift import drifting_netlist, run_deck, steps  # noqa: E402
from petrel.measures import MeasureError, tempco, value  # noqa: E402
from petrel.trim import TRIM, errors, read_decoding  # noqa: E402

TEMPERATURES = range(0, 101, 10)
LATCHED_MV = 100

DECK = """tempco: VBUF and VSEN from 0 to 100 C with R's declared temperature coefficient, ramp held in reset
.include {header}
.include {netlist}
Vsupply vdd 0 {vdd}
Vdda vdda 0 {vdd}
xblock vdd vdda 0 vbuf vramp vdd vsen {cell}
Cload vbuf 0 2p
* the buffer's nets guessed too: from the converter's alone, gmin stepping found the buffer at a rail in some samples
.nodeset v(vsen)=0.5 v(vbuf)=0.5 v(xblock.ibias)=0.66 v(xblock.{converter}pg)={pg} v(xblock.{converter}ng)=0.65
+ v(xblock.{buffer}x)=0.78 v(xblock.{buffer}da)=0.76 v(xblock.{buffer}tail)=1.84 v(xblock.{buffer}pb)={pb}
.control
set num_threads=1
{body}
.endc
.end
"""


def probe(name):
    return ["op", f"let {name}_vbuf = 1000 * v(vbuf)", f"let {name}_vsen = 1000 * v(vsen)",
            f"print {name}_vbuf {name}_vsen"]


def deck(environment, netlist, extracted):
    body = []
    for temperature, lines in steps(TEMPERATURES):
        body += lines + probe(f"drift_{temperature:03d}")
    for _, lines in steps([TRIM]):
        body += lines + probe("trim")
    corner = float(environment["SIGNOFF_TEMP"])
    for _, lines in steps([corner] if corner != TRIM else []):
        body += lines + probe("corner")
    vdd = float(environment["SIGNOFF_VDD"])
    # the extracted netlist is flat, so the cells' inner nets carry the instance's name
    separator = "_" if extracted else "."
    return DECK.format(header=environment["SIGNOFF_HEADER"], netlist=netlist, vdd=f"{vdd:g}",
                       converter=f"xconverter{separator}", buffer=f"xbuffer{separator}", pg=f"{vdd - 0.9:g}",
                       pb=f"{vdd - 1.04:g}", cell=environment.get("SIGNOFF_CELL", "tvc_buffered"),
                       body="\n".join(body))


def line(folder, name, temperature, trace_mv):
    """Slope in mV/C and fit error in C of one trace, written in volts as the tempco measure reads it."""
    rows = [f"{t:g} {v / 1000:.9g}" for t, v in zip(temperature, trace_mv)]
    (Path(folder) / name).write_text("\n".join(rows) + "\n")
    fit = tempco(folder, name)
    return fit["slope_mv_per_c"], fit["fit_error_c"]


def figures(folder, printed, constants, corner):
    """The buffered block's figures from one run's printed values, in mV, mV/C and C."""
    temperature = list(TEMPERATURES)
    vbuf = [value(printed, f"drift_{t:03d}_vbuf") for t in temperature]
    vsen = [value(printed, f"drift_{t:03d}_vsen") for t in temperature]
    trim_vbuf, trim_vsen = value(printed, "trim_vbuf"), value(printed, "trim_vsen")
    # at 27 C the trim's point is the corner's own
    at = "trim" if corner == TRIM else "corner"
    corner_vbuf, corner_vsen = value(printed, f"{at}_vbuf"), value(printed, f"{at}_vsen")

    # a buffer at a rail is the op's other solution, never the follower's
    apart = [t for t, buffered, sensed in zip(temperature, vbuf, vsen) if abs(buffered - sensed) > LATCHED_MV]
    if apart:
        raise MeasureError(f"VBUF lies more than {LATCHED_MV:g} mV from VSEN at {apart[0]:g} C: the operating point "
                           "holds the buffer at a rail")

    found = {}
    found["slope_mv_per_c"], found["fit_error_c"] = line(folder, "tempco.dat", temperature, vbuf)
    found["vsen_slope_mv_per_c"], found["vsen_fit_error_c"] = line(folder, "tempco_vsen.dat", temperature, vsen)
    found["vbuf_mv"], found["vsen_mv"] = corner_vbuf, corner_vsen

    # the buffer's offset in C at the converter's nominal slope
    slope = abs(constants["slope_mv_per_c"])
    found["offset_mv"] = corner_vbuf - corner_vsen
    found["offset_c"] = found["offset_mv"] / slope
    offset = np.array(vbuf) - np.array(vsen)
    found["offset_drift_c"] = float(np.max(np.abs(offset - (trim_vbuf - trim_vsen)))) / slope

    at_vbuf = errors(temperature, vbuf, trim_vbuf, constants)
    at_vsen = errors(temperature, vsen, trim_vsen, constants)
    found["trim_one_point_decoded_c"] = at_vbuf["trim_one_point_decoded_c"]
    found["vsen_trim_one_point_decoded_c"] = at_vsen["trim_one_point_decoded_c"]
    return found


def main():
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    try:
        constants = read_decoding(ROOT / "views" / "tvc_decoding.toml")
        extracted = "xconverter_pg" in Path(environment["SIGNOFF_NETLIST"]).read_text().lower()
        netlist = drifting_netlist(environment, folder)
        printed = run_deck(folder, "tempco", deck(environment, netlist, extracted))
        found = figures(folder, printed, constants, float(environment["SIGNOFF_TEMP"]))
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"tempco: FAIL {error}")
        return 1
    for name, figure in found.items():
        print(f"{name} = {float(figure):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
