# Switch charge injection

import os
from pathlib import Path

import pytest

from tutbrick import tech
from tutbrick.cells import tgate_cells

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
MID = VDD / 2
EPSILON_OX = 3.9 * 8.854e-12  # F/m

# oxide thickness and overlap per um of width (cgso + cgsl + cf) of the kit's tt model cards
TOXE = {"n": 4.148e-9, "p": 4.23e-9}
OVERLAP_FF_PER_UM = {"n": 0.2393 + 0.0231 + 0.01, "p": 0.02}


def switch():
    cell = next(cell for cell in tgate_cells() if cell.name == "chopper")
    return cell.primitives[0]


def threshold(points):
    """Threshold by linear extrapolation of the current at the point of greatest slope.

    points: (overdrive voltage from the source, current) with the voltage rising.
    """
    slopes = [((i1 - i0) / (v1 - v0), v0, i0) for (v0, i0), (v1, i1) in zip(points, points[1:])]
    slope, voltage, current = max(slopes)
    return voltage - current / slope


def read_sweep(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return [(float(row[0]), float(row[1])) for row in rows[1:]]


def test_injection_against_hand_estimate(tmp_path, ngspice):
    netlist = ROOT / "build" / "netlist" / "chopper.spice"
    deck = ROOT / "build" / "bench" / "injection.spice"
    for path in (netlist, deck):
        assert path.is_file(), f"{path} is missing; make builds it before the tests"
    dut = switch()
    w_n, w_p = dut.w_n * dut.fingers / 1000, dut.w_p * dut.fingers / 1000
    l_n, l_p = dut.l_n / 1000, dut.l_p / 1000
    print(f"switch: nfet {w_n} um x {l_n} um, pfet {w_p} um x {l_p} um")

    # One copy of each device, 5 mV across it at mid-rail, off through the
    # transient and its gate swept afterwards. It has its own source node,
    # so the switch's charge alone flows through ia's source.
    devices = f"""
Vsource_vt source_vt GND {MID}
Vsweep_n gate_n GND 0
Vsweep_p gate_p GND {VDD}
Vdrain_n drain_n GND {MID + 0.005}
Vdrain_p drain_p GND {MID - 0.005}
XVN drain_n gate_n source_vt GND sky130_fd_pr__nfet_01v8_lvt L={l_n} W={w_n} nf={dut.fingers}
XVP drain_p gate_p source_vt vdd sky130_fd_pr__pfet_01v8_lvt L={l_p} W={w_p} nf={dut.fingers}
"""
    sweeps = """
set wr_singlescale
set wr_vecnames
dc vsweep_n 0 1.8 5m
wrdata threshold_n.txt -i(vdrain_n)
dc vsweep_p 1.8 0 -5m
wrdata threshold_p.txt i(vdrain_p)
"""
    library = os.path.join(tech.pdk_root(), "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    body = deck.read_text().split("\n", 1)[1]
    body = body.replace("**** begin user architecture code", devices + "**** begin user architecture code", 1)
    body = body.replace("\n.endc", "\n" + sweeps + ".endc", 1)
    (tmp_path / "injection.spice").write_text(
        f"* injection at tt against a hand estimate\n.lib {library} tt\n.temp 27\n.param vdd={VDD}\n"
        f".include {netlist}\n{body}")

    print("running the injection deck at tt")
    measured, output = ngspice(tmp_path / "injection.spice", timeout=600)
    for name in ("q_n_off_fc", "q_n_on_fc", "q_p_off_fc", "q_p_on_fc"):
        assert name in measured, output

    # thresholds from the sweeps, overdrive taken from the source at mid-rail
    sweep_n = [(gate - MID, current) for gate, current in read_sweep(tmp_path / "threshold_n.txt")]
    sweep_p = sorted((MID - gate, current) for gate, current in read_sweep(tmp_path / "threshold_p.txt"))
    vt = {"n": threshold(sweep_n), "p": threshold(sweep_p)}
    print(f"thresholds at mid-rail: nfet {vt['n']:.3f} V, pfet {vt['p']:.3f} V")
    assert 0.2 < vt["n"] < MID and 0.2 < vt["p"] < MID

    # half the channel charge and the whole overlap swing go into ia
    estimate = {}
    for polarity, width, length, sign in (("n", w_n, l_n, -1), ("p", w_p, l_p, 1)):
        cox = EPSILON_OX / TOXE[polarity] * 1e3  # fF/um2
        channel = width * length * cox * (MID - vt[polarity])
        overlap = width * OVERLAP_FF_PER_UM[polarity] * VDD
        estimate[polarity] = sign * (channel / 2 + overlap)
        print(f"{polarity}fet: channel {channel:.3f} fC, overlap {overlap:.3f} fC, "
              f"estimate {estimate[polarity]:+.3f} fC at turn-off")

    # Each device's turn-on must take back what its turn-off put in, and the
    # turn-off charge must stand within 0.7 to 1.4 times the estimate, so a
    # factor of two or a swapped sign fails.
    for polarity in ("n", "p"):
        off, on = measured[f"q_{polarity}_off_fc"], measured[f"q_{polarity}_on_fc"]
        ratio = off / estimate[polarity]
        print(f"{polarity}fet: {off:+.3f} fC at turn-off, {on:+.3f} fC at turn-on, {ratio:.2f} of the estimate")
        assert 0.7 <= ratio <= 1.4
        assert on == pytest.approx(-off, rel=0.05)
