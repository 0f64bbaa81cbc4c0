from dataclasses import dataclass
from pathlib import Path

from .kit import ParameterError
from .params import check_keys, header
from .render import spice
from .resistors import ResistorArray

ROOT = Path(__file__).resolve().parent.parent

CELLS = ("core_pair", "core_mirror", "outputs", "capacitor")
DEVICES = ("sensor", "reset", "bias_diode", "bias_sink", "startup_cap", "startup_discharge", "startup_inject")
DEVICE_KEYS = ("w", "l", "fingers")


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
        return ["VDD", "VSS", "VSEN", "VRAMP", "RST"]

    def subcircuits(self):
        """SPICE text of every primitive that the converter places, its R included."""
        texts = [spice(self.parts[key], f"designs/{self.cells[key]}.toml") for key in CELLS]
        texts.append(spice(self.resistor, self.source))
        return texts

    def lines(self):
        nmos = self.kit.mos["nmos"]["device"]
        pmos = self.kit.mos["pmos"]["device"]
        cells = self.cells
        out = [f".subckt {self.name} {' '.join(self.ports())}"]

        def device(prefix, d, g, s, b, model, key):
            size = self.devices[key]
            for finger in range(size.fingers):
                out.append(f"X{prefix}_{finger} {d} {g} {s} {b} {model} w={size.w:g} l={size.l:g}")

        out.append("* core: M1 against M2, the NMOS mirror M3 and M4, and R from VDD to VR")
        out.append(f"Xr VDD VR VSS {self.resistor.name}")
        out.append(f"Xcore NG PG PG PG VR VDD {cells['core_pair']}")
        out.append(f"Xmirror NG PG VSS {cells['core_mirror']}")
        out.append("* copies of I_r: M5 and M5C into the sensor, M7 and M7C into the ramp")
        out.append(f"Xcopies PG VSEN VRAMP VCASC VDD {cells['outputs']}")
        device("m6", "VSEN", "VSEN", "VSS", "VSS", nmos, "sensor")
        out.append("* ramp capacitor and its reset switch")
        out.append(f"Xcap VRAMP VSS VSS VSS {cells['capacitor']}")
        device("m8", "VRAMP", "RST", "VSS", "VSS", nmos, "reset")
        out.append("* cascode bias: two diodes under VDD, fed by a copy of I_r")
        device("mb1", "BIAS", "BIAS", "VDD", "VDD", pmos, "bias_diode")
        device("mb2", "VCASC", "VCASC", "BIAS", "VDD", pmos, "bias_diode")
        device("mb3", "VCASC", "NG", "VSS", "VSS", nmos, "bias_sink")
        out.append("* start-up: the supply ramp lifts SU through MS1, a PMOS used as a capacitor, and MS3")
        out.append("* pulls PG down until MS2 has drained SU, which leaves no current once the core runs")
        device("ms1", "VDD", "SU", "VDD", "VDD", pmos, "startup_cap")
        device("ms2", "SU", "SU", "VSS", "VSS", nmos, "startup_discharge")
        device("ms3", "PG", "SU", "VSS", "VSS", nmos, "startup_inject")
        out.append(f".ends {self.name}")
        return out

    def netlist(self):
        header_line = f"* {self.name}, written by petrel from {self.source}"
        return "\n".join([header_line] + self.subcircuits() + self.lines()) + "\n"
