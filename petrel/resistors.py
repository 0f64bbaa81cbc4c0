from dataclasses import dataclass

from .geometry import Device, Drawing, Rect, centred
from .kit import ParameterError
from .params import check_keys, choice, count, header, length_nm
from .rings import DEVICE_CLEARANCE, RingSpec, draw_ring, ring_width_of

# geometry of the kit's res_xhigh_po generator in nm (guard ring off, full metal), about the unit's centre
UNIT_GAP = 480          # poly to poly between units: nitride poly cut 0.095 each side and 0.27 between
HEAD = 2080             # contact head past each end of the body
HEAD_METAL_LOW = 55     # head metal1 starts this far inside the body's end
HEAD_METAL_HIGH = 2050  # and ends this far past it
HEAD_METAL_INSET = 50   # head metal1 is the poly width less this on each side
MARKER_HALF_MIN = 635   # the generator's urpm is at least 1.27 um wide
MARKER_ENCLOSURE = 460  # and encloses the poly by at most this
MARKER_END = 200        # past the end of the poly
STRAP = 500             # height of a strap, at the outer end of the heads
LEAD = 1000             # port lead beyond the head
LABEL = 200

STRAPS = ("series", "parallel")


def device_name(kit, width):
    return kit.resistor["device"].format(width=f"{width // 1000}p{width % 1000 // 10:02d}")


@dataclass
class Unit:
    x: int
    low: str     # net of the bottom head
    high: str    # net of the top head

    @property
    def dummy(self):
        return self.low == self.high


