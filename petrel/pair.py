from dataclasses import dataclass

from .generator import (BUS, BUS_FIRST, BUS_PITCH, GATE_BAR_HIGH, GATE_BAR_LOW, GATE_CONTACT_SHIFT, MCON, PAD,
                        STRIP_HALF, TAP_GAP, TAP_STRIP, VIA, UnitRow, row_unit_size, unit_device)
from .geometry import Drawing, Rect, centred
from .kit import ParameterError
from .params import check_keys, choice, count, header
from .rings import DEVICE_CLEARANCE, WELL_ENCLOSURE, RingSpec, draw_ring, draw_tap_strip, ring_width_of

ARRANGEMENTS = ("interdigitated", "common_centroid", "centred")

GATE_BUS_GAP = 800       # top of the gate bar to the centre of the first gate bus
DUMMY_ROW_GAP = 600      # last gate bus pad to the diffusion of a dummy row
LINK_GAP = 1000          # diffusion edge of the end units to the first link
LINK_PITCH = 1000
WELL_GAP = 2500          # n-well to n-well between islands (hvnwell.8 asks 2.0 um)
LABEL = 200


@dataclass
class Unit:
    name: str
    side: str      # "A", "B", or "" for a dummy
    x: int
    y: int         # centre of the diffusion
    row: int       # 0 for a dummy row, 1 for a row with gate contacts on top, 2 for a row turned 180 degrees
    body: str      # net of the unit's body, and of everything of a dummy


def alternate(units):
    """ABAB..., the interdigitated order."""
    return ["A", "B"] * units


def centroid_rows(units):
    """ABBA... over BAAB..., units per side in two rows."""
    top = [("A", "B", "B", "A")[k % 4] for k in range(units)]
    return top, ["B" if side == "A" else "A" for side in top]


