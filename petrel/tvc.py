from dataclasses import dataclass
from pathlib import Path

from .floorplan import Floorplan, FloorplanError, Instance
from .kit import ParameterError
from .params import check_keys, header
from .render import spice
from .resistors import ResistorArray
from .rings import device_ring

ROOT = Path(__file__).resolve().parent.parent

CELLS = ("core_pair", "core_mirror", "outputs", "capacitor")
DEVICES = ("sensor", "reset", "bias_diode", "bias_sink", "startup_cap", "startup_discharge", "startup_inject",
           "startup_release")
DEVICE_KEYS = ("w", "l", "fingers")


@dataclass(frozen=True)
class Own:
    """A device of the converter that no primitive holds; it is drawn alone in its own ring."""
    prefix: str
    size: str
    polarity: str
    drain: str
    gate: str
    source: str
    comment: str = ""


RAIL = {"nmos": "VSS", "pmos": "VDD"}

# ports in subcircuit order with their direction, read by the netlist and by every view
PORTS = (("VDD", "inout"), ("VSS", "inout"), ("VSEN", "output"), ("VRAMP", "output"), ("RST", "input"),
         ("IBIAS", "output"))
PININFO = {"input": "I", "output": "O", "inout": "B"}

# the one list of these devices, read by the netlist and by the layout
OWN = (
    Own("m6", "sensor", "nmos", "VSEN", "VSEN", "VSS", "sensor: M6, a diode that turns I_r into Vsen"),
    Own("m8", "reset", "nmos", "VRAMP", "RST", "VSS", "reset switch of the ramp capacitor"),
    Own("mb1", "bias_diode", "pmos", "BIAS", "BIAS", "VDD", "cascode bias: two diodes under VDD, fed by a copy of I_r"),
    Own("mb2", "bias_diode", "pmos", "VCASC", "VCASC", "BIAS"),
    Own("mb3", "bias_sink", "nmos", "VCASC", "NG", "VSS"),
    Own("ms1", "startup_cap", "pmos", "VDD", "SU", "VDD",
        "start-up: the supply ramp lifts SU through MS1, a PMOS used as a capacitor, and MS3\n"
        "pulls PG down until the running core's NG turns MS4 on, which holds SU at VSS, so MS3\n"
        "is off with no gate voltage; MS2, a long diode, drains SU while the core is off"),
    Own("ms2", "startup_discharge", "nmos", "SU", "SU", "VSS"),
    Own("ms3", "startup_inject", "nmos", "PG", "SU", "VSS"),
    Own("ms4", "startup_release", "nmos", "SU", "NG", "VSS"),
)


@dataclass
class Device:
    w: float
    l: float
    fingers: int


