from dataclasses import dataclass

from .geometry import Device, Drawing, Rect
from .kit import ParameterError
from .params import check_keys, count, header, length_nm
from .rings import DEVICE_CLEARANCE, RingSpec, draw_ring, ring_width_of

# geometry of the kit's cap_mim_m3_1 generator in nm, for a square unit of side s about the cell's centre:
# the bottom plate (metal3) encloses the top plate (capm) by 0.2 um and reaches 1.66 um past its right
# edge, where a metal4 strip on via3 contacts it
PLATE_ENCLOSURE = 200
PLATE_RIGHT = 1660
TOP_INSET = 195          # top plate metal4 inside capm
STRIP_LOW = 1160         # bottom contact strip, from the right edge of capm
STRIP_HIGH = 1640
STRIP_END = 140          # the strip stops this far inside the plate's top and bottom edges
PLATE_GAP = 1200         # metal3 to metal3 between units (capm.2b)
BUS = 1000               # metal4 buses of the two plates, above and below the array
BUS_GAP = 1000           # plate edge to a bus
TOP_LINK = 2000          # width of the metal4 link between top plates of one column
SHIELD_MARGIN = 1000     # metal1 shield past the plates and buses
LABEL = 400


@dataclass
class Mim:
    name: str
    kit: object
    side: int
    columns: int
    rows: int
    ring_width: int

    REQUIRED = ("primitive", "name", "kit", "unit", "columns", "rows")
    OPTIONAL = ("ring_width",)

    @classmethod
    def from_table(cls, table, where):
        check_keys(table, cls.REQUIRED, cls.OPTIONAL, where)
        name, kit = header(table, where)
        rules = kit.mim
        side = length_nm(table, "unit", rules["kit_min_nm"], kit, where)
        if side < rules["min_nm"]:
            raise ParameterError(
                f"{where}: 'unit' = {side / 1000:g} um is below {rules['min_nm'] / 1000:g} um, the smallest "
                "unit whose bottom plate fringe stays a small enough share of its capacitance")
        if side > rules["max_nm"]:
            raise ParameterError(
                f"{where}: 'unit' = {side / 1000:g} um is above the kit's largest MiM unit of "
                f"{rules['max_nm'] / 1000:g} um")
        if side % (2 * kit.grid_nm):
            raise ParameterError(
                f"{where}: 'unit' must be a multiple of {2 * kit.grid_nm} nm, "
                "because the generator centres the unit on the grid")
        columns = count(table, "columns", where)
        rows = count(table, "rows", where)
        ring_width = ring_width_of(table, kit, where)
        return cls(name, kit, side, columns, rows, ring_width)

    def ports(self):
        return ["TOP", "BOT", "SHIELD", "SUB"]

    # geometry, about each unit's centre

    @property
    def plate_width(self):
        return self.side + PLATE_ENCLOSURE + PLATE_RIGHT

    @property
    def plate_height(self):
        return self.side + 2 * PLATE_ENCLOSURE

    @property
    def capm_x0(self):
        return -self.plate_width // 2 + PLATE_ENCLOSURE

    def centres(self):
        """Centres of the units, row by row from the bottom, left to right."""
        pitch_x = self.plate_width + PLATE_GAP
        pitch_y = self.plate_height + PLATE_GAP
        return [(c * pitch_x, r * pitch_y) for r in range(self.rows) for c in range(self.columns)]

    def top_x(self, x):
        """x range of the top plate's link in metal4, centred on the top plate."""
        centre = x + self.capm_x0 + self.side // 2
        return centre - TOP_LINK // 2, centre + TOP_LINK // 2

    def strip_x(self, x):
        right = x + self.capm_x0 + self.side
        return right + STRIP_LOW, right + STRIP_HIGH

    def array_box(self):
        xs = [x for x, _ in self.centres()]
        ys = [y for _, y in self.centres()]
        return Rect(min(xs) - self.plate_width // 2, min(ys) - self.plate_height // 2,
                    max(xs) + self.plate_width // 2, max(ys) + self.plate_height // 2)

    def buses(self):
        box = self.array_box()
        bottom = Rect(box.x0, box.y0 - BUS_GAP - BUS, box.x1, box.y0 - BUS_GAP)
        top = Rect(box.x0, box.y1 + BUS_GAP, box.x1, box.y1 + BUS_GAP + BUS)
        return top, bottom

    # netlist

    def spice_context(self):
        model = self.kit.mim["device"]
        size = self.side / 1000
        devices = [{"name": f"unit_{k}", "pins": ["TOP", "BOT"], "model": model, "params": {"w": size, "l": size}}
                   for k in range(len(self.centres()))]
        return {"cell": self.name, "ports": self.ports(), "devices": devices}

    # layout

    def drawing(self):
        drawing = Drawing(self.name)
        size = self.side / 1000
        drawing.add_device(Device("unit", f"sky130::{self.kit.mim['device']}", {"w": size, "l": size}))
        for k, (x, y) in enumerate(self.centres()):
            drawing.place("unit", f"unit_{k}", x, y)

        top_bus, bottom_bus = self.buses()
        drawing.rect("metal4", top_bus)
        drawing.rect("metal4", bottom_bus)
        half = self.plate_height // 2
        for x, _ in self.centres()[:self.columns]:
            # one column: top plates up to the top bus, bottom contacts down to the bottom bus
            x0, x1 = self.top_x(x)
            drawing.rect("metal4", Rect(x0, -half, x1, top_bus.y0 + 1))
            s0, s1 = self.strip_x(x)
            high = (self.rows - 1) * (self.plate_height + PLATE_GAP) + half - STRIP_END
            drawing.rect("metal4", Rect(s0, bottom_bus.y1 - 1, s1, high))

        shield = top_bus.union(bottom_bus).grown(SHIELD_MARGIN)
        drawing.rect("metal1", shield)
        inner = shield.grown(DEVICE_CLEARANCE)
        draw_ring(drawing, inner, RingSpec("ptap", self.ring_width, "SUB"))

        drawing.label("TOP", "metal4", Rect(top_bus.x0, top_bus.y0, top_bus.x0 + LABEL, top_bus.y1))
        drawing.label("BOT", "metal4", Rect(bottom_bus.x0, bottom_bus.y0, bottom_bus.x0 + LABEL, bottom_bus.y1))
        drawing.label("SHIELD", "metal1", Rect(shield.x0, shield.y0, shield.x0 + LABEL, shield.y0 + LABEL))
        x = inner.x0 - self.ring_width // 2
        drawing.label("SUB", "metal1", Rect(x - LABEL // 4, inner.y0, x + LABEL // 4, inner.y0 + LABEL))
        return drawing
