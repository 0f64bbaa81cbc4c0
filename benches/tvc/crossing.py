import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from petrel.measures import MeasureError, crossing  # noqa: E402

TEMPERATURES = range(0, 101, 10)
WORKERS = 4

# the body's declared coefficients at rs = 2000 ohm/sq, about 25 C, which ngspice leaves out
TC1 = -1.47e-3 - 5e-7 * 2000
TC2 = 2.7e-6
NOMINAL = 25.0
LENGTH_LOSS = 0.0592

UNIT = re.compile(r"(sky130_fd_pr__res_xhigh_po_\w+\s+l=)(\S+)")

DECK = """crossing of VRAMP over Vsen at {temperature} C
.include {header}
.include {netlist}
.temp {temperature}
Vsupply vdd 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
xtvc vdd 0 vsen vramp rst {cell}
.nodeset v(xtvc.pg)={pg} v(xtvc.ng)=0.65
.control
set num_threads=1
tran 0.5u 1m
meas tran crossing_{tag} when v(vramp)=v(vsen) rise=1
.endc
.end
"""


def factor(temperature):
    offset = temperature - NOMINAL
    return 1 + TC1 * offset + TC2 * offset * offset


def scaled(netlist, temperature):
    """The netlist with every res_xhigh_po body lengthened as its resistance drifts."""
    ratio = factor(temperature)

    def lengthen(match):
        length = float(match[2])
        return f"{match[1]}{LENGTH_LOSS + (length - LENGTH_LOSS) * ratio:.6g}"

    text, count = UNIT.subn(lengthen, netlist)
    if not count:
        raise MeasureError("the netlist holds no res_xhigh_po unit to drift")
    return text


def run(folder, temperature, environment):
    tag = f"{temperature:03d}"
    netlist = folder / f"netlist_{tag}.spice"
    netlist.write_text(scaled(Path(environment["SIGNOFF_NETLIST"]).read_text(), temperature))
    vdd = float(environment["SIGNOFF_VDD"])
    deck = folder / f"crossing_{tag}.sp"
    deck.write_text(DECK.format(temperature=temperature, header=environment["SIGNOFF_HEADER"], netlist=netlist.name,
                                vdd=vdd, pg=vdd - 0.9, cell=environment.get("SIGNOFF_CELL", "tvc"), tag=tag))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"crossing_{tag}.log").write_text(result.stdout + result.stderr)
    found = re.search(rf"^crossing_{tag}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    if result.returncode or not found:
        raise MeasureError(f"ngspice gave no crossing at {temperature} C; see crossing_{tag}.log")
    return f"crossing_{tag} = {found[1]}"


def main():
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            lines = list(pool.map(lambda t: run(folder, t, environment), TEMPERATURES))
        (folder / "run.log").write_text("\n".join(lines) + "\n")
        figures = crossing(folder)
    except (MeasureError, KeyError, OSError) as error:
        print(f"crossing: FAIL {error}")
        return 1
    for line in lines:
        print(line)
    for name, figure in figures.items():
        print(f"{name} = {float(figure):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