@dataclass
class Pair(UnitRow):
    name: str
    kit: object
    polarity: str
    arrangement: str
    w: int
    l: int
    fingers: int
    units_a: int
    units_b: int
    ring_width: int

    REQUIRED = ("primitive", "name", "kit", "polarity", "arrangement", "unit_w", "unit_l", "fingers")
    OPTIONAL = ("units", "units_a", "units_b", "ring_width")

    @classmethod
    def from_table(cls, table, where):
        check_keys(table, cls.REQUIRED, cls.OPTIONAL, where)
        name, kit = header(table, where)
        polarity = choice(table, "polarity", tuple(kit.mos), where)
        arrangement = choice(table, "arrangement", ARRANGEMENTS, where)
        w, l = row_unit_size(table, polarity, kit, where)
        fingers = count(table, "fingers", where)
        if arrangement == "centred":
            for key in ("units_a", "units_b"):
                if key not in table:
                    raise ParameterError(f"{where}: missing key '{key}', which a centred pair needs")
            if "units" in table:
                raise ParameterError(f"{where}: 'units' is for equal sides; a centred pair has units_a and units_b")
            if polarity != "pmos":
                raise ParameterError(
                    f"{where}: a centred pair puts each side in an n-well of its own, so it must be pmos")
            units_a, units_b = count(table, "units_a", where), count(table, "units_b", where)
            if units_a % 2:
                raise ParameterError(
                    f"{where}: 'units_a' = {units_a} must be even, half on each side of B")
        else:
            for key in ("units_a", "units_b"):
                if key in table:
                    raise ParameterError(f"{where}: '{key}' is only for a centred pair; use 'units'")
            if "units" not in table:
                raise ParameterError(f"{where}: missing key 'units'")
            units_a = units_b = count(table, "units", where)
            if arrangement == "common_centroid" and units_a % 2:
                raise ParameterError(
                    f"{where}: 'units' = {units_a} must be even for a common-centroid pair, "
                    "half of each side in each row")
        ring_width = ring_width_of(table, kit, where)
        return cls(name, kit, polarity, arrangement, w, l, fingers, units_a, units_b, ring_width)

    # nets

    @property
    def own_wells(self):
        return self.arrangement == "centred"

    @property
    def rail(self):
        return "VSS" if self.polarity == "nmos" else "VDD"

    def ports(self):
        if self.own_wells:
            return ["DA", "DB", "GA", "GB", "SA", "SB"]
        return ["DA", "DB", "GA", "GB", "S", self.rail]

    def source(self, side):
        return f"S{side}" if self.own_wells else "S"

    # geometry

    def channel(self):
        """Buses below the first row, top to bottom."""
        if self.arrangement == "common_centroid":
            # first row: DA, DB, S from the row; second row: DB, DA, S from its row, S shared
            return ["DA1", "DB1", "S", "DA2", "DB2"]
        if self.own_wells:
            return ["DA", "DB", "SA", "SB"]
        return ["DA", "DB", "S"]

    def channel_y(self):
        top = -self.half_w - BUS_FIRST
        return {net: top - k * BUS_PITCH for k, net in enumerate(self.channel())}

    def row_two_y(self):
        return min(self.channel_y().values()) - BUS_FIRST - self.half_w

    def gate_y(self):
        """Gate buses: above the first row GA then GB, below the second row GB then GA."""
        above = self.half_w + GATE_BAR_HIGH + GATE_BUS_GAP
        result = {"GA1": above, "GB1": above + BUS_PITCH}
        if self.arrangement == "common_centroid":
            below = self.row_two_y() - self.half_w - GATE_BAR_HIGH - GATE_BUS_GAP
            result.update({"GB2": below, "GA2": below - BUS_PITCH})
        return result

    def dummy_row_y(self):
        """Centres of the dummy rows above the first row and below the second."""
        gates = self.gate_y()
        reach = PAD // 2 + DUMMY_ROW_GAP + self.half_w
        return gates["GB1"] + reach, gates["GA2"] - reach

    def slots(self):
        """Sides along the first row, "" for a dummy and "|" between two n-well islands."""
        if self.arrangement == "interdigitated":
            return [""] + alternate(self.units_a) + [""]
        if self.arrangement == "common_centroid":
            return [""] + centroid_rows(self.units_a)[0] + [""]
        half = ["A"] * (self.units_a // 2)
        return [""] + half + ["", "|", ""] + ["B"] * self.units_b + ["", "|", ""] + half + [""]

    def island_step(self):
        """Centre to centre of the two units on either side of a well break."""
        return self.diff_width + 2 * (DEVICE_CLEARANCE + self.ring_width + WELL_ENCLOSURE) + WELL_GAP

    def xs(self):
        """x of each unit of the first row, and the islands as lists of unit indices."""
        xs, islands, x = [], [[]], 0
        for slot in self.slots():
            if slot == "|":
                islands.append([])
                x += self.island_step() - self.pitch
                continue
            islands[-1].append(len(xs))
            xs.append(x)
            x += self.pitch
        return xs, islands

    def units(self):
        xs, islands = self.xs()
        sides = [slot for slot in self.slots() if slot != "|"]
        body = {}
        for island in islands:
            active = {sides[i] for i in island} - {""}
            net = self.source(active.pop()) if self.own_wells else self.rail
            body.update({i: net for i in island})
        units = [Unit(f"row1_{i}", side, x, 0, 1, body[i]) for i, (side, x) in enumerate(zip(sides, xs))]
        if self.arrangement == "common_centroid":
            second = [""] + centroid_rows(self.units_a)[1] + [""]
            y = self.row_two_y()
            units += [Unit(f"row2_{i}", side, x, y, 2, self.rail) for i, (side, x) in enumerate(zip(second, xs))]
            top, bottom = self.dummy_row_y()
            units += [Unit(f"top_{i}", "", x, top, 0, self.rail) for i, x in enumerate(xs)]
            units += [Unit(f"bottom_{i}", "", x, bottom, 0, self.rail) for i, x in enumerate(xs)]
        return units

    def unit_table(self):
        """Gate centroid and area of each active unit, in um, for the gradient study."""
        area = self.w * self.l * self.fingers / 1e6
        return [(u.name, u.side, u.x / 1000, u.y / 1000, area) for u in self.units() if u.side]

    # netlist

    def spice_context(self):
        model = self.kit.mos[self.polarity]["device"]
        devices = []
        for unit in self.units():
            if unit.side:
                pins = [f"D{unit.side}", f"G{unit.side}", self.source(unit.side), unit.body]
            else:
                pins = [unit.body] * 4
            for finger in range(self.fingers):
                devices.append({"name": f"{unit.name}_{finger}", "pins": pins, "model": model,
                                "params": {"w": self.w / 1000, "l": self.l / 1000}})
        return {"cell": self.name, "ports": self.ports(), "devices": devices}

    # layout

    def bus_of(self, unit, net):
        """Name of the bus that a column or gate of a unit on net joins."""
        if self.arrangement == "common_centroid" and net in ("DA", "DB", "GA", "GB"):
            return f"{net}{unit.row}"
        if net.startswith("G"):
            return f"{net}1"
        return net

    def column_nets(self, unit):
        xs = [unit.x + c for c in self.columns()]
        if not unit.side:
            return [(x, unit.body) for x in xs]
        nets = (self.source(unit.side), f"D{unit.side}")
        if unit.row == 2:
            # turned through 180 degrees, the columns run the other way
            nets = nets if self.fingers % 2 == 0 else nets[::-1]
        return [(x, nets[k % 2]) for k, x in enumerate(xs)]

    def drawing(self):
        drawing = Drawing(self.name)
        drawing.add_device(unit_device(self.kit, self.polarity, self.w, self.l, self.fingers))
        units = self.units()
        buses = dict(self.channel_y())
        buses.update(self.gate_y())
        for unit in units:
            if unit.row == 2 or (unit.row == 0 and unit.y < 0):
                drawing.place("unit", unit.name, unit.x, unit.y - GATE_CONTACT_SHIFT, 180)
            else:
                drawing.place("unit", unit.name, unit.x, unit.y + GATE_CONTACT_SHIFT)

        extent = self.extent(units)
        if self.own_wells:
            inners = self.island_inners(units, extent)
        else:
            inners = [extent.grown(DEVICE_CLEARANCE)]
        kind = "ptap" if self.polarity == "nmos" else "ntap"
        nets = []
        for inner in inners:
            members = [u for u in units if inner.x0 < u.x < inner.x1]
            net = members[0].body
            nets.append(net)
            draw_ring(drawing, inner, RingSpec(kind, self.ring_width, net))
            draw_tap_strip(drawing, -self.half_w - TAP_GAP - TAP_STRIP, -self.half_w - TAP_GAP, inner,
                           RingSpec(kind, self.ring_width, net))
            if self.arrangement == "common_centroid":
                low = self.row_two_y() + self.half_w + TAP_GAP
                draw_tap_strip(drawing, low, low + TAP_STRIP, inner, RingSpec(kind, self.ring_width, net))
                self._tie_dummy_rows(drawing, units, inner)
            if self.own_wells:
                # the island's source bus meets its ring on both sides
                y = buses[net]
                for x in (inner.x0 - self.ring_width // 2, inner.x1 + self.ring_width // 2):
                    drawing.rect("via1", centred(x, y, VIA, VIA))
            else:
                x = inner.x0 - self.ring_width // 2
                drawing.label(net, "metal1", Rect(x - LABEL // 2, inner.y0, x + LABEL // 2, inner.y0 + LABEL))

        reach = {}
        for unit in units:
            for bus, x in self._route_unit(drawing, unit, buses):
                reach.setdefault(bus, []).append(x)
        if self.own_wells:
            for inner, net in zip(inners, nets):
                reach[net] += [inner.x0 - self.ring_width // 2, inner.x1 + self.ring_width // 2]
        if self.arrangement == "common_centroid":
            self._links(drawing, units, buses, reach)

        labelled = set()
        for bus, xs in reach.items():
            left, right = min(xs) - PAD // 2, max(xs) + PAD // 2
            y = buses[bus]
            drawing.rect("metal2", Rect(left, y - BUS // 2, right, y + BUS // 2))
            net = bus.rstrip("12")
            if net in self.ports() and net not in labelled:
                drawing.label(net, "metal2", Rect(left, y - BUS // 2, left + LABEL, y + BUS // 2))
                labelled.add(net)
        return drawing

    def extent(self, units):
        """Box of the units, their gate bars and all buses."""
        reach = self.diff_width // 2
        ys = [y for y in list(self.channel_y().values()) + list(self.gate_y().values())]
        low = min(ys) - PAD // 2
        high = max(ys) + PAD // 2
        for unit in units:
            if unit.row == 0:
                if unit.y > 0:
                    high = max(high, unit.y + self.half_w + GATE_BAR_HIGH)
                else:
                    low = min(low, unit.y - self.half_w - GATE_BAR_HIGH)
        left = min(u.x for u in units) - reach
        right = max(u.x for u in units) + reach
        if self.arrangement == "common_centroid":
            left -= LINK_GAP + LINK_PITCH + BUS // 2
            right += LINK_GAP + LINK_PITCH + BUS // 2
        return Rect(left, low, right, high)

    def island_inners(self, units, extent):
        xs, islands = self.xs()
        reach = self.diff_width // 2
        return [Rect(xs[island[0]] - reach, extent.y0, xs[island[-1]] + reach, extent.y1).grown(DEVICE_CLEARANCE)
                for island in islands]

    def _route_unit(self, drawing, unit, buses):
        """Strips, pads and vias of one unit; yields (bus, x) for each bus that it joins."""
        half_w = self.half_w
        xs = [unit.x + c for c in self.columns()]
        x0, x1 = xs[0] - STRIP_HALF, xs[-1] + STRIP_HALF
        if unit.row == 0:
            # a dummy row: one plate over columns and gate contacts, out to the ring
            if unit.y > 0:
                drawing.rect("metal1", Rect(x0, unit.y + half_w - 100, x1, unit.y + half_w + GATE_BAR_HIGH))
            else:
                drawing.rect("metal1", Rect(x0, unit.y - half_w - GATE_BAR_HIGH, x1, unit.y - half_w + 100))
            return
        top = unit.row == 1
        edge = unit.y - half_w + 100 if top else unit.y + half_w - 100
        tap = (-half_w - TAP_GAP - TAP_STRIP // 2) if top else (self.row_two_y() + half_w + TAP_GAP + TAP_STRIP // 2)
        if not unit.side:
            far = tap - TAP_STRIP // 2 if top else tap + TAP_STRIP // 2
            for x, _ in self.column_nets(unit):
                drawing.rect("metal1", Rect(x - STRIP_HALF, min(edge, far), x + STRIP_HALF, max(edge, far)))
                drawing.rect("viali", centred(x, tap, MCON, MCON))
            if top:
                drawing.rect("metal1", Rect(x0, unit.y + half_w - 100, x1, unit.y + half_w + GATE_BAR_HIGH))
            else:
                drawing.rect("metal1", Rect(x0, unit.y - half_w - GATE_BAR_HIGH, x1, unit.y - half_w + 100))
            return
        for x, net in self.column_nets(unit):
            bus = self.bus_of(unit, net)
            y = buses[bus]
            drawing.rect("metal1", Rect(x - STRIP_HALF, min(edge, y - PAD // 2), x + STRIP_HALF, max(edge, y + PAD // 2)))
            drawing.rect("metal1", centred(x, y, PAD, PAD))
            drawing.rect("via1", centred(x, y, VIA, VIA))
            yield bus, x
        # gate bar over the unit's gate contacts, and a riser to its gate bus
        first, last = xs[0] + 145, xs[-1] - 145
        if top:
            bar = Rect(first, unit.y + half_w + GATE_BAR_LOW, last, unit.y + half_w + GATE_BAR_HIGH)
        else:
            bar = Rect(first, unit.y - half_w - GATE_BAR_HIGH, last, unit.y - half_w - GATE_BAR_LOW)
        drawing.rect("metal1", bar)
        bus = self.bus_of(unit, f"G{unit.side}")
        y = buses[bus]
        drawing.rect("metal1", Rect(unit.x - STRIP_HALF, min(bar.y0, y), unit.x + STRIP_HALF, max(bar.y1, y)))
        drawing.rect("metal1", centred(unit.x, y, PAD, PAD))
        drawing.rect("via1", centred(unit.x, y, VIA, VIA))
        yield bus, unit.x

    def _tie_dummy_rows(self, drawing, units, inner):
        """The dummy rows' plates reach the ring's metal 1."""
        for unit in units:
            if unit.row != 0:
                continue
            xs = [unit.x + c for c in self.columns()]
            x0, x1 = xs[0] - STRIP_HALF, xs[-1] + STRIP_HALF
            if unit.y > 0:
                drawing.rect("metal1", Rect(x0, unit.y + self.half_w, x1, inner.y1 + self.ring_width // 2))
            else:
                drawing.rect("metal1", Rect(x0, inner.y0 - self.ring_width // 2, x1, unit.y - self.half_w))

    def _links(self, drawing, units, buses, reach):
        """Vertical metal 1 links join the buses of each net: A's on the left, B's on the right."""
        left = min(u.x for u in units) - self.diff_width // 2 - LINK_GAP
        right = max(u.x for u in units) + self.diff_width // 2 + LINK_GAP
        for net, x in (("DA", left), ("GA", left - LINK_PITCH), ("DB", right), ("GB", right + LINK_PITCH)):
            ends = [buses[f"{net}1"], buses[f"{net}2"]]
            drawing.rect("metal1", Rect(x - BUS // 2, min(ends) - PAD // 2, x + BUS // 2, max(ends) + PAD // 2))
            for bus, y in ((f"{net}1", ends[0]), (f"{net}2", ends[1])):
                drawing.rect("via1", centred(x, y, VIA, VIA))
                reach[bus].append(x)
