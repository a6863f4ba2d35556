# Check reports and command line

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable


class CheckError(Exception):
    """The check could not run. Never read this as a pass."""

    def __init__(self, message, report=None):
        super().__init__(message)
        self.report = report


@dataclass
class Report:
    """Lines of a check as it runs, its failures, and its verdict."""

    cell: str
    log: Callable = field(default=None, repr=False)
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    error: str = None
    finished: bool = False
    title = "CHECK"

    def say(self, line):
        self.lines.append(line)
        if self.log is not None:
            self.log(line)

    def verdict(self, line, ok):
        self.say(f"{line} {'ok' if ok else 'FAIL'}")
        if not ok:
            self.failures.append(line)

    def close(self):
        self.finished = True
        self.say(f"{self.title} {self.status}")

    @property
    def passed(self):
        return self.finished and self.error is None and not self.failures

    @property
    def status(self):
        if self.error is not None or not self.finished:
            return "ERROR"
        return "PASS" if not self.failures else "FAIL"

    @property
    def exit_code(self):
        return {"PASS": 0, "FAIL": 1, "ERROR": 2}[self.status]

    def text(self):
        return "\n".join(self.lines) + "\n"

    def abort(self, message):
        self.error = message
        self.say(f"error: {message}")
        self.say(f"{self.title} ERROR")


def run(report, checks, *arguments):
    """Fill the report with checks(report, *arguments); a crash reads as could-not-run."""
    try:
        checks(report, *arguments)
    except CheckError as exc:
        report.abort(str(exc))
        exc.report = report
        raise
    except Exception as exc:
        message = f"internal error: {type(exc).__name__}: {exc}"
        report.abort(message)
        raise CheckError(message, report) from exc
    return report


def finish(report, out):
    """Write the report where --out points, and give the exit code."""
    if out is not None:
        try:
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(report.text(), encoding="utf-8")
        except OSError as exc:
            print(f"error: cannot write {out}: {exc}", file=sys.stderr)
            return 2
    return report.exit_code


def command(argv, prog, description, source, source_help, report_class, checks):
    """Parse --SOURCE, --cell, --list and --out, run the checks and give the exit code."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument(f"--{source}", required=True, type=Path, help=source_help)
    parser.add_argument("--cell", required=True, help="cell to check")
    parser.add_argument("--list", required=True, type=Path, help="check list (TOML)")
    parser.add_argument("--out", type=Path, help="also write the report here")
    args = parser.parse_args(argv)

    report = report_class(cell=args.cell, log=lambda line: print(line, flush=True))
    try:
        run(report, checks, getattr(args, source), args.cell, args.list)
    except CheckError:
        pass
    return finish(report, args.out)
