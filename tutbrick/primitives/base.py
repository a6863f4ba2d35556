# Primitive base and parameter checks

from .. import magic, tech, xschem


class ParameterError(ValueError):
    """A primitive parameter outside the kit's or the generator's range."""


def check_choice(name, value, choices):
    if value not in choices:
        raise ParameterError(f"{name} = {value!r} is not legal: choose one of {', '.join(sorted(choices))}")


def check_length(name, value, low, high):
    legal = f"legal: {low / 1000:.3f} um to {high / 1000:.3f} um in {tech.GRID} nm steps"
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not legal: give whole nanometres; {legal}")
    if not tech.on_grid(value):
        raise ParameterError(f"{name} = {value / 1000:.4f} um is off the {tech.GRID} nm grid; {legal}")
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value / 1000:.3f} um is out of range; {legal}")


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
