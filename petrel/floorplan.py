from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .geometry import Label, Rect, centred

# sky130 gds layers of the metals that a block routes on or steps around
METALS = {"metal1": (68, 20), "metal2": (69, 20), "metal3": (70, 20), "metal4": (71, 20)}
TEXTS = {(68, 5): "metal1", (69, 5): "metal2", (70, 5): "metal3", (71, 5): "metal4"}

# routing rules in nm, each above the kit's rule
SPACE = {"metal1": 200, "metal2": 200, "metal3": 350, "metal4": 350}
RULE = {"metal1": 140, "metal2": 140, "metal3": 300, "metal4": 300}   # the kit's spacing, notches included
WIRE = 500            # metal3 stubs and metal4 columns
TRACK = 600           # metal3 tracks
VIA1 = 260
VIA2 = 300
VIA3 = 360
JOG = 700             # via1 to via2, and via2 to via3, never stacked
M1_PAD = 500
V1_ENCLOSURE = 85
LANE_STEP = 100
CELL_GAP = 2500       # box to box, as n-well to n-well of two nets (hvnwell.8 asks 2.0 um)
DROP = 5000           # a pin this near its track drops to it in metal 3
LANE_REACH = 30000    # how far a column may stand from its pin


class FloorplanError(Exception):
    """A block that its floorplan cannot route. The message names the pin."""


@dataclass
class Instance:
    """A library cell placed in the block, its origin at (x, y) of the block."""
    name: str
    cell: str
    gds: Path
    x: int
    y: int
    nets: dict

    def read(self):
        layout = db.Layout()
        layout.read(str(self.gds))
        top = layout.cell(self.cell)
        if top is None:
            raise FloorplanError(f"{self.gds} has no cell {self.cell}")
        return layout, top

    def box(self):
        layout, top = self.read()
        b = top.bbox()
        return Rect(b.left + self.x, b.bottom + self.y, b.right + self.x, b.top + self.y)


@dataclass
class Pin:
    instance: str
    port: str
    net: str
    layer: str
    point: tuple          # label centre in the block
    polygon: db.Polygon   # the label's metal, in the block


@dataclass
class Route:
    """Shapes of one net drawn in the block; each (layer, Rect)."""
    net: str
    shapes: list = field(default_factory=list)