@dataclass
class Converter:
    """The temperature-to-voltage converter with its ramp generator, as a schematic."""
    name: str
    kit: object
    cells: dict
    resistor: ResistorArray
    devices: dict
    source: str
    parts: dict

    REQUIRED = ("block", "name", "kit", "cells", "resistor") + DEVICES
    OPTIONAL = ("sizing",)

    @classmethod
    def from_table(cls, table, where, load):
        """load reads a cell's parameter file. The loader passes its own, which keeps the imports one way."""
        check_keys(table, cls.REQUIRED, cls.OPTIONAL, where)
        name, kit = header(table, where)
        cells = table["cells"]
        if not isinstance(cells, dict):
            raise ParameterError(f"{where}: 'cells' must be a table of {', '.join(CELLS)}")
        check_keys(cells, CELLS, (), f"{where}: cells")
        parts = {key: load(ROOT / "designs" / f"{cells[key]}.toml") for key in CELLS}
        resistor_table = dict(table["resistor"], primitive="resistor", name=f"{name}_r", kit=kit.name,
                              strap="series")
        resistor = ResistorArray.from_table(resistor_table, f"{where}: resistor")
        devices = {}
        for key in DEVICES:
            entry = table[key]
            if not isinstance(entry, dict):
                raise ParameterError(f"{where}: '{key}' must be a table of {', '.join(DEVICE_KEYS)}")
            check_keys(entry, DEVICE_KEYS, (), f"{where}: {key}")
            values = []
            for item in ("w", "l"):
                value = entry[item]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                    raise ParameterError(f"{where}: {key}: '{item}' must be a length in um, not {value!r}")
                values.append(value)
            fingers = entry["fingers"]
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise ParameterError(f"{where}: {key}: 'fingers' must be a whole number of at least 1")
            devices[key] = Device(values[0], values[1], fingers)
        return cls(name, kit, dict(cells), resistor, devices, where, parts)

    def ports(self):
        return [name for name, _ in PORTS]

    def subcircuits(self):
        """SPICE text of every primitive that the converter places, its R included."""
        texts = [spice(self.parts[key], f"designs/{self.cells[key]}.toml") for key in CELLS]
        texts.append(spice(self.resistor, self.source))
        return texts

    def lines(self):
        cells = self.cells
        out = [f".subckt {self.name} {' '.join(self.ports())}"]
        out.append("*.PININFO " + " ".join(f"{name}:{PININFO[direction]}" for name, direction in PORTS))
        out.append("* core: M1 against M2, the NMOS mirror M3 and M4, and R from VDD to VR")
        out.append(f"Xr VDD VR VSS {self.resistor.name}")
        out.append(f"Xcore NG PG PG PG VR VDD {cells['core_pair']}")
        out.append(f"Xmirror NG PG VSS {cells['core_mirror']}")
        out.append("* copies of I_r: M5 and M5C into the sensor, M7 and M7C into the ramp, M9 and M9C out at IBIAS")
        out.append(f"Xcopies PG VSEN VRAMP IBIAS VCASC VDD {cells['outputs']}")
        out.append("* ramp capacitor")
        out.append(f"Xcap VRAMP VSS VSS VSS {cells['capacitor']}")
        for own in OWN:
            if own.comment:
                out += [f"* {line}" for line in own.comment.split("\n")]
            size = self.devices[own.size]
            model = self.kit.mos[own.polarity]["device"]
            for finger in range(size.fingers):
                out.append(f"X{own.prefix}_{finger} {own.drain} {own.gate} {own.source} {RAIL[own.polarity]} "
                           f"{model} w={size.w:g} l={size.l:g}")
        out.append(f".ends {self.name}")
        return out

    def netlist(self):
        header_line = f"* {self.name}, written by petrel from {self.source}"
        return "\n".join([header_line] + self.subcircuits() + self.lines()) + "\n"

    # layout

    def ring_cells(self):
        """Each device of OWN alone in a ring, as the library's ring primitive."""
        rings = []
        for own in OWN:
            size = self.devices[own.size]
            rings.append((own, device_ring(f"{self.name}_{own.prefix}", self.kit, own.polarity, size.w, size.l,
                                           size.fingers)))
        return rings

    def subcells(self):
        """(cell, object) of every cell that the converter's layout builds beside the primitives."""
        return [(self.resistor.name, self.resistor)] + [(ring.name, ring) for _, ring in self.ring_cells()]

    def instances(self, gds):
        """The converter's cells, placed; gds is the folder of their GDS files."""
        cells = self.cells
        port_nets = {
            "core_pair": {"DA": "NG", "DB": "PG", "GA": "PG", "GB": "PG", "SA": "VR", "SB": "VDD"},
            "core_mirror": {"IN": "NG", "OUT1": "PG", "VSS": "VSS"},
            "outputs": {"IN": "PG", "OUT1": "VSEN", "OUT2": "VRAMP", "OUT3": "IBIAS", "CASC": "VCASC", "VDD": "VDD"},
            "capacitor": {"TOP": "VRAMP", "BOT": "VSS", "SHIELD": "VSS", "SUB": "VSS"},
        }
        found = {}
        for key, names in (("core_pair", "xcore"), ("core_mirror", "xmirror"), ("outputs", "xcopies"),
                           ("capacitor", "xcap")):
            found[key] = Instance(names, cells[key], Path(gds) / f"{cells[key]}.gds", 0, 0, port_nets[key])
        found["r"] = Instance("xr", self.resistor.name, Path(gds) / f"{self.resistor.name}.gds", 0, 0,
                              {"A": "VDD", "B": "VR", "SUB": "VSS"})
        for own, ring in self.ring_cells():
            nets = {"D": own.drain, "G": own.gate, "S": own.source, RAIL[own.polarity]: RAIL[own.polarity]}
            found[own.prefix] = Instance(f"x{own.prefix}", ring.name, Path(gds) / f"{ring.name}.gds", 0, 0, nets)
        place(found)
        return list(found.values())

    def floorplan(self, gds):
        plan = Floorplan(self.name, self.instances(gds), {})
        pair = next(inst for inst in plan.instances if inst.name == "xcore")
        bottom = min(inst.box().y0 for inst in plan.instances)
        # metal 3 tracks over the core pair's transistors, where it has no port, and VSS along the bottom ring edges
        nets = [n for n in TRACKS if any(p.net == n for p in plan.pins)]
        plan.tracks = {net: pair.y + BAND_LOW + k * TRACK_PITCH for k, net in enumerate(nets)}
        plan.tracks["VSS"] = bottom + 450
        plan.route()
        return plan

    def drawing(self, gds):
        return self.floorplan(gds).drawing(self.ports(), INNER)


