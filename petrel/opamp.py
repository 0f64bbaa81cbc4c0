from dataclasses import dataclass
from pathlib import Path

from .floorplan import Floorplan, FloorplanError, Instance
from .kit import ParameterError
from .mim import Mim
from .mirror import Mirror
from .pair import Pair
from .params import check_keys, header, length_nm
from .render import spice
from .resistors import ResistorArray
from .rings import device_ring

ROOT = Path(__file__).resolve().parent.parent

CELLS = ("pair", "load", "bias_n", "bias_p", "capacitor", "resistor")
# the cells that the netlist and the layout place, in the netlist's order around the second stage
FIRST_STAGE = ("bias_n", "bias_p", "pair", "load")
COMPENSATION = ("resistor", "capacitor")
DEVICES = ("second_stage",)
DEVICE_KEYS = ("w", "l", "fingers")

# ports in subcircuit order with their direction
PORTS = (("VDD", "inout"), ("VSS", "inout"), ("INP", "input"), ("INN", "input"), ("OUT", "output"),
         ("IBIAS", "input"))
PININFO = {"input": "I", "output": "O", "inout": "B"}

# the cells that each key must name, and the nets of their ports in port order
SHAPES = {
    "pair": (Pair, "pmos", ["DA", "X", "INN", "INP", "TAIL", "VDD"]),
    "load": (Mirror, "nmos", ["DA", "X", "VSS"]),
    "bias_n": (Mirror, "nmos", ["IBIAS", "PB", "VSS"]),
    "bias_p": (Mirror, "pmos", ["PB", "TAIL", "OUT", "VDD"]),
    "capacitor": (Mim, None, ["Z", "OUT", "VSS", "VSS"]),
    "resistor": (ResistorArray, None, ["X", "Z", "VSS"]),
}
COMMENTS = {
    "pair": "input pair: A on INN into the load's diode, B on INP into X",
    "bias_n": "bias: IBIAS into four 10/8 um diodes, twice IBIAS out to the PMOS diode",
    "bias_p": "tail current and the second stage's load",
    "resistor": "Miller compensation from X to OUT through the nulling resistor",
}


@dataclass
class Device:
    w: float
    l: float
    fingers: int


def load_cells(table, where, load, shapes):
    """{key: cell} of the block's [cells], each of the kind, polarity and port count that shapes gives."""
    cells = table["cells"]
    if not isinstance(cells, dict):
        raise ParameterError(f"{where}: 'cells' must be a table of {', '.join(shapes)}")
    check_keys(cells, tuple(shapes), (), f"{where}: cells")
    parts = {}
    for key, (kind, polarity, nets) in shapes.items():
        if not isinstance(cells[key], str):
            raise ParameterError(f"{where}: cells: '{key}' must name a cell, not {cells[key]!r}")
        part = load(ROOT / "designs" / f"{cells[key]}.toml")
        if (not isinstance(part, kind) or len(part.ports()) != len(nets)
                or getattr(part, "polarity", None) != polarity):
            wanted = " ".join(filter(None, (polarity, kind.__name__.lower())))
            raise ParameterError(f"{where}: cells: '{key}' = {cells[key]} is not a {wanted} with ports "
                                 f"for {' '.join(nets)}")
        parts[key] = part
    return parts


def load_device(table, key, kit, polarity, where):
    """A device of the block's own, drawn outside the primitives, from its table of w, l and fingers."""
    entry = table[key]
    if not isinstance(entry, dict):
        raise ParameterError(f"{where}: '{key}' must be a table of {', '.join(DEVICE_KEYS)}")
    check_keys(entry, DEVICE_KEYS, (), f"{where}: {key}")
    for item in ("w", "l"):
        length_nm(entry, item, kit.mos[polarity][f"{item}_min_nm"], kit, f"{where}: {key}")
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ParameterError(f"{where}: {key}: 'fingers' must be a whole number of at least 1")
    return Device(entry["w"], entry["l"], fingers)


