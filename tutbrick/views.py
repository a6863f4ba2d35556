# Views, layouts and netlists of cells

import os
import shutil
import tempfile
from dataclasses import dataclass

from . import magic, tech, xschem
from .primitives.base import IDENTIFIER, NAME_MAX

# what each tool does in a drawing
TOOLS = {"magic": "Magic to draw the GDS", "xschem": "xschem to write the netlist"}

# characters that would break a path in a Tcl line of an xschemrc
TCL_SPECIAL = set(' \t{}[]$"\\;')


def say(line):
    print(line, flush=True)


class DrawError(RuntimeError):
    """A cell that cannot be written or drawn, or a tool run that failed."""


@dataclass(frozen=True)
class Files:
    """The files of one cell in a drawing folder, named as the Makefile names them under build/."""

    name: str
    folder: str

    def path(self, subfolder, suffix, prefix=""):
        return os.path.join(self.folder, subfolder, f"{prefix}{self.name}{suffix}")

    @property
    def tcl(self):
        return self.path("mag", ".tcl")

    @property
    def gds(self):
        return self.path("gds", ".gds")

    @property
    def symbol(self):
        return self.path("xschem", ".sym")

    @property
    def schematic(self):
        return self.path("xschem", ".sch")

    @property
    def netlist(self):
        return self.path("netlist", ".spice")

    @property
    def magic_log(self):
        return self.path("log", ".log", "magic_")

    @property
    def xschem_log(self):
        return self.path("log", ".log", "xschem_")


def described(value):
    """A value's type and the start of its repr, for a message."""
    text = repr(value)
    return f"{type(value).__name__} {text[:60] + '...' if len(text) > 60 else text}"


def listed(cells, source="draw() was given"):
    """One cell or a list of cells as a list, each a Cell or a primitive, each name legal and used once.

    source begins each message, so that it says where the cells came from.
    """
    from .blocks.assembly import Cell
    from .primitives.base import Primitive

    kinds = (Cell, Primitive)
    legal = ("a cell is a tutbrick.blocks.assembly.Cell, such as pair_in_ring() returns, or a primitive, "
             "such as a DiffPair, and you give one or a list of them")
    items = [cells] if isinstance(cells, kinds) else cells
    if not isinstance(items, (list, tuple)):
        raise DrawError(f"{source} {described(cells)}, which is not a cell; {legal}")
    if not items:
        raise DrawError(f"{source} an empty list; {legal}")

    # check each item, then its name
    seen = {}
    for number, item in enumerate(items, 1):
        if not isinstance(item, kinds):
            raise DrawError(f"{source} {described(item)} as item {number} of {len(items)}, which is not a cell; {legal}")
        name = item.name
        if not isinstance(name, str) or not IDENTIFIER.fullmatch(name) or len(name) > NAME_MAX:
            raise DrawError(f"{source} a cell named {name!r} (item {number}); a cell's name names its files, so it "
                            f"must be 1 to {NAME_MAX} ASCII letters, digits and underscores, not starting with a digit")
        if name in seen:
            raise DrawError(f"{source} two cells named {name!r} (items {seen[name]} and {number}); "
                            "each cell needs a name of its own, since its files are named after it")
        seen[name] = number
    return list(items)


def parts(cell):
    """Every part below a cell whose symbol and schematic its netlist needs, once each, in order."""
    found = {}
    waiting = list(getattr(cell, "primitives", [])) + [part for _, part, _ in getattr(cell, "blocks", [])]
    while waiting:
        part = waiting.pop(0)
        if part.name in found:
            continue
        found[part.name] = part
        waiting += list(getattr(part, "primitives", [])) + [inner for _, inner, _ in getattr(part, "blocks", [])]
    return list(found.values())


def planned(cells, folder, generator):
    """Every view file of the cells and their parts, as {path: text}.

    A part that shares its name with one of the cells is that cell, and is written once.
    Two parts of one name must give the same views, or one would overwrite the other.
    """
    from .primitives.base import Primitive

    files = {}
    owners = {}
    for cell in cells:
        paths = Files(cell.name, folder)
        if isinstance(cell, Primitive):
            files[paths.tcl] = cell.magic_tcl(".", f"../gds/{cell.name}.gds")
        else:
            files[paths.tcl] = magic.script(cell.name, cell.shapes, generator, ".", f"../gds/{cell.name}.gds")
        files[paths.schematic] = cell.schematic()
        files[paths.symbol] = cell.symbol()

    # parts below the cells
    names = {cell.name for cell in cells}
    for cell in cells:
        for part in parts(cell):
            if part.name in names:
                continue
            paths = Files(part.name, folder)
            views = {paths.schematic: part.schematic(), paths.symbol: part.symbol()}
            if isinstance(part, Primitive):
                views[os.path.join(folder, "primitives", f"{part.name}.tcl")] = part.magic_tcl(".")
            for path, text in views.items():
                if path in files and files[path] != text:
                    raise DrawError(f"{cell.name} and {owners[path]} hold two different parts named {part.name!r}, "
                                    f"which would share {path}; give each part a name of its own")
                files[path] = text
                owners.setdefault(path, cell.name)
    return files


