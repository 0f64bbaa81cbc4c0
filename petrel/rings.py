from dataclasses import dataclass

from .generator import (BUS, BUS_FIRST, BUS_PITCH, GATE_BAR_HIGH, GATE_BAR_LOW, GATE_CONTACT_SHIFT, PAD,
                        STRIP_HALF, VIA, columns, unit_device, unit_size)
from .geometry import Drawing, Rect, centred
from .kit import ParameterError
from .params import check_keys, choice, count, header, length_nm

# layer names of Magic's sky130 technology
TAP = {
    "ptap": {"diffusion": "mvpsd", "contact": "mvpsc"},
    "ntap": {"diffusion": "mvnsd", "contact": "mvnsc"},
}

# thick-oxide rules in nm, from the kit's design rules
CONTACT_INSET = 120      # tap enclosure of licon
LI_INSET = 40            # li1 enclosure of licon is 80 in one direction
MCON_INSET = 150
METAL1_INSET = 90
WELL_ENCLOSURE = 400     # n-well around hv n+ tap (0.33) and hv p+ diffusion (0.33), rounded up
RING_WIDTH_MIN = 600
DEFAULT_RING_WIDTH = 800
DEVICE_CLEARANCE = 1000  # ring to any device diffusion, above the hv diffusion-to-tap rule


@dataclass
class RingSpec:
    kind: str
    width: int
    net: str


def ring_width_of(table, kit, where):
    """The optional ring_width of a primitive that draws its own ring, in nm."""
    if "ring_width" not in table:
        return DEFAULT_RING_WIDTH
    return length_nm(table, "ring_width", RING_WIDTH_MIN, kit, where)


