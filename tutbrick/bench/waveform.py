# Waveform reader

import math
import os
import sys
from pathlib import Path


class WaveformError(Exception):
    pass


def read(path, signals):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, which must hold signals."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform at {path}")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise WaveformError(f"{path} is empty")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: the last row is cut short; the waveform is truncated")

    # check the header
    names = lines[0].split()
    if names[0] != "time":
        raise WaveformError(f"{path}: garbled header, it starts with {names[0]!r} and not 'time'")
    missing = [name for name in signals if name not in names]
    if missing:
        raise WaveformError(f"{path}: the header lacks {', '.join(missing)}")

    # read the rows
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}; "
                                "the waveform is truncated or garbled")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: garbled row {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns["time"]
    if len(time) < 2:
        raise WaveformError(f"{path}: {len(time)} samples, too few for a waveform")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not rise from row to row")
    return columns


def crossings(time, values, level):
    """Rising and falling times through level, by linear interpolation."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        (rising if after >= 0 else falling).append(moment)
    return rising, falling


def clock_rising(time, clock):
    """Rising crossings of a clock through half its maximum, or an error when it never switches."""
    level = max(clock) / 2
    if level <= 0 or min(clock) >= level:
        raise WaveformError(f"clk never switches; it stays between {min(clock):.4g} V and {max(clock):.4g} V")
    rising, _ = crossings(time, clock, level)
    return rising, level


def measured(argv, bench, waveform, signals, measure):
    """Measure the waveform of a run folder (SIGNOFF_DIR) or of the file in argv, or print why not and return None."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(argv[0] if argv else Path(folder) / waveform)
    print(f"reading {path}")
    try:
        return measure(read(path, signals))
    except WaveformError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return None
