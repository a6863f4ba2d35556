# Chopped benches on a linear stand-in of the block

import shutil
import subprocess
from pathlib import Path

import pytest

from tutbrick.bench import chop, fft, waveform

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "linear_chopamp.spice"
VDD = 1.8


def run_bench(name, folder, vos=0.0):
    """Run a built testbench deck on the stand-in in folder, and return the ngspice log."""
    deck = ROOT / "build" / "bench" / f"{name}.spice"
    if not deck.is_file():
        pytest.fail(f"{deck} is missing; make builds it")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")

    # add the supply, the stand-in and its offset ahead of the deck's end
    text = deck.read_text()
    assert text.rstrip().endswith(".end"), f"{deck} does not end with .end"
    lines = f".param vdd={VDD}\n.include {STAND_IN}\n.param vos_ref={vos}\n"
    body = text.rstrip()[: -len(".end")]
    (folder / "run.sp").write_text(body + lines + ".end\n")
    print(f"running {name} with vos_ref = {vos} V in {folder}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def printed(log, name):
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


# The output chopper turns an offset after the input chopper into a square wave
# of +-11 x vos. Phase 1 (clk low) lasts 50.5 % of the period, so the output
# averages 11 x vos x 1 %, and the input-referred offset is 0.011 x vos.
@pytest.mark.parametrize("vos, expected_uv", [(0.0, 0.0), (4e-3, 44.0), (-4e-3, -44.0)])
def test_chop_reads_the_clock_share_of_a_known_offset(tmp_path, vos, expected_uv):
    log = run_bench("chop", tmp_path, vos)
    figures = chop.measure(waveform.read(tmp_path / chop.WAVEFORM, chop.SIGNALS))
    meas_uv = printed(log, "meas_offset_uv")
    print(f"vos {vos * 1e3:+.1f} mV: post script {figures.offset_v * 1e6:+.4f} uV, ngspice avg {meas_uv:+.4f} uV, "
          f"hand {expected_uv:+.1f} uV")
    assert abs(figures.offset_v * 1e6 - expected_uv) < 1.0
    assert abs(meas_uv - figures.offset_v * 1e6) < 0.1


def test_fft_reads_the_stand_in_below_100_dbc(tmp_path):
    run_bench("fft", tmp_path)
    figures = fft.measure(waveform.read(tmp_path / fft.WAVEFORM, fft.SIGNALS))
    print(f"thd {figures.thd_dbc:.2f} dBc, chopped gain {figures.chopped_gain_db:.4f} dB")
    assert figures.thd_dbc < -100
    assert abs(figures.chopped_gain_db - 20) < 0.2
