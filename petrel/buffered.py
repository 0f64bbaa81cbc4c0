from dataclasses import dataclass
from pathlib import Path

from .floorplan import Floorplan, FloorplanError, Instance
from .kit import ParameterError
from .opamp import OpAmp
from .params import check_keys, header
from .tvc import Converter

ROOT = Path(__file__).resolve().parent.parent

# ports in subcircuit order with their direction; VSEN stays a port for test, under its 1 pF load limit
PORTS = (("VDD", "inout"), ("VDDA", "inout"), ("VSS", "inout"), ("VBUF", "output"), ("VRAMP", "output"),
         ("RST", "input"), ("VSEN", "output"))
PININFO = {"input": "I", "output": "O", "inout": "B"}

# the two signed-off cells, and the block that each key must name
PARTS = {"converter": (Converter, "converter"), "buffer": (OpAmp, "op-amp")}
PART_KEYS = ("cell", "nets")
COMMENTS = {
    "converter": "converter on VDD; IBIAS is its copy of I_r into the buffer's bias",
    "buffer": "buffer on VDDA in unity gain: VSEN into INP, OUT strapped to INN",
}


@dataclass
class Part:
    cell: str
    block: object
    nets: dict


@dataclass
class BufferedConverter:
    """The converter with the op-amp buffering Vsen in unity gain: two signed-off cells and their wiring."""
    name: str
    kit: object
    parts: dict
    source: str

    REQUIRED = ("block", "name", "kit") + tuple(PARTS)
    OPTIONAL = ()

    @classmethod
    def from_table(cls, table, where, load):
        """load reads a cell's parameter file; the loader passes its own, so that imports run one way."""
        check_keys(table, cls.REQUIRED, cls.OPTIONAL, where)
        name, kit = header(table, where)
        parts = {}
        for key, (kind, noun) in PARTS.items():
            entry = table[key]
            if not isinstance(entry, dict):
                raise ParameterError(f"{where}: '{key}' must be a table of {', '.join(PART_KEYS)}")
            check_keys(entry, PART_KEYS, (), f"{where}: {key}")
            cell = entry["cell"]
            if not isinstance(cell, str):
                raise ParameterError(f"{where}: {key}: 'cell' must name a cell, not {cell!r}")
            block = load(ROOT / "designs" / f"{cell}.toml")
            if not isinstance(block, kind):
                raise ParameterError(f"{where}: {key}: {cell} is not {'an' if noun[0] in 'aeiou' else 'a'} {noun}")
            nets = entry["nets"]
            if not isinstance(nets, dict) or sorted(nets) != sorted(block.ports()):
                raise ParameterError(f"{where}: {key}: 'nets' must give a net to each of {cell}'s ports "
                                     f"{' '.join(block.ports())}")
            for port, net in nets.items():
                if not isinstance(net, str) or not net.isidentifier():
                    raise ParameterError(f"{where}: {key}: port {port} must take a net name, not {net!r}")
            parts[key] = Part(cell, block, dict(nets))
        cls.check_wiring(parts, where)
        return cls(name, kit, parts, where)

    @staticmethod
    def check_wiring(parts, where):
        """Every port of the block is wired to a cell, and every inner net joins two ports at least."""
        uses = {}
        for part in parts.values():
            for net in part.nets.values():
                uses[net] = uses.get(net, 0) + 1
        ports = [name for name, _ in PORTS]
        unwired = [name for name in ports if name not in uses]
        if unwired:
            raise ParameterError(f"{where}: port {unwired[0]} reaches no cell")
        open_nets = sorted(net for net, count in uses.items() if count < 2 and net not in ports)
        if open_nets:
            raise ParameterError(f"{where}: inner net {open_nets[0]} reaches only one port")

    def ports(self):
        return [name for name, _ in PORTS]

    def subcircuits(self):
        texts = []
        for part in self.parts.values():
            texts += part.block.subcircuits() + ["\n".join(part.block.lines())]
        return texts

    def lines(self):
        out = [f".subckt {self.name} {' '.join(self.ports())}"]
        out.append("*.PININFO " + " ".join(f"{name}:{PININFO[direction]}" for name, direction in PORTS))
        for key, part in self.parts.items():
            out.append(f"* {COMMENTS[key]}")
            nets = [part.nets[port] for port in part.block.ports()]
            out.append(f"X{key} {' '.join(nets)} {part.cell}")
        out.append(f".ends {self.name}")
        return out

    def netlist(self):
        header_line = f"* {self.name}, written by petrel from {self.source}"
        return "\n".join([header_line] + self.subcircuits() + self.lines()) + "\n"

    # layout

    def subcells(self):
        """The two cells are built by their own parameter sets; the top adds none."""
        return []

    def instances(self, gds):
        """The two cells as they are, placed; gds is the folder of their GDS files."""
        found = {key: Instance(f"x{key}", part.cell, Path(gds) / f"{part.cell}.gds", 0, 0, dict(part.nets))
                 for key, part in self.parts.items()}
        place(found)
        return list(found.values())

    def floorplan(self, gds):
        plan = Floorplan(self.name, self.instances(gds), {})
        boxes = {inst.name: inst.box() for inst in plan.instances}
        low, high = boxes["xconverter"].y1, boxes["xbuffer"].y0
        nets = [net for net in TRACKS if any(pin.net == net for pin in plan.pins)]
        first = (low + high) // 2 - (len(nets) - 1) * TRACK_PITCH // 2
        plan.tracks = {net: first + k * TRACK_PITCH for k, net in enumerate(nets)}
        plan.route()
        return plan

    def drawing(self, gds):
        return self.floorplan(gds).drawing(self.ports(), INNER)


# metal 3 tracks in the channel between the two cells, in this order upwards
TRACKS = ("VSS", "VDD", "RST", "VRAMP", "VSEN", "IBIAS", "VBUF", "VDDA")
INNER = ["IBIAS"]
TRACK_PITCH = 1400
CHANNEL = 16000
# the buffer's ports lie along its left edge; this shift brings them over the converter's
SHIFT = 90000


def place(cells):
    """Lower left corner of each cell's box, in nm: the converter at the bottom, the channel of the
    metal 3 tracks above it, and the buffer above the channel, shifted right over the converter's ports."""
    unplaced = sorted(set(cells) - set(PARTS))
    if unplaced:
        raise FloorplanError(f"the floorplan has no place for {', '.join(unplaced)}")
    size = {key: inst.box() for key, inst in cells.items()}

    def put(key, x, y):
        box = size[key]
        cells[key].x, cells[key].y = x - box.x0, y - box.y0

    put("converter", 0, 0)
    put("buffer", SHIFT, size["converter"].height + CHANNEL)
