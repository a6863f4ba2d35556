# Signed-off cells

from dataclasses import dataclass, field

from . import xschem
from .geometry import Rect, Shapes
from .primitives.diffpair import DiffPair
from .primitives.guardring import GuardRing

RING_GAP = 600  # pair to ring, clear of the implant edges


@dataclass
class Cell:
    """A top cell for sign-off: flat shapes, pins, and the views it needs."""

    name: str
    pins: tuple
    shapes: Shapes
    blocks: list = field(default_factory=list)  # (instance, primitive, {pin: net})
    primitives: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def schematic(self):
        blocks = [(instance, f"{primitive.name}.sym", primitive.pins, nets)
                  for instance, primitive, nets in self.blocks]
        return xschem.schematic(self.pins, self.devices, blocks, "tutbrick.cells")

    def symbol(self):
        return xschem.symbol(self.pins, "tutbrick.cells")


def pair_in_ring(name, pair, kind):
    """A differential pair inside its guard ring, dummy gates tied to the ring."""
    shapes = Shapes()
    shapes.add(pair.shapes)
    inner = pair.shapes.bbox().grown(RING_GAP)
    ring = GuardRing(name=f"{name}_ring", kind=kind, inner=inner)
    shapes.add(ring.shapes)

    # tie the dummy gate pads to the ring in metal 1
    reach = ring.width // 2
    for side, metal in pair.ties:
        if side == "left":
            shapes.paint("metal1", Rect(inner.x0 - reach, metal.y0, metal.x1, metal.y1))
        else:
            shapes.paint("metal1", Rect(metal.x0, metal.y0, inner.x1 + reach, metal.y1))

    pins = ("da", "db", "ga", "gb", "s", ring.net)
    nets = {pin: pin for pin in pair.pins}
    nets["b"] = ring.net
    return Cell(name, pins, shapes, blocks=[("x1", pair, nets)], primitives=[pair, ring])


def ring_alone(name, kind, width_um, height_um):
    ring = GuardRing(name=name, kind=kind, inner=Rect(0, 0, int(width_um * 1000), int(height_um * 1000)))
    return Cell(name, ring.pins, ring.shapes, primitives=[ring])


def all_cells():
    """Every cell that signoff/chopamp.toml lists as drawn."""
    input_pair = DiffPair(name="input_pair_dp", flavour="nfet_01v8_lvt", w=5000, l=1000,
                          fingers=24, dummies=1, pattern="quad")
    pfet_pair = DiffPair(name="pfet_pair_dp", flavour="pfet_01v8_lvt", w=4000, l=1000,
                         fingers=8, dummies=1, pattern="abba")

    # smallest legal sizes of the two regular-Vt flavours, to hold the generator to its range
    nfet_min = DiffPair(name="pair_nfet_min_dp", flavour="nfet_01v8", w=1500, l=150,
                        fingers=8, dummies=2, pattern="quad")
    pfet_min = DiffPair(name="pair_pfet_min_dp", flavour="pfet_01v8", w=1500, l=150,
                        fingers=4, dummies=3, pattern="abba")
    return [
        pair_in_ring("input_pair", input_pair, "ptap"),
        pair_in_ring("pfet_pair", pfet_pair, "ntap"),
        ring_alone("ptap_ring", "ptap", 10, 8),
        ring_alone("ntap_ring", "ntap", 10, 8),
        pair_in_ring("pair_nfet_min", nfet_min, "ptap"),
        pair_in_ring("pair_pfet_min", pfet_min, "ntap"),
    ]
