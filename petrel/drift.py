import re
import subprocess
from pathlib import Path

from .measures import PRINTED, MeasureError

# the body's declared coefficients at rs = 2000 ohm/sq, about 25 C, which ngspice leaves out
TC1 = -1.47e-3 - 5e-7 * 2000
TC2 = 2.7e-6
NOMINAL = 25.0
LENGTH_LOSS = 0.0592
PARAMETER = "rdrift"

UNIT = re.compile(r"^(x\S*\s.*?\bsky130_fd_pr__res_xhigh_po_\w+\b.*?\bl=)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)
INSTANCE = re.compile(r"^x\S*\s.*\bsky130_fd_pr__res_xhigh_po_\w+\b", re.IGNORECASE | re.MULTILINE)
SCALE = {"": 1.0, "u": 1.0, "um": 1.0}


def factor(temperature):
    """Resistance of a res_xhigh_po body at temperature against its value at 25 C."""
    offset = temperature - NOMINAL
    return 1 + TC1 * offset + TC2 * offset * offset


def body_length(text):
    """A unit's drawn length in um, as the schematic or Magic's extraction writes it."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match or match[2].lower() not in SCALE:
        raise MeasureError(f"res_xhigh_po length {text!r} is not a length in um")
    length = float(match[1]) * SCALE[match[2].lower()]
    if not length > LENGTH_LOSS:
        raise MeasureError(f"res_xhigh_po length {text} um is not longer than the kit's {LENGTH_LOSS} um loss")
    return length


def parametrised(netlist):
    """The netlist with every res_xhigh_po body length following the global parameter rdrift.

    The extracted netlist holds plain numbers, so the parameter is written into the bench's copy
    rather than by petrel's netlist writer.
    """
    if re.search(rf"\.param\s+{PARAMETER}\b", netlist, re.IGNORECASE):
        raise MeasureError(f"the netlist already sets {PARAMETER}")

    def lengthen(match):
        length = body_length(match[2])
        return f"{match[1]}{{{LENGTH_LOSS}+{length - LENGTH_LOSS:.6g}*{PARAMETER}}}{match[3]}"

    text, count = UNIT.subn(lengthen, netlist)
    if not count:
        raise MeasureError("the netlist holds no res_xhigh_po unit to drift")
    instances = len(INSTANCE.findall(netlist))
    if count != instances:
        raise MeasureError(f"{instances} res_xhigh_po instances, but {count} with a length on their own line")
    return f".param {PARAMETER}=1\n{text}"


# IBIAS into the op-amp's bias diode, as in every bench of the converter
LOAD = ("* IBIAS into the op-amp's bias diode: four 10/8 um nfet_g5v0d10v5, as the units of mirror_tvc_n\n"
        + "".join(f"xload_{k} ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8\n" for k in range(4)))

DECK = """{title}
.include {header}
.include {netlist}
{options}Vsupply vdd 0 {vdd}
{stimulus}xtvc vdd 0 vsen vramp {reset} ibias {cell}
{load}.nodeset v(xtvc.pg)={pg} v(xtvc.ng)=0.65
.control
set num_threads=1
{body}
.endc
.end
"""


def converter_deck(environment, netlist, title, body, ramp=False):
    """A deck of the converter at the run's supply; with ramp, RST falls at 20 us, else it is held high.

    A ramp deck runs transients, which factor the extracted netlist's wiring resistors with KLU.
    """
    vdd = float(environment["SIGNOFF_VDD"])
    stimulus = f"Vrst rst 0 pwl(0 {vdd:g} 20u {vdd:g} 20.1u 0)\n" if ramp else ""
    return DECK.format(title=title, header=environment["SIGNOFF_HEADER"], netlist=netlist, vdd=f"{vdd:g}",
                       options=".option klu\n" if ramp else "",
                       stimulus=stimulus, reset="rst" if ramp else "vdd", cell=environment.get("SIGNOFF_CELL", "tvc"),
                       pg=f"{vdd - 0.9:g}", load=LOAD, body="\n".join(body))


def drifting_netlist(environment, folder):
    """The signoff netlist of this run, parametrised, written into the run's folder."""
    netlist = Path(folder) / "netlist_drift.spice"
    netlist.write_text(parametrised(Path(environment["SIGNOFF_NETLIST"]).read_text()))
    return netlist.name


def steps(temperatures):
    """Control lines that set R's drift and the temperature; the deck's nodeset applies again after reset."""
    for temperature in temperatures:
        yield temperature, [f"alterparam {PARAMETER} = {factor(temperature):.9g}", "reset",
                            f"option temp={temperature:g}"]


def run_deck(folder, name, text):
    """Run one ngspice deck in folder; every 'name = value' it printed, names in lower case."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MeasureError(f"ngspice exited {result.returncode} on {deck.name}; see {name}.out")
    return parse(result.stdout)


def parse(text):
    """Every 'name = value' of ngspice's output, names in lower case."""
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])
    return printed
