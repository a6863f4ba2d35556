# Chopped offset figures

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tutbrick.bench import chop

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1.6e-6
DUTY = 0.495
EDGE = 1e-9
VDD = 1.8
VCM = 0.9
SWING = 40e-3
IDD_LOW = 300e-6
IDD_HIGH = 50e-6
FIGURES = {"periods", "vout_mean_mv", "offset_uv", "idd_ua"}


def synthetic(periods=4, dc=0.5e-3, lengths=None):
    """A chop.txt of whole clock periods plus a quarter, starting where a rising clock edge starts.

    vout is dc plus SWING while clk is high and dc minus SWING while it is low, and the supply draws
    IDD_LOW plus IDD_HIGH while clk is high. Every edge is a linear ramp of EDGE centred on its
    crossing of vdd/2, the same for clk, vout and the current. The samples sit on every corner and
    at uneven fractions between corners, so the steps are not uniform.
    """
    lengths = lengths or [PERIOD] * periods
    rises = [EDGE / 2 + sum(lengths[:index]) for index in range(len(lengths) + 1)]
    end = rises[-1] - EDGE / 2 + PERIOD / 4

    # place the corners of the clock's state, 0 low and 1 high
    corners = []
    for index, rise in enumerate(rises):
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0)]
        if index < len(lengths):
            fall = rise + DUTY * lengths[index]
            corners += [(fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
    corners.append((end, 1.0))

    # sample the corners and three uneven points between each pair
    rows = []
    for (start, low), (stop, high) in zip(corners, corners[1:]):
        for fraction in (0.0, 0.13, 0.41, 0.77):
            rows.append((start + (stop - start) * fraction, low + (high - low) * fraction))
    rows.append(corners[-1])

    lines = [" time            v(clk)          v(outp)         v(outn)         i(vdd)"]
    for moment, state in rows:
        vout = dc + SWING * (2 * state - 1)
        values = [moment, VDD * state, VCM + vout / 2, VCM - vout / 2, -(IDD_LOW + IDD_HIGH * state)]
        lines.append(" " + " ".join(f"{number: .12e}" for number in values))
    return "\n".join(lines) + "\n"


def write(folder, text):
    (folder / chop.WAVEFORM).write_text(text)


def parse(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.fixture
def post(monkeypatch, capsys):
    """Run main() as signoff would, in this process, and return its exit code, figures and words."""
    def run(folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = chop.main([])
        captured = capsys.readouterr()
        words = captured.out + captured.err
        print(words)
        return code, parse(captured.out), words
    return run


def post_process(folder):
    """Run the post script as a subprocess in the project's root, as signoff does."""
    result = subprocess.run([sys.executable, "-m", "tutbrick.bench.chop"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    print(result.stdout + result.stderr)
    return result.returncode, parse(result.stdout), result.stdout + result.stderr


# Offset and supply current

# By hand: clk is high 49.5 % of each period, so the mean of vout is dc + 40 mV x (0.495 - 0.505)
# = dc - 0.4 mV, or 0.1 mV and -0.9 mV, which the gain of ten refers to 10 uV and -90 uV.
@pytest.mark.parametrize("dc, vout_mv, offset_uv", [(0.5e-3, 0.1, 10.0), (-0.5e-3, -0.9, -90.0)])
def test_offset_both_signs(tmp_path, post, dc, vout_mv, offset_uv):
    print(f"square wave of +-40 mV at 49.5 % duty on {dc * 1e3:+.1f} mV")
    write(tmp_path, synthetic(dc=dc))
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures["periods"] == 4
    assert figures["vout_mean_mv"] == pytest.approx(vout_mv, abs=2e-6)
    assert figures["offset_uv"] == pytest.approx(offset_uv, abs=2e-4)


def test_supply_current(tmp_path, post):
    # by hand: 300 uA plus 50 uA for 49.5 % of the time
    print("300 uA, and 50 uA more while clk is high")
    write(tmp_path, synthetic())
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(324.75, abs=2e-4)


@pytest.mark.parametrize("periods, accepted", [(2, True), (1, False)])
def test_fewest_periods(tmp_path, post, periods, accepted):
    print(f"{periods} whole periods recorded")
    write(tmp_path, synthetic(periods=periods))
    code, figures, words = post(tmp_path)
    if accepted:
        assert code == 0
        assert figures["periods"] == periods
        assert figures["offset_uv"] == pytest.approx(10.0, abs=2e-4)
    else:
        assert code != 0
        assert "1 whole clock periods recorded, at least 2 needed" in words
        assert not figures


# One period of four lengthened or shortened by 1.3 % stays within 1 % of the mean, by 1.4 % not.
@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("change, accepted", [(0.013, True), (-0.013, True), (0.014, False), (-0.014, False)])
def test_unequal_periods(tmp_path, post, where, change, accepted):
    lengths = [PERIOD] * 4
    lengths[0 if where == "first" else -1] *= 1 + change
    mean = sum(lengths) / len(lengths)
    worst = max(abs(length - mean) / mean for length in lengths)
    print(f"{where} period {change:+.1%} long, {worst:.4%} from the mean")
    assert (worst <= 0.01) is accepted
    write(tmp_path, synthetic(lengths=lengths))
    code, figures, words = post(tmp_path)
    if accepted:
        assert code == 0
        assert figures["offset_uv"] == pytest.approx(10.0, abs=2e-4)
    else:
        assert code != 0
        assert "more than 1% apart" in words
        assert not figures


# Broken waveforms

def good():
    return synthetic()


def truncated(cut):
    lines = good().splitlines(keepends=True)
    half = len(lines) // 2
    return "".join(lines[:half]) + lines[half][:cut]


def changed(index, field, value):
    lines = good().splitlines()
    fields = lines[index].split()
    fields[field] = value
    lines[index] = " ".join(fields)
    return "\n".join(lines) + "\n"


def without_current():
    lines = good().splitlines()
    return "\n".join(" ".join(line.split()[:4]) for line in lines) + "\n"


def swapped_rows():
    lines = good().splitlines()
    lines[20], lines[21] = lines[21], lines[20]
    return "\n".join(lines) + "\n"


def clock_at(level):
    lines = good().splitlines()
    return "\n".join([lines[0]] + [" ".join([line.split()[0], level] + line.split()[2:])
                                   for line in lines[1:]]) + "\n"


BROKEN = [
    ("missing", None, "no waveform at"),
    ("empty", "", "is empty"),
    ("header only", good().splitlines()[0] + "\n", "too few"),
    ("garbled row", changed(30, 2, "9.0e-0l"), "garbled row"),
    ("garbled header", good().replace("time", "tmie", 1), "garbled header"),
    ("truncated within a row", truncated(40), "truncated"),
    ("truncated in the last number", truncated(-5), "truncated"),
    ("no i(vdd) column", without_current(), "the header lacks i(vdd)"),
    ("a value not finite", changed(30, 3, "nan"), "not finite"),
    ("time not rising", swapped_rows(), "time does not rise"),
    ("clk held low", clock_at("0"), "clk never switches"),
    ("clk held high", clock_at("1.8"), "clk never switches"),
]


@pytest.mark.parametrize("case, text, words", BROKEN, ids=[case for case, _, _ in BROKEN])
def test_broken_waveform_fails(tmp_path, post, case, text, words):
    print(f"waveform: {case}")
    if text is not None:
        write(tmp_path, text)
    code, figures, output = post(tmp_path)
    assert code != 0
    assert words in output
    assert not figures


# As signoff runs it

def test_subprocess_reads_the_run_folder(tmp_path):
    print("good waveform, run as a subprocess")
    write(tmp_path, synthetic(dc=-0.5e-3))
    code, figures, _ = post_process(tmp_path)
    assert code == 0
    assert set(figures) == FIGURES
    assert figures["offset_uv"] == pytest.approx(-90.0, abs=2e-4)
    assert figures["idd_ua"] == pytest.approx(324.75, abs=2e-4)


@pytest.mark.parametrize("case, text", [("missing", None), ("garbled row", changed(30, 2, "9.0e-0l"))])
def test_subprocess_fails_on_a_broken_waveform(tmp_path, case, text):
    print(f"waveform: {case}, run as a subprocess")
    if text is not None:
        write(tmp_path, text)
    code, figures, output = post_process(tmp_path)
    assert code != 0
    assert "chop: " in output
    assert not figures
