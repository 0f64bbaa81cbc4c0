from dataclasses import dataclass

from .geometry import Drawing, Rect, centred
from .generator import (BUS, BUS_FIRST, BUS_PITCH, GATE_BAR_HIGH, GATE_BAR_LOW, GATE_CONTACT_SHIFT, MCON,
                        PAD, STRIP_HALF, TAP_GAP, TAP_STRIP, VIA, UnitRow, row_unit_size, unit_device)
from .kit import ParameterError
from .params import check_keys, choice, count, header
from .rings import DEVICE_CLEARANCE, RingSpec, draw_ring, draw_tap_strip, ring_width_of


def interleave(counts):
    """Order of branch indices along a row, each branch spread evenly about the centre.

    Unit j of a branch of c units has the ideal slot (j + 1/2) N/c - 1/2. Slots are filled
    in order of ideal slot, and ties go to the lower branch in the left half and to the
    higher branch in the right half, so equal branches come out mirrored (ABBA, not ABAB).
    """
    total = sum(counts)
    centre = (total - 1) / 2
    wanted = []
    for branch, units in enumerate(counts):
        for j in range(units):
            ideal = (j + 0.5) * total / units - 0.5
            tie = branch if ideal <= centre else -branch
            wanted.append((ideal, tie, branch))
    return [branch for _, _, branch in sorted(wanted)]


@dataclass
class Unit:
    name: str
    branch: str        # branch name, or "" for a dummy
    x: int
    y: int
    row: int


