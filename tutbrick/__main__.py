# Tutbrick command

import argparse
import importlib
import os
import sys
import traceback

from . import views
from .views import DrawError


def called(target):
    """What the function named MODULE:FUNCTION returns, called without arguments."""
    module_name, colon, function_name = target.partition(":")
    if not colon or not module_name or not function_name:
        raise DrawError(f"{target!r} is not MODULE:FUNCTION; name a module and a function in it, "
                        "as in my_cells:cells for the function cells() of my_cells.py")

    if module_name.endswith(".py"):
        raise DrawError(f"{target!r} names a file; name its module without .py, as in {module_name[:-3]}:{function_name}")

    # import the module
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as error:
        if error.name and (module_name == error.name or module_name.startswith(error.name + ".")):
            raise DrawError(f"no module {module_name} found (looked in {os.getcwd()} and on PYTHONPATH); "
                            f"run the command in the folder that holds {module_name.replace('.', '/')}.py") from None
        raise DrawError(f"module {module_name} imports {error.name}, which is missing") from None
    except Exception as error:
        raise DrawError(f"importing {module_name} failed: {type(error).__name__}: {error}{where(error, None)}") from None

    # find the function and call it
    function = getattr(module, function_name, None)
    if function is None:
        functions = sorted(name for name, value in vars(module).items() if callable(value)
                           and not name.startswith("_") and getattr(value, "__module__", None) == module.__name__)
        raise DrawError(f"module {module_name} ({module.__file__}) has no function {function_name}; "
                        f"its functions: {', '.join(functions) or 'none'}")
    if not callable(function):
        raise DrawError(f"{target} is {views.described(function)}, not a function")
    try:
        return function()
    except Exception as error:
        raise DrawError(f"{target} raised {type(error).__name__}: {error}{where(error, module)}") from None


def where(error, module):
    """The line of the user's file that raised an error, as ' (at FILE:LINE)'."""
    frames = traceback.extract_tb(error.__traceback__)
    if module is not None:
        frames = [frame for frame in frames if frame.filename == getattr(module, "__file__", None)] or frames
    return f" (at {frames[-1].filename}:{frames[-1].lineno})" if frames else ""


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tutbrick",
        description="Draw your own cells to Magic, GDS, xschem views and a netlist.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # commands for your cells
    draw = commands.add_parser("draw", help="write the views of the cells that MODULE:FUNCTION returns, "
                                            "draw their GDS with Magic and netlist them with xschem")
    write = commands.add_parser("write", help="write the Magic Tcl, symbols and schematics only")
    for command in (draw, write):
        command.add_argument("target", metavar="MODULE:FUNCTION",
                             help="a function that returns one cell or a list of cells")
        command.add_argument("--out", default="out", help="the folder to draw into (default: out)")
    rc = commands.add_parser("xschemrc", help="print the lines that your xschemrc needs to find the drawn symbols")
    rc.add_argument("--out", default="out", help="the folder that the cells were drawn into (default: out)")

    # steps that the Makefile runs on one cell
    layout = commands.add_parser("layout", help="draw OUT/gds/CELL.gds from OUT/mag/CELL.tcl with Magic")
    netlist = commands.add_parser("netlist", help="write OUT/netlist/CELL.spice from OUT/xschem/CELL.sch")
    bench = commands.add_parser("bench", help="write OUT/bench/NAME.spice from a testbench schematic")
    layout.add_argument("cell")
    netlist.add_argument("cell")
    bench.add_argument("schematic")
    for command in (layout, netlist, bench):
        command.add_argument("--out", required=True, help="the folder that holds the cell's views")
    for command in (netlist, bench):
        command.add_argument("--rcfile", required=True, help="the xschemrc to netlist with")
    args = parser.parse_args(argv)

    try:
        if args.command in ("draw", "write"):
            cells = views.listed(called(args.target), source=f"{args.target} returned")
            if args.command == "draw":
                views.draw(cells, args.out)
                print(f"draw: {', '.join(cell.name for cell in cells)} drawn into {args.out}; "
                      f"python3 -m tutbrick xschemrc --out {args.out} prints the lines for your xschemrc")
            else:
                views.write(cells, args.out)
        elif args.command == "xschemrc":
            print(views.xschemrc(args.out), end="")
        elif args.command == "layout":
            views.layout(args.cell, args.out)
        elif args.command == "netlist":
            views.netlist(args.cell, args.out, args.rcfile)
        else:
            views.bench(args.schematic, args.out, args.rcfile)
    except DrawError as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
