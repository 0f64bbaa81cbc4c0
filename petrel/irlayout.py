import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .drift import LOAD, body_length
from .handcalc import unit_resistance
from .irmodel import CORNERS, MODELS, TEMPERATURES, SpiceError, model, operating_points, run
from .loader import load
from .measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 0.10
UNIT_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)", re.IGNORECASE)


class LayoutError(Exception):
    """An extracted netlist that cannot be judged, which therefore fails."""


def subcircuit(text, cell):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends\b", joined,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise LayoutError(f"the netlist holds no subcircuit {cell}")
    return match[1].split(), [line for line in match[2].splitlines() if line.strip()]


def units(lines):
    """(net, net, w, l) in um of each res_xhigh_po unit, as Magic's extraction writes it."""
    found = []
    for line in lines:
        words = line.split()
        models = [k for k, word in enumerate(words) if "res_xhigh_po" in word.lower()]
        if not models:
            continue
        index = models[0]
        name = UNIT_MODEL.fullmatch(words[index])
        if not name or index < 3:
            raise LayoutError(f"cannot read the res_xhigh_po unit: {line.strip()}")
        params = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
        if "l" not in params:
            raise LayoutError(f"res_xhigh_po unit without a length: {line.strip()}")
        try:
            length = body_length(params["l"])
        except MeasureError as error:
            raise LayoutError(str(error)) from None
        width = float(f"{name[1]}.{name[2]}")
        found.append((words[1].lower(), words[2].lower(), width, length))
    if not found:
        raise LayoutError("the netlist holds no res_xhigh_po unit")
    return found


def resistance(pieces, a, b):
    """Resistance between nets a and b of the units, each by the kit's formula, in ohm."""
    a, b = a.lower(), b.lower()
    edges = [(n1, n2, 1 / unit_resistance(w, l)) for n1, n2, w, l in pieces if n1 != n2]
    # the nets that a reaches through units
    reached, todo = {a}, [a]
    while todo:
        net = todo.pop()
        for n1, n2, _ in edges:
            for here, there in ((n1, n2), (n2, n1)):
                if here == net and there not in reached:
                    reached.add(there)
                    todo.append(there)
    if b not in reached:
        raise LayoutError(f"no res_xhigh_po path joins {a} and {b}")
    nets = sorted(reached - {b})
    index = {net: k for k, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for n1, n2, g in edges:
        if n1 not in reached:
            continue
        for here, there in ((n1, n2), (n2, n1)):
            if here in index:
                matrix[index[here], index[here]] += g
                if there in index:
                    matrix[index[here], index[there]] -= g
    inject = np.zeros(len(nets))
    inject[index[a]] = 1.0
    return float(np.linalg.solve(matrix, inject)[index[a]])


DECK = """operating point of the extracted {name}
.lib {models} {corner}
.include {netlist}
Vsupply vdd 0 {vdd}
xtvc {nets} {name}
{load}.nodeset v(xtvc.pg)={pg} v(xtvc.ng)=0.65
.control
set num_threads=1
foreach t {temperatures}
  option temp=$t
  op
  let across = v(vdd) - v(xtvc.{vr})
  echo "across_$t = $&across"
end
.endc
.end
"""

BENCH_NETS = {"VDD": "vdd", "VSS": "0", "VSEN": "vsen", "VRAMP": "vramp", "RST": "vdd", "IBIAS": "ibias"}


def voltages(name, ports, netlist, corner, temperatures, vdd=3.3):
    """V(VDD, VR) of the extracted converter at each temperature, RST high as in the schematic's run."""
    unknown = [port for port in ports if port.upper() not in BENCH_NETS]
    if unknown or len(ports) != len(BENCH_NETS):
        raise LayoutError(f"the extracted ports {' '.join(ports)} are not {' '.join(BENCH_NETS)}")
    deck = DECK.format(name=name, models=os.path.expandvars(MODELS), corner=corner, netlist=Path(netlist).resolve(),
                       vdd=vdd, nets=" ".join(BENCH_NETS[port.upper()] for port in ports), load=LOAD, pg=vdd - 0.9,
                       vr="vr", temperatures=" ".join(f"{t:g}" for t in temperatures))
    with tempfile.TemporaryDirectory() as folder:
        values = run(deck, folder)
    missing = [t for t in temperatures if f"across_{t:g}" not in values]
    if missing:
        raise SpiceError(f"{corner}: no V(VDD, VR) at {missing[0]:g} C in the ngspice output")
    return {t: values[f"across_{t:g}"] for t in temperatures}


def compare(converter, schematic, extracted, corners=CORNERS, temperatures=TEMPERATURES):
    """(corner, temperature, model, extracted current, extracted R, m) for every combination.

    R is read from the extracted units by the kit's formula and the current is V(VDD, VR) over it;
    m stays from the schematic's operating point.
    """
    ports, lines = subcircuit(Path(extracted).read_text(), converter.name)
    r = resistance(units(lines), "VDD", "VR")

    def one(corner):
        return (operating_points(converter, schematic, corner, temperatures),
                voltages(converter.name, ports, extracted, corner, temperatures))

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(corners, pool.map(one, corners)))
    rows = []
    for corner in corners:
        points, across = results[corner]
        for t in temperatures:
            predicted, m = model(converter, points[t], t)
            rows.append((corner, t, predicted, across[t] / r, r, m))
    return rows


def misses(rows, tolerance=TOLERANCE):
    return [row for row in rows if not abs(row[2] / row[3] - 1) <= tolerance]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python -m petrel.irlayout EXTRACTED.spice [SCHEMATIC.spice]", file=sys.stderr)
        return 2
    extracted = Path(argv[0])
    schematic = Path(argv[1]) if len(argv) == 2 else ROOT / "build" / "spice" / "tvc.spice"
    try:
        for path in (extracted, schematic):
            if not path.is_file():
                raise LayoutError(f"no such file {path}")
        rows = compare(load(ROOT / "designs" / "tvc.toml"), schematic, extracted)
    except (LayoutError, SpiceError) as error:
        print(f"irlayout: FAIL {error}")
        return 1
    print(f"irlayout: R between VDD and VR in {extracted}: {rows[0][4] / 1e6:.4f} MOhm")
    print("corner  C      m      model nA  extracted nA  off")
    for corner, t, predicted, current, _, m in rows:
        print(f"{corner:6}  {t:5g}  {m:.3f}  {predicted * 1e9:8.2f}  {current * 1e9:12.2f}  "
              f"{(predicted / current - 1) * 100:+.1f} %")
    missed = misses(rows)
    if missed:
        print(f"irlayout: FAIL {len(missed)} of {len(rows)} points off by more than {TOLERANCE:.0%}")
        return 1
    print(f"irlayout: pass, all {len(rows)} points within {TOLERANCE:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