def writable(folder, subfolders):
    """Create the folder and its subfolders, and stop when a file cannot be written there."""
    try:
        for subfolder in subfolders:
            os.makedirs(os.path.join(folder, subfolder), exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise DrawError(f"cannot write into the folder {folder}: {error.strerror or error}") from None


def removed(path):
    """Remove a file that a new run replaces, so that a failed run leaves none."""
    if os.path.lexists(path):
        os.remove(path)


def write(cells, folder, generator="tutbrick.views", report=say):
    """Write the Magic Tcl, symbol and schematic of one cell or a list of cells into folder.

    The parts below each cell get a symbol and a schematic in folder/xschem, and each primitive
    among them its own Magic Tcl in folder/primitives. A GDS or a netlist left from an earlier
    drawing of a cell is removed, since it no longer matches the views.
    Returns the cells' Files.
    """
    items = listed(cells)
    files = planned(items, folder, generator)
    writable(folder, ("mag", "xschem", "primitives"))

    for cell in items:
        paths = Files(cell.name, folder)
        removed(paths.gds)
        removed(paths.netlist)
        report(f"write: {cell.name}: {paths.tcl}, {paths.symbol}, {paths.schematic}")
    for path, text in files.items():
        with open(path, "w") as handle:
            handle.write(text)
    return [Files(cell.name, folder) for cell in items]


def ready(tools):
    """Stop before anything runs when a tool, the kit or KLayout's Python module is missing."""
    for tool in tools:
        if shutil.which(tool) is None:
            raise DrawError(f"{tool} is not on the path; you need {TOOLS[tool]} (PATH is {os.environ.get('PATH', '')})")

    # the kit's start-up files
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise DrawError("PDK_ROOT is not set; set it to the folder that holds the kit's sky130A folder")
    kit = {"magic": tech.magic_rc(), "xschem": kit_xschemrc()}
    for tool in tools:
        if not os.path.isfile(kit[tool]):
            raise DrawError(f"the kit's start-up file for {tool}, {kit[tool]}, is missing; "
                            f"PDK_ROOT is {root}, which should hold sky130A")

    # the module that checks each GDS
    if "magic" in tools:
        try:
            import klayout.db  # noqa: F401
        except ImportError as error:
            raise DrawError(f"the klayout Python module is missing ({error}); it checks every GDS that Magic "
                            "writes (python3 -m pip install klayout)") from None


def kit_xschemrc():
    return os.path.join(tech.pdk_root(), "sky130A", "libs.tech", "xschem", "xschemrc")


def xschemrc(folder):
    """The lines of an xschemrc that finds the kit's symbols and, beside them, those drawn into folder."""
    path = os.path.join(os.path.abspath(folder), "xschem")
    if TCL_SPECIAL & set(path):
        raise DrawError(f"the folder {path} has a space or a Tcl character in its path, which an xschemrc "
                        "cannot take unquoted; draw into a folder with a plain path")
    return ("# the kit's symbols\n"
            "source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc\n"
            "# the symbols that tutbrick drew\n"
            f"append XSCHEM_LIBRARY_PATH :{path}\n")


def layout(name, folder, report=say, timeout=600):
    """Draw folder/gds/NAME.gds from folder/mag/NAME.tcl with Magic, and check its top cell with KLayout."""
    paths = Files(name, folder)
    if not os.path.isfile(paths.tcl):
        raise DrawError(f"{paths.tcl} is missing; write the cell's views first")
    ready(["magic"])
    writable(folder, ("gds", "log"))
    removed(paths.gds)

    # draw, then check
    report(f"magic: {name}: {paths.gds}")
    try:
        magic.run(os.path.basename(paths.tcl), os.path.dirname(paths.tcl), paths.magic_log, timeout=timeout)
        magic.check_gds(paths.gds, name)
    except (magic.MagicError, magic.GdsError) as error:
        removed(paths.gds)
        raise DrawError(f"{error}; see {paths.magic_log}") from None
    return paths.gds


def netlist(name, folder, rcfile, report=say):
    """Write folder/netlist/NAME.spice from folder/xschem/NAME.sch with xschem, as a subcircuit."""
    paths = Files(name, folder)
    for path, what in ((paths.schematic, "write the cell's views first"), (rcfile, "give an xschemrc")):
        if not os.path.isfile(path):
            raise DrawError(f"{path} is missing; {what}")
    ready(["xschem"])
    writable(folder, ("netlist", "log"))

    report(f"xschem: {name}: {paths.netlist}")
    try:
        return xschem.netlist(paths.schematic, os.path.dirname(paths.netlist), rcfile, paths.xschem_log)
    except xschem.XschemError as error:
        raise DrawError(str(error)) from None


def bench(schematic, folder, rcfile, report=say):
    """Write folder/bench/NAME.spice from a testbench schematic with xschem, as a top level."""
    name = os.path.splitext(os.path.basename(schematic))[0]
    for path, what in ((schematic, "give a testbench schematic"), (rcfile, "give an xschemrc")):
        if not os.path.isfile(path):
            raise DrawError(f"{path} is missing; {what}")
    ready(["xschem"])
    writable(folder, ("bench", "log"))

    report(f"xschem: {name}: {os.path.join(folder, 'bench', name + '.spice')}")
    try:
        return xschem.bench(schematic, os.path.join(folder, "bench"), rcfile,
                            os.path.join(folder, "log", f"xschem_tb_{name}.log"))
    except xschem.XschemError as error:
        raise DrawError(str(error)) from None


def draw(cells, folder, rcfile=None, report=say):
    """Write the views of one cell or a list of cells, then draw each GDS with Magic and netlist each with xschem.

    Without rcfile, the xschemrc that xschemrc() gives is written into folder and used.
    Returns the Files of the cell, or a list of them for a list of cells.
    """
    items = listed(cells)
    ready(["magic", "xschem"])
    lines = xschemrc(folder) if rcfile is None else None
    drawn = write(items, folder, report=report)

    # the netlister's start-up file
    if rcfile is None:
        rcfile = os.path.join(folder, "xschemrc")
        with open(rcfile, "w") as handle:
            handle.write(lines)

    for cell in items:
        layout(cell.name, folder, report)
        netlist(cell.name, folder, rcfile, report)
        report(f"drawn: {cell.name}")
    return drawn if isinstance(cells, (list, tuple)) else drawn[0]
