# Coherent FFT figures

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from tutbrick.bench import fft

ROOT = Path(__file__).resolve().parent.parent
STEP = 50e-9
SAMPLES = 4000
SPAN = SAMPLES * STEP
SIGNAL = 10e3
CLOCK = 625e3
START = 100e-6
AMPLITUDE = 20e-3
VDD = 1.8
VCM = 0.9
CHOPPING = 2e-3
HARMONICS = {2: -80.0, 3: -75.0, 5: -90.0}
FIGURES = {"signal_periods", "clock_periods", "thd_dbc", "chopped_gain_db", *(f"h{order}_dbc" for order in range(2, 10))}


def synthetic(gain=10.0, harmonics=HARMONICS, signal=SIGNAL, clock=CLOCK, samples=SAMPLES, phase=0.3, moved=None,
              ends=None):
    """An fft.txt of samples + 1 uniform steps from START.

    vin is a sine of AMPLITUDE, and vout gain times it with harmonics at the given levels in dBc. On
    vout rides a chopping component: a square-ish wave at the clock, which has odd harmonics only,
    plus the same wave times vin. clk ramps linearly through vdd/2 over 4 steps, so its crossings
    are exact. moved shifts one sample's time by a fraction of a step, and ends sets vin at the
    first and the last sample.
    """
    moments = START + STEP * numpy.arange(samples + 1)
    if moved:
        index, fraction = moved
        moments[index] += fraction * STEP
    time = moments - START

    # build the input and the output
    angle = 2 * math.pi * signal * time + phase
    vin = AMPLITUDE * numpy.sin(angle)
    if ends:
        vin[0], vin[-1] = ends
    fundamental = gain * AMPLITUDE
    vout = fundamental * numpy.sin(angle)
    for order, level in harmonics.items():
        vout += fundamental * 10 ** (level / 20) * numpy.sin(order * angle + 0.7 * order)
    square = numpy.tanh(8 * numpy.sin(2 * math.pi * clock * time + 0.1))
    vout += CHOPPING * square * (1 + vin / AMPLITUDE)

    # build a clock of linear ramps, rising through vdd/2 a quarter period after each cycle starts
    cycle = (clock * time + 0.013) % 1.0
    triangle = 1 - 4 * numpy.abs(cycle - 0.5)
    clk = VDD * numpy.clip(0.5 + 2 * triangle, 0, 1)

    lines = [" time                   v(clk)                 v(inp)                 v(inn)"
             "                 v(outp)                v(outn)"]
    for row in zip(moments, clk, vin, VCM + vout / 2, VCM - vout / 2):
        moment, level, difference, outp, outn = row
        values = [moment, level, VCM + difference / 2, VCM - difference / 2, outp, outn]
        lines.append(" " + " ".join(f"{number: .15e}" for number in values))
    return "\n".join(lines) + "\n"


def write(folder, text):
    (folder / fft.WAVEFORM).write_text(text)


def parse(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def thd(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels.values()))