@dataclass
class ResistorArray:
    name: str
    kit: object
    w: int
    l: int
    units: int
    strap: str
    ring_width: int

    REQUIRED = ("primitive", "name", "kit", "unit_w", "unit_l", "units", "strap")
    OPTIONAL = ("ring_width",)
    BODY = "SUB"

    @classmethod
    def from_table(cls, table, where):
        check_keys(table, cls.REQUIRED, cls.OPTIONAL, where)
        name, kit = header(table, where)
        rules = kit.resistor
        value = table["unit_w"]
        widths = [f"{w / 1000:g}" for w in rules["widths_nm"]]
        w = None
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            w = next((width for width in rules["widths_nm"] if abs(value * 1000 - width) < 1e-6), None)
        if w is None:
            raise ParameterError(
                f"{where}: 'unit_w' = {value!r} um is not a width of res_xhigh_po (offered: {', '.join(widths)} um)")
        l = length_nm(table, "unit_l", rules["l_min_nm"], kit, where)
        if l % (2 * kit.grid_nm):
            raise ParameterError(
                f"{where}: 'unit_l' must be a multiple of {2 * kit.grid_nm} nm, "
                "because the generator centres the resistor on the grid")
        units = count(table, "units", where)
        strap = choice(table, "strap", STRAPS, where)
        ring_width = ring_width_of(table, kit, where)
        return cls(name, kit, w, l, units, strap, ring_width)

    # nets

    def ports(self):
        return ["A", "B", self.BODY]

    def nodes(self):
        """Inner nodes between series units, from A towards B."""
        if self.strap == "parallel":
            return []
        return [f"N{k}" for k in range(1, self.units)]

    def row(self):
        """Units left to right, a dummy at each end tied to the body.

        In series, unit k of 1..n joins the next one at its top end when k is odd and at its
        bottom end when k is even, so that the chain runs up and down the row from A to B.
        """
        pitch = self.pitch
        row = [Unit(0, self.BODY, self.BODY)]
        chain = ["A"] + self.nodes() + ["B"]
        for k in range(1, self.units + 1):
            if self.strap == "parallel":
                low, high = "A", "B"
            elif k % 2:
                low, high = chain[k - 1], chain[k]
            else:
                low, high = chain[k], chain[k - 1]
            row.append(Unit(k * pitch, low, high))
        row.append(Unit((self.units + 1) * pitch, self.BODY, self.BODY))
        return row

    # geometry

    @property
    def pitch(self):
        return self.w + UNIT_GAP

    @property
    def head_half(self):
        return self.w // 2 - HEAD_METAL_INSET

    @property
    def marker_half(self):
        return max(MARKER_HALF_MIN, self.w // 2 + MARKER_ENCLOSURE)

    def head_band(self, end):
        """y range of the strap band at the top (+1) or bottom (-1) end."""
        outer = self.l // 2 + HEAD_METAL_HIGH
        band = (outer - STRAP, outer)
        return band if end > 0 else (-band[1], -band[0])

    def inner(self):
        row = self.row()
        reach_y = self.l // 2 + HEAD_METAL_HIGH + LEAD
        return Rect(row[0].x - self.marker_half, -reach_y,
                    row[-1].x + self.marker_half, reach_y).grown(DEVICE_CLEARANCE)

    # netlist

    def spice_context(self):
        model = device_name(self.kit, self.w)
        devices = []
        for k, unit in enumerate(self.row()):
            name = f"dummy_{'left' if k == 0 else 'right'}" if unit.dummy else f"unit_{k}"
            devices.append({"name": name, "pins": [unit.low, unit.high, self.BODY], "model": model,
                            "params": {"l": self.l / 1000}})
        return {"cell": self.name, "ports": self.ports(), "devices": devices}

    # layout

    def drawing(self):
        drawing = Drawing(self.name)
        drawing.add_device(Device("unit", f"sky130::{device_name(self.kit, self.w)}", {
            "w": self.w / 1000, "l": self.l / 1000, "nx": 1, "guard": 0, "full_metal": 1, "vias": 1}))
        row = self.row()
        for k, unit in enumerate(row):
            drawing.place("unit", f"unit_{k}", unit.x, 0)

        inner = self.inner()
        draw_ring(drawing, inner, RingSpec("ptap", self.ring_width, self.BODY))
        ring_metal = (inner.x0 - self.ring_width // 2, inner.x1 + self.ring_width // 2)
        labelled = set()
        for end in (-1, 1):
            y0, y1 = self.head_band(end)
            ends = [(unit.x, unit.high if end > 0 else unit.low) for unit in row]
            # dummies, out to the ring
            drawing.rect("metal1", Rect(ring_metal[0], y0, ends[0][0] + self.head_half, y1))
            drawing.rect("metal1", Rect(ends[-1][0] - self.head_half, y0, ring_metal[1], y1))
            active = ends[1:-1]
            if self.strap == "parallel":
                drawing.rect("metal1", Rect(active[0][0] - self.head_half, y0, active[-1][0] + self.head_half, y1))
                self._lead(drawing, active[0][0], end, active[0][1])
                continue
            for (x, net), (x_next, net_next) in zip(active, active[1:]):
                if net == net_next:
                    drawing.rect("metal1", Rect(x - self.head_half, y0, x_next + self.head_half, y1))
                    if net not in labelled:
                        drawing.label(net, "metal1", centred((x + x_next) // 2, (y0 + y1) // 2, LABEL, LABEL),
                                      port=False)
                        labelled.add(net)
            for x, net in active:
                if net in ("A", "B"):
                    self._lead(drawing, x, end, net)
        x = ring_metal[0]
        drawing.label(self.BODY, "metal1", Rect(x - LABEL // 2, inner.y0, x + LABEL // 2, inner.y0 + LABEL))
        return drawing

    def _lead(self, drawing, x, end, net):
        y0, y1 = self.head_band(end)
        outer = (y1 + LEAD) if end > 0 else (y0 - LEAD)
        lead = Rect(x - self.head_half, min(y0, outer), x + self.head_half, max(y1, outer))
        drawing.rect("metal1", lead)
        label_y = outer - end * LABEL // 2
        drawing.label(net, "metal1", centred(x, label_y, 2 * self.head_half, LABEL))
