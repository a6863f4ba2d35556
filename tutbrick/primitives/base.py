# Primitive base and parameter checks

import re
from dataclasses import dataclass

from .. import magic, tech, xschem
from ..geometry import Rect

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
IDENTIFIER_FORM = "one or more ASCII letters, digits and underscores, not starting with a digit"

# A cell's name becomes file names with suffixes (NAME_ring.mag, NAME.symmetry.txt),
# and a 300-character name failed as "File name too long".
NAME_MAX = 64


class ParameterError(ValueError):
    """A primitive parameter outside the kit's or the generator's range."""


class PinError(LookupError):
    """A pin that a primitive does not have, or does not draw once."""


@dataclass(frozen=True)
class Pin:
    """A drawn pin: its name, its Magic layer and its rectangle in the primitive."""

    name: str
    layer: str
    rect: Rect


def shown(value):
    """A value as the caller wrote it, with its type."""
    return f"{value!r} ({type(value).__name__})"


def check_choice(name, value, choices):
    if not isinstance(value, str) or value not in choices:
        raise ParameterError(f"{name} = {shown(value)} is not legal: choose one of {', '.join(sorted(choices))}")


def check_name(name, value, pattern=IDENTIFIER, form=IDENTIFIER_FORM):
    """A cell, net or group name, matched whole against pattern."""
    if not isinstance(value, str) or not pattern.fullmatch(value):
        raise ParameterError(f"{name} = {shown(value)} is not legal; legal: {form}")
    if len(value) > NAME_MAX:
        raise ParameterError(f"{name} = {value[:20]!r}... is {len(value)} characters long; legal: {form}, "
                             f"at most {NAME_MAX} characters")


def check_unlike(name, value, others):
    """Refuse a name that differs from one of others only in case.

    LVS compares names without case, so two such names would be one net there.
    """
    for other in others:
        if other != value and other.lower() == value.lower():
            raise ParameterError(
                f"{name} {value!r} differs from {other!r} only in case; legal: names that differ in more than case, "
                "because LVS compares names without case")


def check_length(name, value, low, high, reason=""):
    legal = f"legal: {low / 1000:.3f} um to {high / 1000:.3f} um in {tech.GRID} nm steps{reason}"
    if not tech.whole(value):
        raise ParameterError(f"{name} = {shown(value)} is not legal: give whole nanometres as an int; {legal}")
    if not tech.on_grid(value):
        raise ParameterError(f"{name} = {value} nm is off the {tech.GRID} nm grid; {legal}")
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value} nm is out of range; {legal}")


def check_count(name, value, low, high, step=1, what=""):
    legal = f"legal: {'a multiple of ' + str(step) + ' ' if step > 1 else ''}from {low} to {high}{what}"
    if not tech.whole(value):
        raise ParameterError(f"{name} = {shown(value)} is not legal: give an int; {legal}")
    if not low <= value <= high or value % step:
        raise ParameterError(f"{name} = {value} is not legal; {legal}")


# Corners far from the origin are refused: Magic printed "Box out of bounds"
# and wrote an empty top cell at 1e30 nm, and wrote an empty file or crashed
# near 2^31 nm. Magic drew a ring correctly at 100 mm.
COORDINATE_MAX = 10_000_000


def check_box(name, value, low, high):
    """A box given as a Rect or as (x0, y0, x1, y1) in nm, each side at least low.

    high is the largest (width, height).
    """
    legal = (f"legal: (x0, y0, x1, y1) in whole nanometres on the {tech.GRID} nm grid, each corner within "
             f"{COORDINATE_MAX / 1e6:.0f} mm of the origin, each side at least {low / 1000:.3f} um, at most "
             f"{high[0] / 1000:.3f} um wide and {high[1] / 1000:.3f} um high")
    corners = (value.x0, value.y0, value.x1, value.y1) if isinstance(value, Rect) else value
    if not isinstance(corners, (tuple, list)) or len(corners) != 4:
        raise ParameterError(f"{name} = {shown(value)} is not legal; {legal}")
    for corner in corners:
        if not tech.whole(corner):
            raise ParameterError(f"{name} = {value!r} is not legal: {shown(corner)} is not whole nanometres; {legal}")
        if not tech.on_grid(corner):
            raise ParameterError(f"{name} = {value!r} is not legal: {corner} nm is off the {tech.GRID} nm grid; {legal}")
    x0, y0, x1, y1 = corners
    width, height = x1 - x0, y1 - y0
    if not (low <= width <= high[0] and low <= height <= high[1]):
        raise ParameterError(f"{name} = {value!r} is not legal: the box is {width} nm x {height} nm; {legal}")
    for corner in corners:
        if abs(corner) > COORDINATE_MAX:
            raise ParameterError(f"{name} = {value!r} is not legal: {corner} nm is too far from the origin; {legal}")
    return Rect(x0, y0, x1, y1)


class Primitive:
    """A drawn primitive: shapes, pins and schematic devices."""

    name = ""
    pins = ()

    def pin_records(self):
        """Every drawn pin as a Pin, in the order of pins."""
        ports = [label for label in self.shapes.labels if label.port]
        return [self.pin(name) for name in self.pins if any(label.text == name for label in ports)]

    def pin(self, name):
        """The drawn pin of this name, from its port label."""
        found = [Pin(label.text, label.layer, label.rect) for label in self.shapes.labels
                 if label.port and label.text == name]
        if len(found) == 1:
            return found[0]
        drawn = sorted({label.text for label in self.shapes.labels if label.port})
        if found:
            raise PinError(f"pin {name!r} of {self.name} is labelled {len(found)} times; a pin has one shape")
        if name in self.pins:
            raise PinError(f"pin {name!r} of {self.name} has no shape of its own; drawn pins: "
                           f"{', '.join(drawn)}")
        raise PinError(f"{self.name} has no pin {name!r}; its pins: {', '.join(self.pins)}")

    def generator(self):
        return f"tutbrick.primitives.{type(self).__name__}"

    def magic_tcl(self, mag_dir, gds_path=None):
        return magic.script(self.name, self.shapes, self.generator(), mag_dir, gds_path)

    def symbol(self):
        return xschem.symbol(self.pins, self.generator())

    def schematic(self):
        return xschem.schematic(self.pins, self.devices(), [], self.generator())

    def devices(self):
        return []