class Floorplan:
    """Library cells placed whole, with each port reached from a metal 3 track by a metal 4 column.

    Metal 3 and 4 belong to the block, except where a cell draws them (the MiM), and every
    shape is checked against the cells' metal and the other nets before it is kept.
    """

    def __init__(self, name, instances, tracks):
        self.name = name
        self.instances = instances
        self.tracks = tracks            # net -> y of its metal 3 track
        self.routes = {}
        self.foreign = {layer: db.Region() for layer in METALS}
        self.pins = []
        self._cache = {}
        self._check_apart()
        self._read_cells()

    def _check_apart(self):
        boxes = [(inst.name, inst.box()) for inst in self.instances]
        for k, (name, box) in enumerate(boxes):
            for other, box_other in boxes[k + 1:]:
                grown = box.grown(CELL_GAP - 1)
                if (grown.x0 < box_other.x1 and box_other.x0 < grown.x1
                        and grown.y0 < box_other.y1 and box_other.y0 < grown.y1):
                    raise FloorplanError(f"{name} and {other} stand less than {CELL_GAP / 1000:g} um apart")

    def _read_cells(self):
        for inst in self.instances:
            layout, top = inst.read()
            shift = db.Trans(inst.x, inst.y)
            metal = {}
            for name, (layer, datatype) in METALS.items():
                index = layout.find_layer(layer, datatype)
                region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
                metal[name] = region.merged().transformed(shift)
                self.foreign[name] += metal[name]
            for (layer, datatype), name in TEXTS.items():
                index = layout.find_layer(layer, datatype)
                if index is None:
                    continue
                for shape in top.shapes(index).each():
                    if not shape.is_text() or shape.text_string not in inst.nets:
                        continue
                    point = shift * db.Point(shape.text_pos.x, shape.text_pos.y)
                    owner = [p for p in metal[name].each() if p.inside(point) or _on_edge(p, point)]
                    if not owner:
                        raise FloorplanError(f"{inst.name}: label {shape.text_string} lies on no {name}")
                    self.pins.append(Pin(inst.name, shape.text_string, inst.nets[shape.text_string], name,
                                         (point.x, point.y), owner[0]))
            for port in inst.nets:
                if not any(p.instance == inst.name and p.port == port for p in self.pins):
                    raise FloorplanError(f"{inst.name}: port {port} of {inst.cell} has no label")

    # conflicts

    def others(self, net, layer):
        if (net, layer) in self._cache:
            return self._cache[net, layer]
        region = self.foreign[layer] - self.own_pins(net, layer)
        for other, route in self.routes.items():
            if other == net:
                continue
            for shape_layer, rect in route.shapes:
                if shape_layer == layer:
                    region.insert(_box(rect))
        self._cache[net, layer] = region
        return region

    def own_pins(self, net, layer):
        region = db.Region()
        for pin in self.pins:
            if pin.net == net and pin.layer == layer:
                region.insert(pin.polygon)
        return region

    def mine(self, net, layer):
        region = self.own_pins(net, layer)
        for shape_layer, rect in self.routes.get(net, Route(net)).shapes:
            if shape_layer == layer:
                region.insert(_box(rect))
        return region

    def clear(self, net, shapes):
        """No shape comes near another net, nor leaves a notch in its own net's metal."""
        for layer, rect in shapes:
            if layer not in METALS:
                continue
            box = _box(rect)
            if not (db.Region(box.enlarged(SPACE[layer], SPACE[layer])) & self.others(net, layer)).is_empty():
                return False
            rule = RULE[layer]
            window = db.Region(box.enlarged(4 * rule, 4 * rule))
            own = self.mine(net, layer) & window
            before = own.merged().space_check(rule).polygons()
            after = (own + db.Region(box)).merged().space_check(rule).polygons()
            if not ((after - before) & db.Region(box.enlarged(rule, rule))).is_empty():
                return False
        return True

    def add(self, net, shapes):
        self._cache.clear()
        self.routes.setdefault(net, Route(net)).shapes.extend(shapes)

    # one pin

    def reach(self, pin):
        """Shapes from a pin up to metal 4 and along a column to its net's track."""
        track = self.tracks[pin.net]
        px, py = pin.point
        for start in self._starts(pin, px, py):
            x, base = start
            if pin.layer != "metal4" and abs(py - track) < DROP:
                # a pin near its track reaches it in metal 3 alone
                drop = base + [("metal3", _column(x, py, track))]
                if self.clear(pin.net, drop):
                    return drop
            for lane in _lanes(x, pin.layer):
                column = _column(lane, py, track)
                shapes = list(base)
                if pin.layer != "metal4":
                    shapes += [("metal3", Rect(min(x, lane) - WIRE // 2, py - WIRE // 2,
                                               max(x, lane) + WIRE // 2, py + WIRE // 2)),
                               ("via3", centred(lane, py, VIA3, VIA3))]
                shapes += [("metal4", column), ("via3", centred(lane, track, VIA3, VIA3)),
                           ("metal3", centred(lane, track, WIRE + 200, TRACK))]
                if self.clear(pin.net, shapes):
                    return shapes
        raise FloorplanError(f"{pin.instance}.{pin.port} ({pin.net}) at ({px / 1000:g}, {py / 1000:g}) um "
                             "finds no free column to its track")

    def _starts(self, pin, px, py):
        """Where the pin's metal 3 begins: the via2 of a metal 2 pin, the jogged via2 of a metal 1 pin."""
        polygon = db.Region(pin.polygon)
        # a placed block's port is its metal 3 track, which the column's via3 lands on
        if pin.layer in ("metal3", "metal4"):
            for x in _along(px):
                if (db.Region(_box(centred(x, py, WIRE, WIRE))) - polygon).is_empty():
                    yield x, []
            return
        if pin.layer == "metal2":
            for x in _along(px):
                via = centred(x, py, VIA2, VIA2)
                if (db.Region(_box(via).enlarged(50, 50)) - polygon).is_empty():
                    yield x, [("via2", via)]
            return
        for x in _along(px, reach=300):
            for side in (1, -1):
                via1 = centred(x, py, VIA1, VIA1)
                pad = centred(x, py, M1_PAD, M1_PAD)
                if not (db.Region(_box(centred(x, py, 100, 100))) - polygon).is_empty():
                    continue
                x2 = x + side * JOG
                m2 = Rect(min(x, x2) - WIRE // 2, py - WIRE // 2, max(x, x2) + WIRE // 2, py + WIRE // 2)
                base = [("via1", via1), ("metal2", m2), ("via2", centred(x2, py, VIA2, VIA2))]
                # a narrow pin, such as a resistor's lead, gets a metal 1 pad around the via
                if not (db.Region(_box(via1).enlarged(V1_ENCLOSURE, V1_ENCLOSURE)) - polygon).is_empty():
                    base.insert(0, ("metal1", pad))
                if self.clear(pin.net, base):
                    yield x2, base

    def route(self):
        """Every pin to its net's track; the tracks are held across the block first, then cut to their use."""
        boxes = [inst.box() for inst in self.instances]
        left, right = min(b.x0 for b in boxes), max(b.x1 for b in boxes)
        for net, y in self.tracks.items():
            self.add(net, [("metal3", Rect(left, y - TRACK // 2, right, y + TRACK // 2))])
        pins = sorted(self.pins, key=lambda p: -abs(self.tracks[p.net] - p.point[1]))
        for pin in pins:
            self.add(pin.net, self.reach(pin))
        for net, y in self.tracks.items():
            shapes = self.routes[net].shapes
            shapes.remove(("metal3", Rect(left, y - TRACK // 2, right, y + TRACK // 2)))
            self._cache.clear()
            xs = [rect for layer, rect in shapes if layer == "metal3" and rect.y0 <= y <= rect.y1]
            if not xs:
                raise FloorplanError(f"net {net} has a track but no pin")
            track = Rect(min(r.x0 for r in xs), y - TRACK // 2, max(r.x1 for r in xs), y + TRACK // 2)
            if not self.clear(net, [("metal3", track)]):
                raise FloorplanError(f"the metal 3 track of {net} at y = {y / 1000:g} um comes too near another shape")
            self.add(net, [("metal3", track)])

    def drawing(self, ports, inner):
        """The routed block as Magic draws it: its cells, its wiring, and a label on the track of each
        port and of each inner net in inner that has one."""
        drawing = BlockDrawing(self.name, self.instances)
        for route in self.routes.values():
            for layer, rect in route.shapes:
                drawing.rect(layer, rect)
        for net in list(ports) + list(inner):
            if net not in self.tracks:
                continue
            track = self.track_rect(net)
            drawing.label(net, "metal3", Rect(track.x0, track.y0, track.x0 + 400, track.y1), port=net in ports)
        return drawing

    def track_rect(self, net):
        y = self.tracks[net]
        rects = [r for layer, r in self.routes[net].shapes if layer == "metal3" and r.y0 == y - TRACK // 2
                 and r.y1 == y + TRACK // 2]
        return max(rects, key=lambda r: r.width)


def _box(rect):
    return db.Box(rect.x0, rect.y0, rect.x1, rect.y1)


def _on_edge(polygon, point):
    return polygon.bbox().contains(point) and not (db.Region(polygon) & db.Region(
        db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()


def _along(x, reach=3000):
    """Points along a pin's metal, nearest to its label first."""
    yield x
    for step in range(LANE_STEP, reach + 1, LANE_STEP):
        yield x + step
        yield x - step


def _lanes(x, layer):
    """Candidate x of a column: a metal 3 or metal 4 pin's own start first; otherwise clear of the via2 below."""
    if layer in ("metal3", "metal4"):
        yield x
    if layer == "metal4":
        return
    for step in range(JOG, LANE_REACH + 1, LANE_STEP):
        yield x + step
        yield x - step


def _column(x, y, track):
    low, high = min(y, track), max(y, track)
    return Rect(x - WIRE // 2, low - WIRE // 2, x + WIRE // 2, high + WIRE // 2)


@dataclass
class BlockDrawing:
    """What the Magic script of a block draws: its cells, read from their GDS, and its own wiring."""
    cell: str
    instances: list
    paint: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def rect(self, layer, rect):
        self.paint.append((layer, rect))

    def label(self, text, layer, rect, port=True):
        number = sum(1 for label in self.labels if label.port) + 1 if port else 0
        self.labels.append(Label(text, layer, rect, number))

    def cells(self):
        return sorted({inst.cell for inst in self.instances})

    def reads(self):
        return sorted({str(inst.gds.resolve()) for inst in self.instances})