# band of the metal 3 tracks in the core pair's own coordinates, clear of its port buses
BAND_LOW = -8400
TRACK_PITCH = 1400
TRACKS = ("VDD", "VR", "NG", "PG", "VCASC", "BIAS", "SU", "VSEN", "VRAMP", "IBIAS", "RST")
INNER = ["VR", "PG", "NG", "VCASC", "SU", "BIAS"]
GAP = 2500


def place(cells):
    """Lower left corner of each cell's box, in nm: the floorplan of doc/tvc.rst.

    Bottom row, left to right: the MiM; the output mirror above the reset switch and the start-up's
    three NMOS; the core mirror above the bias and sensor rings. The core pair spans the top.
    """
    size = {key: inst.box() for key, inst in cells.items()}

    def put(key, x, y):
        box = size[key]
        cells[key].x, cells[key].y = x - box.x0, y - box.y0

    w = {key: box.width for key, box in size.items()}
    h = {key: box.height for key, box in size.items()}

    def tallest(keys):
        return max((h[k] for k in keys if k in h), default=0)

    def across(keys):
        return sum(w[k] + GAP for k in keys if k in w) - GAP

    put("capacitor", 0, 0)
    x_mid = w["capacitor"] + GAP
    x_right = x_mid + max(w["outputs"], across(("m8", "ms3", "ms2", "ms4"))) + GAP
    row_b = tallest(("mb3",))
    row_a = tallest(("mb1", "mb2", "ms1", "r"))
    low = tallest(("m8", "ms3", "ms2", "ms4"))
    height = max(h["capacitor"], h["outputs"] + GAP + low, row_b + GAP + row_a + GAP + h["core_mirror"])
    put("outputs", x_mid, height - h["outputs"])
    x = x_mid
    for key in ("m8", "ms3", "ms2", "ms4"):
        if key in cells:
            put(key, x, 0)
            x += w[key] + GAP
    put("core_mirror", x_right, height - h["core_mirror"])
    if "mb3" in cells:
        put("mb3", x_right, 0)
    x = x_right
    for key in ("mb1", "mb2", "ms1", "r"):
        if key in cells:
            put(key, x, row_b + GAP)
            x += w[key] + GAP
    if "m6" in cells:
        put("m6", x, 0)
    put("core_pair", 0, height + GAP)
    unplaced = sorted(set(cells) - PLACED)
    if unplaced:
        raise FloorplanError(f"the floorplan has no place for {', '.join(unplaced)}")


PLACED = {"capacitor", "outputs", "core_mirror", "core_pair", "r", "m6", "m8", "mb1", "mb2", "mb3", "ms1", "ms2", "ms3",
          "ms4"}
