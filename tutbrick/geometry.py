# Rectangles and shape lists

from dataclasses import dataclass, field

from . import tech


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not tech.whole(value):
                raise ValueError(f"rectangle {self} has {value!r}, which is not whole nanometres")
            if not tech.on_grid(value):
                raise ValueError(f"rectangle {self} is off the {tech.GRID} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center_x(self):
        return (self.x0 + self.x1) // 2

    @property
    def center_y(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: bool = True


@dataclass
class Shapes:
    """Painted rectangles by Magic layer name, and labels."""

    paints: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer, rect):
        self.paints.append((layer, rect))
        return rect

    def label(self, text, layer, rect, port=True):
        self.labels.append(Label(text, layer, rect, port))

    def add(self, other, dx=0, dy=0, labels=True):
        for layer, rect in other.paints:
            self.paints.append((layer, rect.moved(dx, dy)))
        if labels:
            for label in other.labels:
                self.labels.append(Label(label.text, label.layer, label.rect.moved(dx, dy), label.port))

    def bbox(self, layers=None):
        box = None
        for layer, rect in self.paints:
            if layers is not None and layer not in layers:
                continue
            box = rect if box is None else box.union(rect)
        if box is None:
            raise ValueError("no shapes")
        return box


def loop(outer, width):
    """Four rectangles that form a closed ring of the given width inside outer."""
    return [
        Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
        Rect(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width),
    ]


def square(x, y, side):
    """A square cut of the given side centred on (x, y)."""
    return Rect(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def contact(shapes, layer, cut, li=None, metal=None):
    """Paint a licon cut of layer with its li and mcon, and metal 1 where given.

    The li covers the cut and runs LI_ENCLOSE_LICON_END past both of its
    ends along y, unless li gives its own rectangle. Returns the metal 1.
    """
    shapes.paint(layer, cut)
    shapes.paint("locali", li or cut.grown(0, tech.LI_ENCLOSE_LICON_END))
    shapes.paint("viali", cut)
    if metal:
        shapes.paint("metal1", metal)
    return metal
