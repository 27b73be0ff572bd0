from collections import defaultdict
from dataclasses import dataclass, field

from trenza.geometry import Rect, bounding


@dataclass(frozen=True)
class Port:
    index: int
    use: str = "signal"            # signal, power, ground
    direction: str = "input"       # input, output, bidirectional
    abutment: bool = False


@dataclass(frozen=True)
class Label:
    layer: str
    rect: Rect
    text: str
    port: Port | None = None


@dataclass
class Layout:
    name: str
    tech: str = "sky130A"
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)
    source: object = None           # the file it was read from

    def __repr__(self):
        box = self.bbox
        size = f"{box.width / 200:g} x {box.height / 200:g} um" if box else "empty"
        count = sum(len(rects) for rects in self.shapes.values())
        return (f"Layout({self.name!r}, {size}, {count} rectangles on {len(self.shapes)} layers, "
                f"{len(self.labels)} labels)")

    def add(self, layer, rect):
        if rect.width <= 0 or rect.height <= 0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {rect}")
        self.shapes[layer].append(rect)
        return rect

    def label(self, layer, rect, text, port=None):
        self.labels.append(Label(layer, rect, text, port))

    @property
    def bbox(self):
        value = self.properties.get("FIXED_BBOX")
        if value:
            return Rect(*(int(number) for number in value.split()))
        return bounding(rect for rects in self.shapes.values() for rect in rects)

    def ports(self):
        found = {}
        for label in self.labels:
            if label.port is not None:
                found.setdefault(label.text, label)
        return sorted(found.values(), key=lambda label: label.port.index)

    def pin_labels(self, text):
        return [label for label in self.labels if label.text == text and label.port is not None]

    def write_mag(self, path, timestamp=0):
        from trenza.mag import write_mag
        return write_mag(self, path, timestamp)

    def retarget(self, template, fold=1, drive=None, match_rails=False):
        from trenza.retarget import retarget
        return retarget(self, template, fold, drive, match_rails)
