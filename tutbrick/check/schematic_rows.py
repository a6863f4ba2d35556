# Schematic rows: the stand-in for signoff's ROW/schematic items
#
# `signoff help spec` says that until a block's layout exists, an item ROW/schematic
# holds its schematic to each row. signoff run makes no such item (see signoff/pending),
# so make test runs the benches with `signoff sim CONFIG BENCH... --schematic` and this
# check reads what that printed: every row that names one of the benches must print
# "met on the schematic". A missed row, a missing row, a row printed twice or an
# unreadable row line fails.

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\S+), (met|missed) on the schematic: (.+)$")


class RowsError(Exception):
    """The check could not run. Never read this as a pass."""


def load(path, seen=()):
    """Spec rows of a signoff config, with those of the files it includes."""
    path = Path(path)
    if path in seen:
        raise RowsError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowsError(f"cannot read {path}: {error}")
    rows = list(config.get("spec", []))
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += load(name, seen + (path,))
    return rows


def expected(rows, benches):
    """Names of the rows whose figure comes from one of the benches, stretch rows left out."""
    names = []
    for row in rows:
        figure = row.get("figure")
        if not isinstance(figure, str) or "." not in figure or "name" not in row:
            raise RowsError(f"row {row.get('name', '?')} has no figure of the form BENCH.NAME")
        if figure.split(".", 1)[0] in benches and not row.get("stretch", False):
            names.append(row["name"])
    if not names:
        raise RowsError(f"no row names the benches {', '.join(benches)}")
    return names


def check(text, names):
    """Lines of the report and the count of failures."""
    found = {}
    lines, failures = [], 0
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if match is None:
            lines.append(f"unreadable: {line} FAIL")
            failures += 1
            continue
        name, verdict, figure = match.groups()
        if name in found:
            lines.append(f"{name}: printed twice FAIL")
            failures += 1
            continue
        found[name] = (verdict, figure)
    for name in names:
        if name not in found:
            lines.append(f"{name}: not printed FAIL")
            failures += 1
            continue
        verdict, figure = found[name]
        ok = verdict == "met"
        failures += 0 if ok else 1
        lines.append(f"{name}: {verdict}, {figure} {'ok' if ok else 'FAIL'}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tutbrick.check.schematic_rows",
                                     description="Hold the rows of some benches to what signoff sim --schematic printed.")
    parser.add_argument("--config", required=True, help="signoff config, with its includes")
    parser.add_argument("--output", required=True, help="what signoff sim printed")
    parser.add_argument("--benches", required=True, nargs="+")
    parser.add_argument("--out", help="report file")
    args = parser.parse_args(argv)
    try:
        names = expected(load(args.config), args.benches)
        try:
            text = Path(args.output).read_text()
        except OSError as error:
            raise RowsError(f"cannot read {args.output}: {error}")
        lines, failures = check(text, names)
        status, code = ("PASS", 0) if failures == 0 else ("FAIL", 1)
    except RowsError as error:
        lines, status, code = [f"cannot run: {error}"], "ERROR", 2
    lines.append(f"SCHEMATIC ROWS {status}")
    report = "\n".join(lines) + "\n"
    print(report, end="")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(report)
    return code


if __name__ == "__main__":
    sys.exit(main())
