from dataclasses import dataclass

from .geometry import Drawing, Rect
from .kit import ParameterError
from .params import check_keys, choice, header, length_nm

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
DEVICE_CLEARANCE = 1000  # ring to any device diffusion, above the hv diffusion-to-tap rule


@dataclass
class RingSpec:
    kind: str
    width: int
    net: str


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


@dataclass
class Ring:
    name: str
    kit: object
    spec: RingSpec
    inner_w: int
    inner_h: int

    REQUIRED = ("primitive", "name", "kit", "kind", "inner_width", "inner_height", "ring_width", "net")

    @classmethod
    def from_table(cls, table, where):
        check_keys(table, cls.REQUIRED, (), where)
        name, kit = header(table, where)
        kind = choice(table, "kind", tuple(TAP), where)
        width = length_nm(table, "ring_width", RING_WIDTH_MIN, kit, where)
        inner_w = length_nm(table, "inner_width", 2 * DEVICE_CLEARANCE, kit, where)
        inner_h = length_nm(table, "inner_height", 2 * DEVICE_CLEARANCE, kit, where)
        net = table["net"]
        if not isinstance(net, str) or not net.isidentifier():
            raise ParameterError(f"{where}: 'net' must be a net name, not {net!r}")
        return cls(name, kit, RingSpec(kind, width, net.upper()), inner_w, inner_h)

    def ports(self):
        return [self.spec.net]

    def drawing(self):
        drawing = Drawing(self.name)
        inner = Rect(0, 0, self.inner_w, self.inner_h)
        draw_ring(drawing, inner, self.spec)
        x = inner.x0 - self.spec.width // 2
        drawing.label(self.spec.net, "metal1", Rect(x - 100, inner.y0, x + 100, inner.y0 + 200))
        return drawing

    def spice_context(self):
        return {"cell": self.name, "ports": self.ports(), "devices": []}

