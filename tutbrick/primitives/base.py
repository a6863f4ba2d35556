# Primitive base and parameter checks

from .. import magic, tech, xschem
from ..geometry import Rect


class ParameterError(ValueError):
    """A primitive parameter outside the kit's or the generator's range."""


def shown(value):
    """A value as the caller wrote it, with its type."""
    return f"{value!r} ({type(value).__name__})"


def check_choice(name, value, choices):
    if not isinstance(value, str) or value not in choices:
        raise ParameterError(f"{name} = {shown(value)} is not legal: choose one of {', '.join(sorted(choices))}")


def check_length(name, value, low, high, reason=""):
    legal = f"legal: {low / 1000:.3f} um to {high / 1000:.3f} um in {tech.GRID} nm steps{reason}"
    if not tech.whole(value):
        raise ParameterError(f"{name} = {shown(value)} is not legal: give whole nanometres as an int; {legal}")
    if not tech.on_grid(value):
        raise ParameterError(f"{name} = {value / 1000:.4f} um is off the {tech.GRID} nm grid; {legal}")
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value / 1000:.3f} um is out of range; {legal}")


def check_count(name, value, low, high, step=1, what=""):
    legal = f"legal: {'a multiple of ' + str(step) + ' ' if step > 1 else ''}from {low} to {high}{what}"
    if not tech.whole(value):
        raise ParameterError(f"{name} = {shown(value)} is not legal: give an int; {legal}")
    if not low <= value <= high or value % step:
        raise ParameterError(f"{name} = {value} is not legal; {legal}")


def check_box(name, value, low):
    """A box given as a Rect or as (x0, y0, x1, y1) in nm, each side at least low."""
    legal = f"legal: (x0, y0, x1, y1) in whole nanometres on the {tech.GRID} nm grid, each side at least {low / 1000:.3f} um"
    corners = (value.x0, value.y0, value.x1, value.y1) if isinstance(value, Rect) else value
    if not isinstance(corners, (tuple, list)) or len(corners) != 4:
        raise ParameterError(f"{name} = {shown(value)} is not legal; {legal}")
    for corner in corners:
        if not tech.whole(corner):
            raise ParameterError(f"{name} = {value!r} is not legal: {shown(corner)} is not whole nanometres; {legal}")
        if not tech.on_grid(corner):
            raise ParameterError(f"{name} = {value!r} is not legal: {corner} nm is off the {tech.GRID} nm grid; {legal}")
    x0, y0, x1, y1 = corners
    if x1 - x0 < low or y1 - y0 < low:
        raise ParameterError(
            f"{name} = {value!r} is not legal: the box is {(x1 - x0) / 1000:.3f} um x {(y1 - y0) / 1000:.3f} um; {legal}")
    return Rect(x0, y0, x1, y1)


class Primitive:
    """A drawn primitive: shapes, pins and schematic devices."""

    name = ""
    pins = ()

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