@dataclass
class Mirror(UnitRow):
    name: str
    kit: object
    polarity: str
    w: int
    l: int
    fingers: int
    input_units: int
    output_units: list
    cascoded: list
    ring_width: int
    mid_ports: bool = False

    REQUIRED = ("primitive", "name", "kit", "polarity", "unit_w", "unit_l", "fingers",
                "input_units", "output_units")
    OPTIONAL = ("cascoded", "ring_width", "mid_ports")

    @classmethod
    def from_table(cls, table, where):
        check_keys(table, cls.REQUIRED, cls.OPTIONAL, where)
        name, kit = header(table, where)
        polarity = choice(table, "polarity", tuple(kit.mos), where)
        w, l = row_unit_size(table, polarity, kit, where)
        fingers = count(table, "fingers", where)
        # no input units: the mirror's diode stands elsewhere and IN is only the gate
        input_units = count(table, "input_units", where, minimum=0)
        outputs = table["output_units"]
        if not isinstance(outputs, list) or not outputs:
            raise ParameterError(f"{where}: 'output_units' must be a list of unit counts")
        output_units = [count({"output_units": v}, "output_units", where) for v in outputs]
        cascoded = table.get("cascoded", [False] * len(output_units))
        if (not isinstance(cascoded, list) or len(cascoded) != len(output_units)
                or not all(isinstance(c, bool) for c in cascoded)):
            raise ParameterError(f"{where}: 'cascoded' must be a list of true or false, one for each output")
        ring_width = ring_width_of(table, kit, where)
        # the cascodes' sources as ports, where a folded stage drains into them
        mid_ports = table.get("mid_ports", False)
        if not isinstance(mid_ports, bool):
            raise ParameterError(f"{where}: 'mid_ports' must be true or false")
        if mid_ports and not any(cascoded):
            raise ParameterError(f"{where}: 'mid_ports' needs a cascoded output")
        return cls(name, kit, polarity, w, l, fingers, input_units, output_units, cascoded, ring_width, mid_ports)

    # nets

    @property
    def rail(self):
        return "VSS" if self.polarity == "nmos" else "VDD"

    def outputs(self):
        return [f"OUT{k + 1}" for k in range(len(self.output_units))]

    def ports(self):
        ports = ["IN"] + self.outputs()
        if self.mid_ports:
            ports += [self.branch_drain(b) for b, c in zip(self.outputs(), self.cascoded) if c]
        if any(self.cascoded):
            ports.append("CASC")
        return ports + [self.rail]

    def branch_drain(self, branch):
        if branch == "IN":
            return "IN"
        k = self.outputs().index(branch)
        return f"MID{k + 1}" if self.cascoded[k] else branch

    def buses(self):
        plain = [b for b, c in zip(self.outputs(), self.cascoded) if not c]
        cascoded = [b for b, c in zip(self.outputs(), self.cascoded) if c]
        return ["IN", self.rail] + plain + [self.branch_drain(b) for b in cascoded] + cascoded

    # placement

    def bus_y(self):
        top = -self.w // 2 - BUS_FIRST
        return {net: top - i * BUS_PITCH for i, net in enumerate(self.buses())}

    def row_two_y(self):
        return min(self.bus_y().values()) - BUS_FIRST - self.w // 2

    def rows(self):
        names = ["IN"] + self.outputs()
        counts = [self.input_units] + self.output_units
        row_one = [""] + [names[i] for i in interleave(counts)] + [""]
        cascodes = [(n, c) for n, c, k in zip(self.outputs(), self.output_units, self.cascoded) if k]
        row_two = []
        if cascodes:
            row_two = [""] + [cascodes[i][0] for i in interleave([c for _, c in cascodes])] + [""]
        return row_one, row_two

    def units(self):
        row_one, row_two = self.rows()
        units = [Unit(f"row1_{i}", branch, i * self.pitch, 0, 1) for i, branch in enumerate(row_one)]
        if row_two:
            offset = self.row_two_offset(units, row_two)
            units += [Unit(f"row2_{i}", branch, offset + i * self.pitch, self.row_two_y(), 2)
                      for i, branch in enumerate(row_two)]
        return units

    def row_two_offset(self, row_one_units, row_two):
        """Shift of the cascode row that keeps its strips clear of the strips above.

        Strips of both rows run vertically in metal 1 through the bus channel, so two
        strips of different nets at one x would short wherever their spans overlap.
        """
        buses = self.bus_y()
        upper = [s for u in row_one_units for s in self.strips(u, buses)]
        centred = (len(row_one_units) - len(row_two)) * self.pitch // 2
        for step in range(0, 2 * self.pitch, 2 * self.kit.grid_nm):
            for offset in (centred + step, centred - step):
                lower = [s for i, b in enumerate(row_two)
                         for s in self.strips(Unit("", b, offset + i * self.pitch, self.row_two_y(), 2), buses)]
                if all(not clash(a, b) for a in upper for b in lower):
                    return offset
        raise ParameterError(f"{self.name}: no placement of the cascode row keeps its strips apart")

    def strips(self, unit, buses):
        """(x, low y, high y, net) of each vertical metal 1 strip of a unit, pads included."""
        half_w = self.w // 2
        result = []
        for x, net in self.column_nets(unit):
            if unit.row == 1:
                result.append((x, buses[net] - PAD // 2, unit.y - half_w + 100, net))
            elif unit.branch:
                result.append((x, unit.y + half_w - 100, buses[net] + PAD // 2, net))
            else:
                result.append((x, unit.y + half_w - 100, self.tap_two_y()[1], net))
        return result

    def column_nets(self, unit):
        columns = [unit.x + c for c in self.columns()]
        if not unit.branch:
            return [(x, self.rail) for x in columns]
        if unit.row == 1:
            nets = (self.rail, self.branch_drain(unit.branch))
        else:
            nets = (self.branch_drain(unit.branch), unit.branch)
        return [(x, nets[k % 2]) for k, x in enumerate(columns)]

    def tap_two_y(self):
        low = self.row_two_y() + self.w // 2 + TAP_GAP
        return low, low + TAP_STRIP

    # netlist

    def spice_context(self):
        model = self.kit.mos[self.polarity]["device"]
        devices = []
        for unit in self.units():
            for finger in range(self.fingers):
                if not unit.branch:
                    d = g = s = self.rail
                elif unit.row == 1:
                    d, g, s = self.branch_drain(unit.branch), "IN", self.rail
                else:
                    d, g, s = unit.branch, "CASC", self.branch_drain(unit.branch)
                devices.append({"name": f"{unit.name}_{finger}", "pins": [d, g, s, self.rail],
                                "model": model, "params": {"w": self.w / 1000, "l": self.l / 1000}})
        return {"cell": self.name, "ports": self.ports(), "devices": devices}

    # layout

    def drawing(self):
        drawing = Drawing(self.name)
        drawing.add_device(unit_device(self.kit, self.polarity, self.w, self.l, self.fingers))
        buses = self.bus_y()
        half_w = self.w // 2
        units = self.units()
        row_two_y = self.row_two_y()

        for unit in units:
            if unit.row == 1:
                drawing.place("unit", unit.name, unit.x, unit.y + GATE_CONTACT_SHIFT)
            else:
                drawing.place("unit", unit.name, unit.x, unit.y - GATE_CONTACT_SHIFT, 180)
            self._route_unit(drawing, unit, buses)

        for row in (1, 2):
            active = [u for u in units if u.row == row and u.branch]
            if not active:
                continue
            x0 = active[0].x + self.columns()[0] + 145
            x1 = active[-1].x + self.columns()[-1] - 145
            if row == 1:
                bar = Rect(x0, half_w + GATE_BAR_LOW, x1, half_w + GATE_BAR_HIGH)
            else:
                bar = Rect(x0, row_two_y - half_w - GATE_BAR_HIGH, x1, row_two_y - half_w - GATE_BAR_LOW)
            drawing.rect("metal1", bar)
            if row == 1:
                first_in = next((u for u in active if u.branch == "IN"), active[0])
                x = first_in.x + self.columns()[0] + self.column_pitch // 2
                mid = (bar.y0 + bar.y1) // 2
                drawing.rect("via1", centred(x, mid, VIA, VIA))
                drawing.rect("metal2", Rect(x - BUS // 2, buses["IN"], x + BUS // 2, bar.y1))
            else:
                drawing.label("CASC", "metal1", Rect(bar.x0, bar.y0, bar.x0 + 200, bar.y1))

        left = min(u.x for u in units) - self.diff_width // 2
        right = max(u.x for u in units) + self.diff_width // 2
        top = half_w + GATE_BAR_HIGH
        bottom = (row_two_y - half_w - GATE_BAR_HIGH) if any(self.cascoded) else min(buses.values()) - BUS // 2
        inner = Rect(left, bottom, right, top).grown(DEVICE_CLEARANCE)
        kind = "ptap" if self.polarity == "nmos" else "ntap"
        spec = RingSpec(kind, self.ring_width, self.rail)
        outer = draw_ring(drawing, inner, spec)
        strip = -half_w - TAP_GAP
        draw_tap_strip(drawing, strip - TAP_STRIP, strip, inner, spec)
        if any(self.cascoded):
            draw_tap_strip(drawing, *self.tap_two_y(), inner, spec)

        bus_left = min(u.x for u in units) - self.pitch // 2
        bus_right = max(u.x for u in units) + self.pitch // 2
        for net, y in buses.items():
            if net == self.rail:
                drawing.rect("metal2", Rect(outer.x0, y - BUS // 2, outer.x1, y + BUS // 2))
                ring_x = (outer.x0 + self.ring_width // 2, outer.x1 - self.ring_width // 2)
                for x in ring_x:
                    drawing.rect("via1", centred(x, y, VIA, VIA))
            else:
                drawing.rect("metal2", Rect(bus_left, y - BUS // 2, bus_right, y + BUS // 2))
            if net in self.ports():
                drawing.label(net, "metal2", Rect(bus_left, y - BUS // 2, bus_left + 200, y + BUS // 2))
        return drawing

    def _route_unit(self, drawing, unit, buses):
        half_w = self.w // 2
        for x, low, high, net in self.strips(unit, buses):
            drawing.rect("metal1", Rect(x - STRIP_HALF, low, x + STRIP_HALF, high))
            if unit.row == 2 and not unit.branch:
                tap = self.tap_two_y()
                drawing.rect("viali", centred(x, (tap[0] + tap[1]) // 2, MCON, MCON))
            else:
                drawing.rect("metal1", centred(x, buses[net], PAD, PAD))
                drawing.rect("via1", centred(x, buses[net], VIA, VIA))
        if not unit.branch:
            columns = [unit.x + c for c in self.columns()]
            x0, x1 = columns[0] - STRIP_HALF, columns[-1] + STRIP_HALF
            if unit.row == 1:
                short = Rect(x0, unit.y + half_w - 100, x1, unit.y + half_w + GATE_BAR_HIGH)
            else:
                short = Rect(x0, unit.y - half_w - GATE_BAR_HIGH, x1, unit.y - half_w + 100)
            drawing.rect("metal1", short)


def clash(a, b):
    """Two strips closer than the metal 1 rules allow.

    Strips of one net may share an x, but not stand slightly apart, because the
    notch between their pads would break the spacing rule as surely as another net.
    """
    xa, lowa, higha, neta = a
    xb, lowb, highb, netb = b
    if higha < lowb - 200 or highb < lowa - 200:
        return False
    if neta == netb and xa == xb:
        return False
    return abs(xa - xb) < PAD + 200