def ring_rects(inner, width):
    """Four rectangles of a closed ring of the given width around inner."""
    outer = inner.grown(width)
    return [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def draw_ring(drawing, inner, spec):
    """Tap ring around inner; with an n+ tap, the n-well that it ties."""
    layers = TAP[spec.kind]
    width = spec.width
    for piece in ring_rects(inner, width):
        drawing.rect(layers["diffusion"], piece)
    for inset, layer in ((CONTACT_INSET, layers["contact"]), (LI_INSET, "locali"),
                         (MCON_INSET, "viali"), (METAL1_INSET, "metal1")):
        for piece in ring_rects(inner.grown(inset), width - 2 * inset):
            drawing.rect(layer, piece)
    outer = inner.grown(width)
    if spec.kind == "ntap":
        drawing.rect("nwell", outer.grown(WELL_ENCLOSURE))
    return outer


def draw_tap_strip(drawing, y0, y1, inner, spec):
    """Horizontal tap across the inside of a ring, joined to it at both ends."""
    layers = TAP[spec.kind]
    x0, x1 = inner.x0 - spec.width // 2, inner.x1 + spec.width // 2
    drawing.rect(layers["diffusion"], Rect(x0, y0, x1, y1))
    drawing.rect(layers["contact"], Rect(x0, y0 + CONTACT_INSET, x1, y1 - CONTACT_INSET))
    drawing.rect("locali", Rect(x0, y0 + LI_INSET, x1, y1 - LI_INSET))


POLARITY = {"ptap": "nmos", "ntap": "pmos"}
DEVICE_KEYS = ("w", "l", "fingers")


@dataclass
class Enclosed:
    """One transistor inside a ring, its body on the ring's net."""
    polarity: str
    w: int
    l: int
    fingers: int

    @property
    def half_w(self):
        return self.w // 2

    def bus_y(self):
        source = -self.half_w - BUS_FIRST
        return {"S": source, "D": source - BUS_PITCH, "rail": source - 2 * BUS_PITCH}

    def column_nets(self):
        return [(x, "SD"[k % 2]) for k, x in enumerate(columns(self.l, self.fingers))]

    def extent(self):
        """Box of the device and its wiring about its centre.

        The source and drain buses reach past the diffusion, so they set the width. The rail
        bus counts in height only, since it crosses the ring.
        """
        reach = columns(self.l, self.fingers)[-1] + PAD // 2
        return Rect(-reach, self.bus_y()["rail"] - BUS // 2, reach, self.half_w + GATE_BAR_HIGH)


@dataclass
class Ring:
    name: str
    kit: object
    spec: RingSpec
    inner_w: int
    inner_h: int
    device: Enclosed | None = None

    REQUIRED = ("primitive", "name", "kit", "kind", "inner_width", "inner_height", "ring_width", "net")
    OPTIONAL = ("device",)

    @classmethod
    def from_table(cls, table, where):
        check_keys(table, cls.REQUIRED, cls.OPTIONAL, where)
        name, kit = header(table, where)
        kind = choice(table, "kind", tuple(TAP), where)
        width = length_nm(table, "ring_width", RING_WIDTH_MIN, kit, where)
        inner_w = length_nm(table, "inner_width", 2 * DEVICE_CLEARANCE, kit, where)
        inner_h = length_nm(table, "inner_height", 2 * DEVICE_CLEARANCE, kit, where)
        net = table["net"]
        if not isinstance(net, str) or not net.isidentifier():
            raise ParameterError(f"{where}: 'net' must be a net name, not {net!r}")
        net = net.upper()
        if net in ("D", "G", "S"):
            raise ParameterError(f"{where}: 'net' must not be {net}, a terminal of the enclosed device")
        ring = cls(name, kit, RingSpec(kind, width, net), inner_w, inner_h)
        if "device" in table:
            ring.device = cls.device_from(table["device"], POLARITY[kind], kit, f"{where}: device")
            ring.check_fit(where)
        return ring

    @staticmethod
    def device_from(table, polarity, kit, where):
        if not isinstance(table, dict):
            raise ParameterError(f"{where}: must be a table of {', '.join(DEVICE_KEYS)}")
        check_keys(table, DEVICE_KEYS, (), where)
        w, l = unit_size(table, "w", "l", polarity, kit, where)
        return Enclosed(polarity, w, l, count(table, "fingers", where))

    def check_fit(self, where):
        extent = self.device.extent()
        for key, inner, size in (("inner_width", self.inner_w, extent.width),
                                 ("inner_height", self.inner_h, extent.height)):
            needed = size + 2 * DEVICE_CLEARANCE
            if inner < needed:
                raise ParameterError(
                    f"{where}: '{key}' = {inner / 1000:g} um is below {needed / 1000:g} um, "
                    "the room that the enclosed device and its wiring need")

    def ports(self):
        if self.device:
            return ["D", "G", "S", self.spec.net]
        return [self.spec.net]

    def drawing(self):
        drawing = Drawing(self.name)
        inner = Rect(0, 0, self.inner_w, self.inner_h)
        outer = draw_ring(drawing, inner, self.spec)
        if self.device:
            self._draw_device(drawing, inner, outer)
        else:
            x = inner.x0 - self.spec.width // 2
            drawing.label(self.spec.net, "metal1", Rect(x - 100, inner.y0, x + 100, inner.y0 + 200))
        return drawing

    def _draw_device(self, drawing, inner, outer):
        device = self.device
        extent = device.extent()
        x0 = (inner.x0 + inner.x1) // 2 - (extent.x0 + extent.x1) // 2
        y0 = (inner.y0 + inner.y1) // 2 - (extent.y0 + extent.y1) // 2
        x0 -= x0 % self.kit.grid_nm
        y0 -= y0 % self.kit.grid_nm
        drawing.add_device(unit_device(self.kit, device.polarity, device.w, device.l, device.fingers))
        drawing.place("unit", "device", x0, y0 + GATE_CONTACT_SHIFT)

        buses = {net: y0 + y for net, y in device.bus_y().items()}
        first, *_, last = [x0 + x for x in columns(device.l, device.fingers)]
        top = y0 + device.half_w
        bar = Rect(first + 145, top + GATE_BAR_LOW, last - 145, top + GATE_BAR_HIGH)
        drawing.rect("metal1", bar)
        for x, net in device.column_nets():
            x += x0
            low = buses[net] - PAD // 2
            drawing.rect("metal1", Rect(x - STRIP_HALF, low, x + STRIP_HALF, y0 - device.half_w + 100))
            drawing.rect("metal1", centred(x, buses[net], PAD, PAD))
            drawing.rect("via1", centred(x, buses[net], VIA, VIA))
        left, right = first - PAD // 2, last + PAD // 2
        for net in ("S", "D"):
            drawing.rect("metal2", Rect(left, buses[net] - BUS // 2, right, buses[net] + BUS // 2))

        # rail bus, tied to the ring by a via on each side
        rail = buses["rail"]
        drawing.rect("metal2", Rect(outer.x0, rail - BUS // 2, outer.x1, rail + BUS // 2))
        for x in (outer.x0 + self.spec.width // 2, outer.x1 - self.spec.width // 2):
            drawing.rect("via1", centred(x, rail, VIA, VIA))

        drawing.label("D", "metal2", Rect(left, buses["D"] - BUS // 2, left + 200, buses["D"] + BUS // 2))
        drawing.label("G", "metal1", Rect(bar.x0, bar.y0, bar.x0 + 200, bar.y1))
        drawing.label("S", "metal2", Rect(left, buses["S"] - BUS // 2, left + 200, buses["S"] + BUS // 2))
        drawing.label(self.spec.net, "metal2", Rect(left, rail - BUS // 2, left + 200, rail + BUS // 2))

    def spice_context(self):
        devices = []
        if self.device:
            device = self.device
            model = self.kit.mos[device.polarity]["device"]
            devices = [{"name": f"device_{finger}", "pins": ["D", "G", "S", self.spec.net],
                        "model": model, "params": {"w": device.w / 1000, "l": device.l / 1000}}
                       for finger in range(device.fingers)]
        return {"cell": self.name, "ports": self.ports(), "devices": devices}


def device_ring(name, kit, polarity, w, l, fingers):
    """One transistor of a block that no primitive holds, alone in a ring on its rail; sizes in um."""
    device = Enclosed(polarity, round(w * 1000), round(l * 1000), fingers)
    extent = device.extent()
    step = 2 * kit.grid_nm
    inner = [-(-(side + 2 * DEVICE_CLEARANCE) // step) * step for side in (extent.width, extent.height)]
    kind, net = ("ptap", "VSS") if polarity == "nmos" else ("ntap", "VDD")
    return Ring(name, kit, RingSpec(kind, DEFAULT_RING_WIDTH, net), inner[0], inner[1], device)