@pytest.fixture
def post(monkeypatch, capsys):
    """Run main() as signoff would, in this process, and return its exit code, figures and words."""
    def run(folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = fft.main([])
        captured = capsys.readouterr()
        words = captured.out + captured.err
        print(words)
        return code, parse(captured.out), words
    return run


def post_process(folder):
    """Run the post script as a subprocess in the project's root, as signoff does."""
    result = subprocess.run([sys.executable, "-m", "tutbrick.bench.fft"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    print(result.stdout + result.stderr)
    return result.returncode, parse(result.stdout), result.stdout + result.stderr


# Harmonics and gain

@pytest.mark.parametrize("harmonics", [HARMONICS, {2: -75.0, 3: -80.0, 9: -85.0}], ids=["h3 largest", "h2 largest"])
def test_known_harmonics(tmp_path, post, harmonics):
    expected = thd(harmonics)
    print(f"harmonics {harmonics} dBc, THD {expected:.4f} dBc, chopping on odd bins")
    write(tmp_path, synthetic(harmonics=harmonics))
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert set(figures) == FIGURES
    assert figures["signal_periods"] == 2
    assert figures["clock_periods"] == 125
    assert figures["thd_dbc"] == pytest.approx(expected, abs=0.01)
    for order in range(2, 10):
        if order in harmonics:
            assert figures[f"h{order}_dbc"] == pytest.approx(harmonics[order], abs=0.01)
        else:
            assert figures[f"h{order}_dbc"] < -200


@pytest.mark.parametrize("gain", [10.0, 19.9])
def test_chopped_gain(tmp_path, post, gain):
    print(f"gain {gain}, or {20 * math.log10(gain):.4f} dB")
    write(tmp_path, synthetic(gain=gain))
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures["chopped_gain_db"] == pytest.approx(20 * math.log10(gain), abs=2e-4)


# A record that starts on a zero crossing of vin, as ngspice wrote one, reads zero at its first sample
# and a hair below or above zero at its last. It then holds one rising crossing, or one falling one.
@pytest.mark.parametrize("phase, ends", [(0.0, (0.0, -2e-12)), (math.pi, (0.0, 2e-12))],
                         ids=["starts rising", "starts falling"])
def test_record_starting_on_a_zero_crossing(tmp_path, post, phase, ends):
    print(f"vin starts at phase {phase:.4f}, and reads {ends[0]} V and {ends[1]} V at the ends")
    write(tmp_path, synthetic(phase=phase, ends=ends))
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures["signal_periods"] == 2
    assert figures["thd_dbc"] == pytest.approx(thd(HARMONICS), abs=0.01)


# Coherence

# A record of one period has a single rising or falling crossing inside it, unless it crosses
# zero rising just after its first sample and just before its last.
@pytest.mark.parametrize("samples, ends, words", [
    (SAMPLES - 1, None, "not coherent with the input signal"),
    (SAMPLES + 1, None, "not coherent with the input signal"),
    (SAMPLES // 2, None, "too short to find its period"),
    (SAMPLES // 2, (-2e-12, 2e-12), "too short: it spans 1.0000 signal periods"),
])
def test_record_length_refused(tmp_path, post, samples, ends, words):
    print(f"record of {samples} steps, {samples * STEP * SIGNAL:.5f} signal periods, vin at the ends {ends}")
    write(tmp_path, synthetic(samples=samples, phase=0.0 if ends else 0.3, ends=ends))
    code, figures, output = post(tmp_path)
    assert code != 0
    assert words in output
    assert not figures


# The record misses a whole number of periods by 0.08 of a step, which passes, or by 0.12, which does not.
@pytest.mark.parametrize("miss, accepted", [(0.08, True), (-0.08, True), (0.12, False), (-0.12, False)])
@pytest.mark.parametrize("which", ["input signal", "clock"])
def test_coherence_limit(tmp_path, post, which, miss, accepted):
    print(f"record {miss:+.2f} of a step from a whole number of {which} periods")
    if which == "input signal":
        text = synthetic(signal=2 / (SPAN - miss * STEP))
    else:
        text = synthetic(clock=125 / (SPAN - miss * STEP))
    write(tmp_path, text)
    code, figures, output = post(tmp_path)
    if accepted:
        assert code == 0
        assert figures["signal_periods"] == 2
        assert figures["clock_periods"] == 125
    else:
        assert code != 0
        assert f"not coherent with the {which}" in output
        assert not figures


def test_half_clock_period_refused(tmp_path, post):
    print("124.5 clock periods in the record")
    write(tmp_path, synthetic(clock=124.5 / SPAN))
    code, figures, output = post(tmp_path)
    assert code != 0
    assert "not coherent with the clock" in output
    assert not figures


# One sample moved by 0.8e-6 of a step passes, by 1.2e-6 not, early and late in the record.
@pytest.mark.parametrize("index", [7, SAMPLES - 7])
@pytest.mark.parametrize("fraction, accepted", [(0.8e-6, True), (-0.8e-6, True), (1.2e-6, False), (-1.2e-6, False)])
def test_uniform_steps(tmp_path, post, index, fraction, accepted):
    print(f"sample {index} moved by {fraction:+.1e} of a step")
    write(tmp_path, synthetic(moved=(index, fraction)))
    code, figures, output = post(tmp_path)
    if accepted:
        assert code == 0
        assert figures["thd_dbc"] == pytest.approx(thd(HARMONICS), abs=0.01)
    else:
        assert code != 0
        assert "steps are not uniform" in output
        assert not figures


# Harmonic 9 of 222 signal periods falls on bin 1998, below half of 4000 samples but at half of 3996,
# and harmonic 9 of 223 on bin 2007.
@pytest.mark.parametrize("periods, samples, accepted", [(222, 4000, True), (222, 3996, False), (223, 4000, False)])
def test_highest_harmonic_below_half_the_rate(tmp_path, post, periods, samples, accepted):
    print(f"{periods} signal periods in {samples} samples")
    span = samples * STEP
    write(tmp_path, synthetic(signal=periods / span, clock=125 / span, samples=samples))
    code, figures, output = post(tmp_path)
    if accepted:
        assert code == 0
        assert figures["signal_periods"] == periods
        assert figures["thd_dbc"] == pytest.approx(thd(HARMONICS), abs=0.01)
    else:
        assert code != 0
        assert f"harmonic 9 falls on bin {9 * periods}, at or above half of the {samples} samples" in output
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


def held(levels):
    """The good waveform with the columns numbered in levels held at their level."""
    lines = good().splitlines()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        for field, level in levels.items():
            fields[field] = level
        rows.append(" ".join(fields))
    return "\n".join([lines[0]] + rows) + "\n"


def without_inn():
    lines = good().splitlines()
    return "\n".join(" ".join(line.split()[:3] + line.split()[4:]) for line in lines) + "\n"


BROKEN = [
    ("missing", None, "no waveform at"),
    ("empty", "", "is empty"),
    ("header only", good().splitlines()[0] + "\n", "too few"),
    ("garbled row", changed(300, 4, "9.0e-0l"), "garbled row"),
    ("garbled header", good().replace("time", "tmie", 1), "garbled header"),
    ("truncated within a row", truncated(40), "truncated"),
    ("truncated in the last number", truncated(-5), "truncated"),
    ("no v(inn) column", without_inn(), "the header lacks v(inn)"),
    ("a value not finite", changed(300, 5, "inf"), "not finite"),
    ("clk held low", held({1: "0"}), "clk never switches"),
    ("vin held at zero", held({2: str(VCM), 3: str(VCM)}), "vin never crosses zero"),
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
    write(tmp_path, synthetic(gain=19.9))
    code, figures, _ = post_process(tmp_path)
    assert code == 0
    assert set(figures) == FIGURES
    assert figures["thd_dbc"] == pytest.approx(thd(HARMONICS), abs=0.01)
    assert figures["chopped_gain_db"] == pytest.approx(20 * math.log10(19.9), abs=2e-4)


@pytest.mark.parametrize("case, text", [("missing", None), ("one sample short", synthetic(samples=SAMPLES - 1))])
def test_subprocess_fails_on_a_broken_waveform(tmp_path, case, text):
    print(f"waveform: {case}, run as a subprocess")
    if text is not None:
        write(tmp_path, text)
    code, figures, output = post_process(tmp_path)
    assert code != 0
    assert "fft: " in output
    assert not figures
