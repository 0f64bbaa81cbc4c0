from dataclasses import dataclass

from .mirror import Mirror
from .opamp import PININFO, PORTS, load_cells, load_device
from .pair import Pair
from .params import check_keys, header
from .render import spice

# the cells in the netlist's order: bias, input pair, folds, load
CELLS = ("bias_n", "bias_p", "pair", "sink", "load")
DEVICES = ("diode_n", "diode_p")

# the cells that each key must name, and the nets of their ports in port order
SHAPES = {
    "bias_n": (Mirror, "nmos", ["IBIAS", "PB", "VSS"]),
    "bias_p": (Mirror, "pmos", ["PB", "TAIL", "NB", "VCN", "VDD"]),
    "pair": (Pair, "pmos", ["F2", "F1", "INN", "INP", "TAIL", "VDD"]),
    "sink": (Mirror, "nmos", ["NB", "D1", "OUT", "VCP", "F1", "F2", "VCN", "VSS"]),
    "load": (Mirror, "pmos", ["D1", "D1", "OUT", "VCP", "VDD"]),
}
COMMENTS = {
    "bias_n": "bias: IBIAS into the NMOS diode, twice IBIAS out to the PMOS diode PB",
    "bias_p": "the tail, the sinks' diode NB and the NMOS cascode bias diode",
    "pair": "input pair: A on INN folds into F2 on the output's side, B on INP into F1",
    "sink": "sinks under the folds F1 and F2, cascoded by VCN; a third output feeds the PMOS cascode bias",
    "load": "wide-swing PMOS cascode mirror: its gates on D1, its cascodes on VCP",
}
# (device, polarity, drain, gate, source) of each bias diode; diode_p is a stack of two
DIODES = {
    "diode_n": ("nmos", [("VCN", "VCN", "VSS")]),
    "diode_p": ("pmos", [("VCPM", "VCPM", "VDD"), ("VCP", "VCP", "VCPM")]),
}
DIODE_COMMENTS = {
    "diode_n": "NMOS cascode bias: VCN one diode above VSS",
    "diode_p": "PMOS cascode bias: VCP two diodes below VDD",
}


@dataclass
class FoldedOpAmp:
    """The folded-cascode op-amp, as a schematic."""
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
        devices = {key: load_device(table, key, kit, DIODES[key][0], where) for key in DEVICES}
        return cls(name, kit, dict(table["cells"]), devices, where, parts)

    def ports(self):
        return [name for name, _ in PORTS]

    def subcircuits(self):
        return [spice(self.parts[key], f"designs/{self.cells[key]}.toml") for key in CELLS]

    def lines(self):
        out = [f".subckt {self.name} {' '.join(self.ports())}"]
        out.append("*.PININFO " + " ".join(f"{name}:{PININFO[direction]}" for name, direction in PORTS))
        for key in CELLS:
            out.append(f"* {COMMENTS[key]}")
            out.append(f"X{key} {' '.join(SHAPES[key][2])} {self.cells[key]}")
        for key in DEVICES:
            out.append(f"* {DIODE_COMMENTS[key]}")
            polarity, stack = DIODES[key]
            device = self.devices[key]
            model = self.kit.mos[polarity]["device"]
            body = "VSS" if polarity == "nmos" else "VDD"
            for level, (drain, gate, source) in enumerate(stack):
                for finger in range(device.fingers):
                    out.append(f"X{key}_{level}_{finger} {drain} {gate} {source} {body} {model} "
                               f"w={device.w:g} l={device.l:g}")
        out.append(f".ends {self.name}")
        return out

    def netlist(self):
        header_line = f"* {self.name}, written by petrel from {self.source}"
        return "\n".join([header_line] + self.subcircuits() + self.lines()) + "\n"
