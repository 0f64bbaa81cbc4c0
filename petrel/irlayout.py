import math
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
from .wiring import cell_nets, net_of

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


def wires(lines, ports=()):
    """(net, net, ohm) of each wiring resistor Rw* of rc extraction, which joins two pieces of one net."""
    found = []
    nets = cell_nets([port.lower() for port in ports], [line.lower() for line in lines])
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("rw"):
            continue
        if len(words) != 4:
            raise LayoutError(f"wiring resistor line of {len(words)} words, not 4: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise LayoutError(f"wiring resistor {words[0]} value {words[3]!r} is not a number")
        if not value > 0:
            raise LayoutError(f"wiring resistor {words[0]} of {value} ohm is not positive")
        first, second = words[1].lower(), words[2].lower()
        if net_of(first, nets) != net_of(second, nets):
            raise LayoutError(f"wiring resistor {words[0]} joins {first} and {second}, pieces of two nets")
        found.append((first, second, value))
    return found


def network(edges, a, b):
    """Resistance between nodes a and b of (node, node, conductance) edges, in ohm."""
    neighbours = {}
    for n1, n2, _ in edges:
        neighbours.setdefault(n1, set()).add(n2)
        neighbours.setdefault(n2, set()).add(n1)

    # the nodes that a reaches
    reached, todo = {a}, [a]
    while todo:
        for there in neighbours.get(todo.pop(), ()):
            if there not in reached:
                reached.add(there)
                todo.append(there)
    if b not in reached:
        raise LayoutError(f"no res_xhigh_po path joins {a} and {b}")

    # star-mesh elimination of every other node; it adds conductances only and never subtracts,
    # so ohms of wiring stay exact beside megaohms of units
    nets = sorted(reached, key=lambda net: (len(neighbours[net]), net))
    index = {net: k for k, net in enumerate(nets)}
    weights = np.zeros((len(nets), len(nets)))
    for n1, n2, g in edges:
        if n1 in reached and n1 != n2:
            weights[index[n1], index[n2]] += g
            weights[index[n2], index[n1]] += g
    for net in nets:
        if net in (a, b):
            continue
        k = index[net]
        around = np.flatnonzero(weights[k])
        row = weights[k, around]
        weights[np.ix_(around, around)] += np.outer(row, row) / row.sum()
        weights[around, around] = 0.0
        weights[k, around] = weights[around, k] = 0.0
    return float(1 / weights[index[a], index[b]])


def resistance(pieces, a, b, wiring=()):
    """Resistance between nets a and b of the units, each by the kit's formula, in ohm.

    The pieces that wiring resistors join count as one node, as in an extraction without them.
    """
    a, b = a.lower(), b.lower()
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for n1, n2, _ in wiring:
        parent[root(n1)] = root(n2)
    if root(a) == root(b):
        raise LayoutError(f"wiring alone joins {a} and {b}")
    label = {root(a): a, root(b): b}

    def node(net):
        return label.get(root(net), root(net))

    edges = [(node(n1), node(n2), 1 / unit_resistance(w, l)) for n1, n2, w, l in pieces]
    return network(edges, a, b)


def wiring_resistance(pieces, wiring, a, b):
    """Resistance of the wiring in series with the units between nets a and b, in ohm.

    It is the whole network's resistance less that of the units alone.
    """
    a, b = a.lower(), b.lower()
    edges = [(n1, n2, 1 / unit_resistance(w, l)) for n1, n2, w, l in pieces]
    edges += [(n1, n2, 1 / ohm) for n1, n2, ohm in wiring]
    return network(edges, a, b) - resistance(pieces, a, b, wiring)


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


def extracted_resistance(extracted, cell):
    """(R, wiring in series with R) between VDD and VR of an extracted netlist, in ohm."""
    ports, lines = subcircuit(Path(extracted).read_text(), cell)
    pieces, wiring = units(lines), wires(lines, ports)
    r = resistance(pieces, "VDD", "VR", wiring)
    return r, wiring_resistance(pieces, wiring, "VDD", "VR") if wiring else 0.0


def compare(converter, schematic, extracted, corners=CORNERS, temperatures=TEMPERATURES):
    """(corner, temperature, model, extracted current, extracted R, m) for every combination.

    R is read from the extracted units by the kit's formula and the current is V(VDD, VR) over it;
    m stays from the schematic's operating point. The wiring in series with R is left out of both.
    """
    ports, _ = subcircuit(Path(extracted).read_text(), converter.name)
    r, _ = extracted_resistance(extracted, converter.name)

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
        converter = load(ROOT / "designs" / "tvc.toml")
        r, wiring = extracted_resistance(extracted, converter.name)
        rows = compare(converter, schematic, extracted)
    except (LayoutError, SpiceError) as error:
        print(f"irlayout: FAIL {error}")
        return 1
    print(f"irlayout: R between VDD and VR in {extracted}: {r / 1e6:.4f} MOhm")
    if wiring:
        print(f"irlayout: wiring in series with R: {wiring:.1f} ohm ({wiring / r:.1e} of R), "
              f"left out of R and of the current")
    else:
        print("irlayout: no wiring resistance in the netlist")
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
