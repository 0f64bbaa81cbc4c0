from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


def centred(x, y, w, h):
    return Rect(x - w // 2, y - h // 2, x + w - w // 2, y + h - h // 2)


def um(nm):
    """Magic box coordinate from nanometres."""
    return f"{nm / 1000:.3f}um"


@dataclass
class Device:
    """One kit device cell made by Magic's generator."""
    key: str
    generator: str
    params: dict


@dataclass
class Placement:
    device: str
    name: str
    x: int
    y: int
    rotation: int = 0


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int


@dataclass
class Drawing:
    """Everything the Magic script of one cell draws, in nanometres."""
    cell: str
    devices: dict = field(default_factory=dict)
    placements: list = field(default_factory=list)
    paint: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add_device(self, device):
        self.devices.setdefault(device.key, device)

    def place(self, device, name, x, y, rotation=0):
        self.placements.append(Placement(device, name, x, y, rotation))

    def rect(self, layer, rect):
        self.paint.append((layer, rect))

    def label(self, text, layer, rect, port=True):
        """A net name on metal; a port gets the next port number, an inner net none."""
        number = sum(1 for label in self.labels if label.port) + 1 if port else 0
        self.labels.append(Label(text, layer, rect, number))
