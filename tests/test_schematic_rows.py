# Tests of the schematic-rows check

import pytest

from tutbrick.check import schematic_rows as rows

CONFIG = '''include = "{lock}"

[[spec]]
name = "stability_dm"
figure = "stability.pm_dm_deg"
min = 45

[[spec]]
name = "clkgen_gap"
figure = "phases.gap_ns"
min = 2
'''

LOCK = '''[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 19.8
max = 20.2

[[spec]]
name = "psrr"
figure = "gain.psrr_db"
min = 80
stretch = true
'''

MET = """gain tt: gain_db=19.993
row gain, met on the schematic: 19.9894 dB (at least 19.8, at most 20.2) at ss_hot
row stability_dm, met on the schematic: 51.5211 deg (at least 45) at ff_cold
Not a sign-off.
"""


@pytest.fixture
def config(tmp_path):
    lock = tmp_path / "lock.toml"
    lock.write_text(LOCK)
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.format(lock=lock))
    return path


def run(tmp_path, config, text, benches=("gain", "stability")):
    output = tmp_path / "sim.txt"
    output.write_text(text)
    return rows.main(["--config", str(config), "--output", str(output), "--benches", *benches])


def test_rows_of_the_benches_with_includes(config):
    assert rows.expected(rows.load(config), ["gain", "stability"]) == ["stability_dm", "gain"]


def test_all_met_passes(tmp_path, config):
    assert run(tmp_path, config, MET) == 0


def test_a_missed_row_fails(tmp_path, config):
    text = MET.replace("row gain, met", "row gain, missed")
    assert run(tmp_path, config, text) == 1


def test_a_missing_row_fails(tmp_path, config):
    text = "".join(line + "\n" for line in MET.splitlines() if not line.startswith("row gain"))
    assert run(tmp_path, config, text) == 1


def test_a_row_printed_twice_fails(tmp_path, config):
    text = MET + "row gain, met on the schematic: 19.99 dB at tt\n"
    assert run(tmp_path, config, text) == 1


def test_a_garbled_row_line_fails(tmp_path, config):
    text = MET.replace("row gain, met on the schematic:", "row gain met on schematic")
    assert run(tmp_path, config, text) == 1


def test_empty_output_fails(tmp_path, config):
    assert run(tmp_path, config, "") == 1


def test_missing_output_cannot_run(tmp_path, config):
    assert rows.main(["--config", str(config), "--output", str(tmp_path / "none.txt"), "--benches", "gain"]) == 2


def test_garbled_config_cannot_run(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text("[[spec]\nname = ")
    assert run(tmp_path, path, MET) == 2


def test_benches_that_no_row_names_cannot_run(tmp_path, config):
    assert run(tmp_path, config, MET, benches=("fft",)) == 2