@dataclass
class OpAmp:
    """The two-stage Miller op-amp, as a schematic."""
    name: str
    kit: object
    cells: dict
    devices: dict
    source: str
    parts: dict

    REQUIRED = ("block", "name", "kit", "cells") + DEVICES
    OPTIONAL = ("sizing",)

    @classmethod
    def from_table(cls, table, where, load):
        """load reads a cell's parameter file; the loader passes its own, so that imports run one way."""
        check_keys(table, cls.REQUIRED, cls.OPTIONAL, where)
        name, kit = header(table, where)
        parts = load_cells(table, where, load, SHAPES)
        devices = {key: load_device(table, key, kit, "nmos", where) for key in DEVICES}
        return cls(name, kit, dict(table["cells"]), devices, where, parts)

    def ports(self):
        return [name for name, _ in PORTS]

    def subcircuits(self):
        return [spice(self.parts[key], f"designs/{self.cells[key]}.toml") for key in CELLS]

    def lines(self):
        out = [f".subckt {self.name} {' '.join(self.ports())}"]
        out.append("*.PININFO " + " ".join(f"{name}:{PININFO[direction]}" for name, direction in PORTS))
        for key in FIRST_STAGE:
            if key in COMMENTS:
                out.append(f"* {COMMENTS[key]}")
            out.append(f"X{key} {' '.join(SHAPES[key][2])} {self.cells[key]}")
        out.append("* second stage")
        stage = self.devices["second_stage"]
        model = self.kit.mos["nmos"]["device"]
        for finger in range(stage.fingers):
            out.append(f"Xm6_{finger} OUT X VSS VSS {model} w={stage.w:g} l={stage.l:g}")
        out.append(f"* {COMMENTS['resistor']}")
        for key in COMPENSATION:
            out.append(f"X{key} {' '.join(SHAPES[key][2])} {self.cells[key]}")
        out.append(f".ends {self.name}")
        return out

    def netlist(self):
        header_line = f"* {self.name}, written by petrel from {self.source}"
        return "\n".join([header_line] + self.subcircuits() + self.lines()) + "\n"

    # layout

    def second_stage_ring(self):
        stage = self.devices["second_stage"]
        return device_ring(f"{self.name}_m6", self.kit, "nmos", stage.w, stage.l, stage.fingers)

    def subcells(self):
        """(cell, object) of every cell that the op-amp's layout builds beside the primitives."""
        ring = self.second_stage_ring()
        return [(ring.name, ring)]

    def instances(self, gds):
        """The op-amp's cells, placed; gds is the folder of their GDS files."""
        found = {}
        for key in FIRST_STAGE + COMPENSATION:
            cell = self.cells[key]
            ports = self.parts[key].ports()
            found[key] = Instance(f"x{key}", cell, Path(gds) / f"{cell}.gds", 0, 0,
                                  dict(zip(ports, SHAPES[key][2])))
        ring = self.second_stage_ring()
        found["m6"] = Instance("xm6", ring.name, Path(gds) / f"{ring.name}.gds", 0, 0,
                               {"D": "OUT", "G": "X", "S": "VSS", "VSS": "VSS"})
        place(found)
        return list(found.values())

    def floorplan(self, gds):
        plan = Floorplan(self.name, self.instances(gds), {})
        boxes = {inst.name: inst.box() for inst in plan.instances}
        low = boxes["xbias_n"].y1
        high = min(box.y0 for name, box in boxes.items() if name != "xbias_n")
        nets = [net for net in TRACKS if any(pin.net == net for pin in plan.pins)]
        first = (low + high) // 2 - (len(nets) - 1) * TRACK_PITCH // 2
        plan.tracks = {net: first + k * TRACK_PITCH for k, net in enumerate(nets)}
        # the Miller capacitor's top plate leaves upwards, since its bottom plate's bus lies under the array
        plan.tracks["Z"] = (max(boxes[f"x{key}"].y1 for key in ROW if f"x{key}" in boxes) + boxes["xbias_p"].y0) // 2
        plan.route()
        return plan

    def drawing(self, gds):
        return self.floorplan(gds).drawing(self.ports(), INNER)


# metal 3 tracks in the channel above the bias mirror, in this order upwards; Z runs above the row
TRACKS = ("VSS", "IBIAS", "PB", "OUT", "X", "DA", "INN", "INP", "TAIL", "VDD")
INNER = ["X", "DA", "TAIL", "PB", "Z"]
TRACK_PITCH = 1400
GAP = 2500
CHANNEL = 17000
UPPER = 4000


def place(cells):
    """Lower left corner of each cell's box, in nm.

    The NMOS bias mirror spans the bottom, under the channel of the metal 3 tracks. Above the
    channel stand, left to right, the input pair, the load, the second stage, the nulling resistor
    and the Miller capacitor, and the PMOS mirror spans the top above them.
    """
    size = {key: inst.box() for key, inst in cells.items()}
    row = [key for key in ROW if key in cells]
    unplaced = sorted(set(cells) - set(ROW) - {"bias_n", "bias_p"})
    if unplaced:
        raise FloorplanError(f"the floorplan has no place for {', '.join(unplaced)}")

    def put(key, x, y):
        box = size[key]
        cells[key].x, cells[key].y = x - box.x0, y - box.y0

    put("bias_n", 0, 0)
    bottom = size["bias_n"].height + CHANNEL
    x = 0
    for key in row:
        put(key, x, bottom)
        x += size[key].width + GAP
    top = bottom + max(size[key].height for key in row) + UPPER
    put("bias_p", 0, top)


ROW = ("pair", "load", "m6", "resistor", "capacitor")

