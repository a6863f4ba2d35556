# Ladder size sweep

"""Draw the ladders of the size sweep in their rings, for a sign-off run of their DRC and LVS.

Run it from the project's root, then sign off what it drew:

    python3 scripts/ladder_sweep.py
    signoff run tests/cases/ladder_sweep.toml --only drc,lvs
"""

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from tutbrick import tech, views
from tutbrick.blocks.assembly import ladder_in_ring
from tutbrick.primitives.ladder import Ladder

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "tests", "cases", "ladder_sweep.toml")
OUT = os.path.join(ROOT, "build", "study", "ladder")
RCFILE = os.path.join(ROOT, "xschem", "xschemrc")

# The size sweep's smallest failing set, one string each of 2, 2, 4, 4, 8 and 8 units, the twelve
# tracks a side of the busiest of 400 random sets, and odd strings beside a
# one-unit pair.
SETS = {
    "twostring": dict(l=1000, dummies=1, groups=(("ra", 4, 2), ("rb", 4, 2)), twins=(("ra", "rb"),)),
    "single": dict(l=1000, dummies=1,
                   groups=(("ra", 2), ("rb", 2), ("rc", 4), ("rd", 4), ("re", 8), ("rf", 8)),
                   twins=(("ra", "rb"), ("rc", "rd"), ("re", "rf"))),
    "tracks": dict(l=2000, dummies=3,
                   groups=(("ga", 10, 2), ("gb", 10, 2), ("ha", 4, 2), ("hb", 4, 2), ("ka", 8, 2), ("kb", 8, 2)),
                   twins=(("ga", "gb"), ("ha", "hb"), ("ka", "kb"))),
    "odd": dict(l=1000, dummies=4, groups=(("ra", 1), ("rb", 1), ("rc", 6, 3), ("rd", 6, 3)),
                twins=(("ra", "rb"), ("rc", "rd"))),
}
WIDTHS = {"twostring": tuple(tech.RES_MODELS), "single": tuple(tech.RES_MODELS), "tracks": (350, 5730), "odd": (5730,)}


def cases():
    """Each sweep cell's name and its ladder's parameters."""
    result = {}
    for label, values in SETS.items():
        for width in WIDTHS[label]:
            name = f"sweep_{label}_{tech.RES_MODELS[width].split('_')[-1]}"
            result[name] = dict(values, name=f"{name}_units", w=width)
    return result


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def draw(name, values):
    """Write one cell's views, then its GDS with Magic and its netlist with xschem."""
    cell = ladder_in_ring(name, Ladder(**values))
    views.draw(cell, OUT, rcfile=os.path.join(OUT, "xschemrc"), report=lambda line: None)
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/ladder_sweep.py")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    # check that the sign-off list names the drawn cells
    wanted = cases()
    with open(CONFIG, "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    if sorted(listed) != sorted(wanted):
        print(f"{CONFIG} lists {sorted(listed)}, the sweep draws {sorted(wanted)}")
        return 1

    # put the sweep's symbols ahead of the built ones
    for folder in ("mag", "gds", "xschem", "netlist", "log"):
        os.makedirs(os.path.join(OUT, folder), exist_ok=True)
    write(os.path.join(OUT, "xschemrc"),
          f"source {RCFILE}\nset XSCHEM_LIBRARY_PATH {os.path.join(OUT, 'xschem')}:$XSCHEM_LIBRARY_PATH\n")

    print(f"drawing {len(wanted)} ladders into {OUT} on {args.jobs} jobs", flush=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        for name in pool.map(lambda item: draw(*item), wanted.items()):
            print(f"drawn: {name}", flush=True)
    print(f"next: signoff run {os.path.relpath(CONFIG, ROOT)} --only drc,lvs", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
