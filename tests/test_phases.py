# Clock phase figures

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tutbrick import tech
from tutbrick.bench import phases

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1.6e-6
VDD = 1.8
EDGE = 0.2e-9
DELAY = 5e-9
INVERTER = 0.3e-9


def rows():
    with open(ROOT / "signoff" / "chopamp.toml", "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def holds(row, value):
    return row.get("min", float("-inf")) <= value <= row.get("max", float("inf"))


def synthetic(gap_12, gap_21, skew=0.0, periods=4):
    """Breakpoints of clk and the four phases, their mid-swing times set by the gaps.

    gap_12 runs from ph1b rising to ph2 rising after clk rises, gap_21 from ph2b rising to ph1
    rising after clk falls. skew delays every fall of ph1, so ph1 is high 2 * skew longer.
    """
    edges = {name: [] for name in ("clk", "ph1", "ph1b", "ph2", "ph2b")}
    start = {"clk": 0, "ph1": 1, "ph1b": 0, "ph2": 0, "ph2b": 1}
    for index in range(periods + 1):
        rise = PERIOD / 4 + index * PERIOD
        fall = rise + PERIOD / 2
        for moment, off, on, gap, extra in ((rise, "ph1", "ph2", gap_12, skew), (fall, "ph2", "ph1", gap_21, 0.0)):
            edges["clk"].append((moment, 1 if moment == rise else 0))
            off_moment = moment + DELAY + extra
            edges[off].append((off_moment, 0))
            edges[off + "b"].append((off_moment + INVERTER, 1))
            edges[on].append((off_moment + INVERTER + gap, 1))
            edges[on + "b"].append((off_moment + 2 * INVERTER + gap, 0))

    # each edge is a ramp of EDGE centred on its mid-swing time
    points = {}
    for name, changes in edges.items():
        level, corners = start[name], [(0.0, start[name])]
        for moment, new in sorted(changes):
            corners += [(moment - EDGE / 2, level), (moment + EDGE / 2, new)]
            level = new
        points[name] = corners
    end = PERIOD / 4 + (periods + 0.5) * PERIOD
    times = sorted({0.0, end, *(moment for corners in points.values() for moment, _ in corners if moment < end)})

    def value(corners, moment):
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= moment <= t1:
                return VDD * (v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
        return VDD * corners[-1][1]

    lines = [" time            v(clk)          v(ph1)          v(ph1b)         v(ph2)          v(ph2b)         v(vdd)"]
    for moment in times:
        values = [value(points[name], moment) for name in ("clk", "ph1", "ph1b", "ph2", "ph2b")] + [VDD]
        lines.append(" " + " ".join(f"{number: .8e}" for number in [moment, *values]))
    return "\n".join(lines) + "\n"


def post(folder):
    """Run the post script as signoff does and return its exit code, figures and words."""
    result = subprocess.run([sys.executable, "-m", "tutbrick.bench.phases"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    print(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures, result.stdout + result.stderr


def write(folder, text):
    (folder / phases.WAVEFORM).write_text(text)


# Gap against the row limits

@pytest.mark.parametrize("gap, inside", [(1.99, False), (2.01, True), (19.99, True), (20.01, False)])
def test_gap_against_rows(tmp_path, gap, inside):
    print(f"both gaps {gap} ns")
    write(tmp_path, synthetic(gap * 1e-9, gap * 1e-9))
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures["gap_ns"] == pytest.approx(gap, abs=1e-4)
    assert figures["gap_max_ns"] == pytest.approx(gap, abs=1e-4)
    table = rows()
    assert holds(table["clkgen_gap"], figures["gap_ns"]) is inside
    if gap > 19:
        assert holds(table["clkgen_gap_max"], figures["gap_max_ns"]) is inside


@pytest.mark.parametrize("gap_12, gap_21", [(3.0, 7.0), (7.0, 3.0)])
def test_unequal_gaps(tmp_path, gap_12, gap_21):
    print(f"ph1 to ph2 gap {gap_12} ns, ph2 to ph1 gap {gap_21} ns")
    write(tmp_path, synthetic(gap_12 * 1e-9, gap_21 * 1e-9))
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures["gap_ns"] == pytest.approx(3.0, abs=1e-4)
    assert figures["gap_max_ns"] == pytest.approx(7.0, abs=1e-4)


def test_overlap_is_negative(tmp_path):
    print("ph2 rises 1 ns before ph1b does")
    write(tmp_path, synthetic(-1e-9, 4e-9))
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures["gap_ns"] == pytest.approx(-1.0, abs=1e-4)


# Balance against the row limit, ph1 longer and ph2 longer

@pytest.mark.parametrize("difference_ns, inside", [
    (0.0, True), (1.59, True), (1.61, False), (-1.59, True), (-1.61, False)])
def test_balance_against_row(tmp_path, difference_ns, inside):
    print(f"ph1 high {difference_ns} ns longer than ph2")
    write(tmp_path, synthetic(4e-9, 4e-9, skew=difference_ns * 1e-9 / 2))
    code, figures, _ = post(tmp_path)
    assert code == 0
    signed = difference_ns * 1e-9 / PERIOD * 100
    assert figures["high_diff_signed_pct"] == pytest.approx(signed, abs=1e-5)
    assert figures["high_diff_pct"] == pytest.approx(abs(signed), abs=1e-5)
    assert holds(rows()["clkgen_balance"], figures["high_diff_pct"]) is inside


@pytest.mark.parametrize("longer", ["ph1", "ph2"])
def test_balance_sign_shows_longer_phase(tmp_path, longer):
    skew = 0.4e-9 if longer == "ph1" else -0.4e-9
    print(f"{longer} high 0.8 ns longer than the other phase")
    write(tmp_path, synthetic(4e-9, 4e-9, skew=skew))
    code, figures, output = post(tmp_path)
    assert code == 0
    high = {name: float(value) for name, value in re.findall(r"^(ph[12]): mean high time (\S+) ns$", output, re.M)}
    assert (high["ph1"] > high["ph2"]) is (longer == "ph1")
    assert (figures["high_diff_signed_pct"] > 0) is (longer == "ph1")
    assert figures["high_diff_pct"] == pytest.approx(0.05, abs=1e-5)


# Broken waveforms

def good():
    return synthetic(4e-9, 4e-9)


def truncated(cut):
    lines = good().splitlines(keepends=True)
    half = len(lines) // 2
    return "".join(lines[:half]) + lines[half][:cut]


def garbled():
    lines = good().splitlines()
    lines[40] = lines[40].replace("e", "#", 1)
    return "\n".join(lines) + "\n"


def flat_ph2():
    lines = good().splitlines()
    return "\n".join([lines[0]] + [" ".join(line.split()[:4] + ["0", "1.8", "1.8"]) for line in lines[1:]]) + "\n"


@pytest.mark.parametrize("case, text, words", [
    ("missing", None, "no waveform at"),
    ("empty", "", "is empty"),
    ("header only", good().splitlines()[0] + "\n", "too few"),
    ("garbled row", garbled(), "garbled row"),
    ("garbled header", good().replace("time", "tmie", 1), "garbled header"),
    ("truncated within a row", truncated(40), "truncated"),
    ("truncated in the last number", truncated(-5), "truncated"),
    ("one period", synthetic(4e-9, 4e-9, periods=1), "whole clock periods recorded"),
    ("ph2 never switches", flat_ph2(), "ph2 never switches"),
])
def test_broken_waveform_fails(tmp_path, case, text, words):
    print(f"waveform: {case}")
    if text is not None:
        write(tmp_path, text)
    code, figures, output = post(tmp_path)
    assert code != 0
    assert words in output
    assert not {"gap_ns", "gap_max_ns", "high_diff_pct", "high_diff_signed_pct"} & set(figures)


# Second simulation: ngspice meas on the schematic netlists at tt

def test_gap_against_ngspice_meas(tmp_path, ngspice):
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("clkgen", "chopper")]
    deck = ROOT / "build" / "bench" / "phases.spice"
    for path in netlists + [deck]:
        assert path.is_file(), f"{path} is missing; make builds it before the tests"

    # add the models, supply and cells, and measure each edge pair where the phases bench stops
    library = os.path.join(tech.pdk_root(), "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    level = VDD / 2
    measures = []
    for index in range(1, 3):
        measures.append(f"meas tran gap12_{index} trig v(ph1b) val={level} rise={index} "
                        f"targ v(ph2) val={level} rise={index}")
        measures.append(f"meas tran gap21_{index} trig v(ph2b) val={level} rise={index} "
                        f"targ v(ph1) val={level} rise={index}")
        measures.append(f"meas tran lag1_{index} trig v(ph1) val={level} fall={index} "
                        f"targ v(ph1b) val={level} rise={index}")
        measures.append(f"meas tran lead2_{index} trig v(ph2) val={level} rise={index} "
                        f"targ v(ph2b) val={level} fall={index}")

    # measure one whole high pulse of each phase
    measures.append(f"meas tran high1 trig v(ph1) val={level} rise=1 targ v(ph1) val={level} fall=2")
    measures.append(f"meas tran high2 trig v(ph2) val={level} rise=1 targ v(ph2) val={level} fall=1")
    text = deck.read_text()
    body = text.split("\n", 1)[1].replace("\n.endc", "\n" + "\n".join(measures) + "\n.endc", 1)
    includes = "".join(f".include {path}\n" for path in netlists)
    (tmp_path / "phases.spice").write_text(
        f"* phases at tt, measured twice\n.lib {library} tt\n.temp 27\n.param vdd={VDD}\n{includes}{body}")

    print("running the phases deck at tt")
    measured, output = ngspice(tmp_path / "phases.spice", timeout=1200)
    for name in ("gap12", "gap21", "lag1", "lead2"):
        for index in range(1, 3):
            assert f"{name}_{index}" in measured, output
    assert "high1" in measured and "high2" in measured, output

    # a switch is fully off when its phb rises, and the other starts on its ph rising
    assert all(measured[f"lag1_{index}"] > 0 and measured[f"lead2_{index}"] > 0 for index in range(1, 3))
    gaps = [measured[f"{name}_{index}"] * 1e9 for name in ("gap12", "gap21") for index in range(1, 3)]
    print(f"ngspice meas: gaps {min(gaps):.4f} ns to {max(gaps):.4f} ns")

    code, figures, _ = post(tmp_path)
    assert code == 0
    assert figures["gap_ns"] == pytest.approx(min(gaps), rel=0.02)
    assert figures["gap_max_ns"] == pytest.approx(max(gaps), rel=0.02)

    # compare the signed balance, ph1 minus ph2, within 32 ps
    signed = (measured["high1"] - measured["high2"]) / PERIOD * 100
    print(f"ngspice meas: ph1 high {measured['high1'] * 1e9:.4f} ns, ph2 high {measured['high2'] * 1e9:.4f} ns, "
          f"{signed:+.5f} % of the period")
    assert figures["high_diff_signed_pct"] == pytest.approx(signed, abs=0.002)
