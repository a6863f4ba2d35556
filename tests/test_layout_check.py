# Layout check tests

import importlib.util
import subprocess
import sys
from fractions import Fraction
from math import hypot
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CHECK_LIST = CASES / "layout_check_cases.toml"

sys.path.insert(0, str(REPO))
from tutbrick.check.layout import CellNets, CheckError, check_cell  # noqa: E402

_spec = importlib.util.spec_from_file_location("layout_cases", CASES / "layout_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def run(gds, cell, check_list=CHECK_LIST):
    print(f"\n--- check {cell} from {gds.name}")
    return check_cell(gds, cell, check_list, log=print)


def run_cli(*args):
    command = [sys.executable, "-m", "tutbrick.check.layout", *map(str, args)]
    print(f"\n--- {' '.join(command[1:])}")
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def only_centroid(report):
    assert len(report.centroids) == 1
    return report.centroids[0]


def ring_status(report, layer, ring="input_pair_ring"):
    result = report.ring_result(ring, layer)
    assert result is not None, f"no {layer} result for {ring}"
    return result


# Matched pair

def test_clean_pair_passes(tmp_path):
    report = run(cases.pair(tmp_path / "clean.gds"), "pair_abba")
    centroid = only_centroid(report)
    assert centroid.ok
    assert (centroid.dx_nm, centroid.dy_nm, centroid.offset_nm) == (0.0, 0.0, 0.0)
    assert report.worst_offset_nm == 0.0 and report.worst_group == "input_pair"
    assert report.passed and report.exit_code == 0
    assert report.lines[-1] == "LAYOUT CHECK PASS"


def test_pin_label_is_found(tmp_path):
    report = run(cases.pair(tmp_path / "pin.gds", pin_label=True), "pair_abba")
    assert report.passed


@pytest.mark.parametrize("finger", [1, 2, 3, 4])
def test_finger_moved_one_grid_fails(tmp_path, finger):
    gds = cases.pair(tmp_path / "moved.gds", moves={finger: cases.GRID})
    report = run(gds, "pair_abba")
    centroid = only_centroid(report)
    assert not centroid.ok
    assert centroid.offset_nm == pytest.approx(cases.GRID / 2, abs=1e-9)
    assert report.exit_code == 1
    assert report.lines[-1] == "LAYOUT CHECK FAIL"
    assert "centroid input_pair ga~gb offset 2.500 nm FAIL" in report.lines


def test_device_moved_fails(tmp_path):
    shift = 10 * cases.GRID
    gds = cases.pair(tmp_path / "device.gds", moves={2: shift, 3: shift})
    report = run(gds, "pair_abba")
    centroid = only_centroid(report)
    assert not centroid.ok
    assert centroid.dx_nm == pytest.approx(shift, abs=1e-9)
    assert report.exit_code == 1


def test_device_moved_one_dbu_fails(tmp_path):
    gds = cases.pair(tmp_path / "dbu.gds", moves={2: 1, 3: 1})
    report = run(gds, "pair_abba")
    centroid = only_centroid(report)
    assert not centroid.ok
    assert centroid.offset_nm == pytest.approx(cases.DBU * 1000, abs=1e-9)
    assert report.exit_code == 1


@pytest.mark.parametrize("pattern", ["DABBAD", "DABBAABBAD"])
def test_finger_moved_one_dbu_fails(tmp_path, pattern):
    fingers = len(cases.fingers(cases.Row(pattern=pattern), "B"))
    gds = cases.pair(tmp_path / "dbu.gds", pattern=pattern, moves={2: 1})
    report = run(gds, "pair_abba")
    centroid = only_centroid(report)
    assert not centroid.ok
    assert centroid.offset_nm == pytest.approx(1 / fingers, abs=1e-9)
    assert report.exit_code == 1


def test_shorted_gates_fail(tmp_path):
    report = run(cases.pair(tmp_path / "short.gds", cell_name="pair_shorted", short=True), "pair_shorted")
    assert "short ga~gb one net FAIL" in report.lines
    assert report.exit_code == 1


# Hand calculation

@pytest.mark.parametrize("pattern", ["DABBAD", "DABBAABBAD"])
@pytest.mark.parametrize("role", ["A", "B"])
@pytest.mark.parametrize("move", [5, -5, 35])
def test_offset_matches_hand_calculation(tmp_path, pattern, role, move):
    row = cases.Row(pattern=pattern)
    moved = cases.fingers(row, role)[0]
    count = len(cases.fingers(row, role))
    gds = cases.pair(tmp_path / "hand.gds", pattern=pattern, moves={moved: move})
    centroid = only_centroid(run(gds, "pair_abba"))

    # Shift of the second centroid (gb) relative to the first (ga)
    expected = move / count if role == "B" else -move / count
    print(f"expected dx {expected} nm, got {centroid.dx_nm} nm")
    assert abs(centroid.dx_nm - expected) < 1e-9
    assert abs(centroid.dy_nm) < 1e-9
    assert abs(centroid.offset_nm - abs(expected)) < 1e-9
    assert not centroid.ok


def test_notch_offset_matches_hand_calculation(tmp_path):
    length, width, pitch, depth = cases.FINGER_LENGTH, cases.FINGER_WIDTH, cases.PITCH, 200
    gds = cases.pair(tmp_path / "notch.gds", notches={1: depth})
    centroid = only_centroid(run(gds, "pair_abba"))

    # Fingers of ga at 1 (notched from the top) and 4, gb at 2 and 3
    def centre(index):
        return Fraction(index * pitch + length, 1) - Fraction(length, 2)

    areas_a = [(width - depth, centre(1), Fraction(width - depth, 2)), (width, centre(4), Fraction(width, 2))]
    total_a = sum(height for height, _, _ in areas_a)
    x_a = sum(height * x for height, x, _ in areas_a) / total_a
    y_a = sum(height * y for height, _, y in areas_a) / total_a
    x_b, y_b = (centre(2) + centre(3)) / 2, Fraction(width, 2)
    dx, dy = float(x_b - x_a), float(y_b - y_a)
    print(f"expected dx {dx} dy {dy} nm, got {centroid.dx_nm} {centroid.dy_nm} nm")

    assert abs(centroid.dx_nm - dx) < 1e-9
    assert abs(centroid.dy_nm - dy) < 1e-9
    assert abs(centroid.offset_nm - hypot(dx, dy)) < 1e-9
    assert not centroid.ok


@pytest.mark.parametrize("depth", [1, 200])
def test_vertical_offset_alone_fails(tmp_path, depth):
    gds = cases.pair(tmp_path / "notch.gds", notches={1: depth, 4: depth})
    centroid = only_centroid(run(gds, "pair_abba"))

    # Both ga fingers lose the same height at the top, so only y moves
    assert centroid.dx_nm == 0.0
    assert abs(centroid.dy_nm - depth / 2) < 1e-9
    assert not centroid.ok


# Two groups

@pytest.mark.parametrize("cell", ["two_pairs", "two_pairs_reversed"])
@pytest.mark.parametrize("worse", ["first_pair", "second_pair"])
def test_worse_group_is_reported(tmp_path, cell, worse):
    small, large = {2: 5}, {2: 10}
    first, second = (large, small) if worse == "first_pair" else (small, large)
    report = run(cases.two_pairs(tmp_path / "two.gds", cell, first, second), cell)
    offsets = {result.group: result.offset_nm for result in report.centroids}
    assert offsets["first_pair"] == pytest.approx(first[2] / 2, abs=1e-9)
    assert offsets["second_pair"] == pytest.approx(second[2] / 2, abs=1e-9)
    assert report.worst_group == worse
    assert report.worst_offset_nm == pytest.approx(5.0, abs=1e-9)
    assert f"worst centroid offset 5.000 nm (group {worse})" in report.lines
    assert report.exit_code == 1


def test_two_clean_pairs_pass(tmp_path):
    report = run(cases.two_pairs(tmp_path / "two.gds", "two_pairs", {}, {}), "two_pairs")
    assert report.passed
    assert report.worst_group == "first_pair"


# Guard ring

def test_closed_ring_passes(tmp_path):
    report = run(cases.pair(tmp_path / "ring.gds"), "pair_abba")
    for layer in ("tap", "li", "met1", "nwell", "psdm"):
        assert ring_status(report, layer).ok
    assert "ring input_pair_ring met1 closed ok" in report.lines


def test_ntap_ring_in_nwell_passes(tmp_path):
    report = run(cases.pair(tmp_path / "ntap.gds", cell_name="pair_nwell", ring="ntap"), "pair_nwell")
    assert report.passed
    assert "ring input_pair_ring tap inside nwell ok" in report.lines


def test_ring_without_devices_passes(tmp_path):
    report = run(cases.pair(tmp_path / "bare.gds", cell_name="ring_alone"), "ring_alone")
    assert report.passed
    assert report.worst_group is None


@pytest.mark.parametrize("layer", ["tap", "li", "met1"])
def test_ring_gap_fails(tmp_path, layer):
    report = run(cases.pair(tmp_path / "gap.gds", gap=layer), "pair_abba")
    for other in ("tap", "li", "met1"):
        result = ring_status(report, other)
        assert result.ok == (other != layer)
    assert ring_status(report, layer).status == "open"
    assert f"ring input_pair_ring {layer} open FAIL" in report.lines
    assert report.exit_code == 1


def test_ntap_listed_as_ptap_fails(tmp_path):
    gds = cases.pair(tmp_path / "kind.gds", cell_name="pair_ntap_as_ptap", ring="ntap")
    report = run(gds, "pair_ntap_as_ptap")
    assert ring_status(report, "tap").ok
    assert not ring_status(report, "nwell").ok
    assert not ring_status(report, "psdm").ok
    assert report.exit_code == 1


def test_ptap_listed_as_ntap_fails(tmp_path):
    gds = cases.pair(tmp_path / "kind.gds", cell_name="pair_ptap_as_ntap", ring="ptap")
    report = run(gds, "pair_ptap_as_ntap")
    assert not ring_status(report, "nwell").ok
    assert not ring_status(report, "nsdm").ok
    assert report.exit_code == 1


def test_ring_beside_devices_fails(tmp_path):
    gds = cases.pair(tmp_path / "beside.gds", cell_name="pair_ring_beside", shift=8000)
    report = run(gds, "pair_ring_beside")
    for layer in ("tap", "li", "met1"):
        result = ring_status(report, layer)
        assert not result.ok
        assert result.status == "closed, ga,gb not enclosed"
    assert report.exit_code == 1


def test_ring_missing_fails(tmp_path):
    report = run(cases.pair(tmp_path / "noring.gds", cell_name="ring_alone", ring=None,
                            pattern="DABBAD", dummy="vss"), "ring_alone")
    for layer in ("tap", "met1"):
        assert ring_status(report, layer, "bare_ring").status == "absent"
    assert ring_status(report, "li", "bare_ring").status == "open"
    assert report.exit_code == 1


# Cannot run

def expect_error(gds, cell, check_list, words):
    with pytest.raises(CheckError) as caught:
        run(gds, cell, check_list)
    print(f"error: {caught.value}")
    assert words in str(caught.value)
    report = caught.value.report
    assert report is not None and not report.passed and report.exit_code == 2
    assert report.lines[-1] == "LAYOUT CHECK ERROR"

    result = run_cli("--gds", gds, "--cell", cell, "--list", check_list)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "LAYOUT CHECK ERROR"


def test_missing_gds_errors(tmp_path):
    expect_error(tmp_path / "absent.gds", "pair_abba", CHECK_LIST, "not found")


def test_unreadable_gds_errors(tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_bytes(b"not a stream file\n" * 8)
    expect_error(gds, "pair_abba", CHECK_LIST, "cannot be read")


def test_missing_cell_errors(tmp_path):
    gds = cases.pair(tmp_path / "other.gds", cell_name="pair_nwell")
    expect_error(gds, "pair_abba", CHECK_LIST, "cell pair_abba not found")


def test_unlisted_cell_errors(tmp_path):
    gds = cases.pair(tmp_path / "unlisted.gds", cell_name="pair_unlisted")
    expect_error(gds, "pair_unlisted", CHECK_LIST, "no group or ring listed")


def test_missing_list_errors(tmp_path):
    expect_error(cases.pair(tmp_path / "clean.gds"), "pair_abba", tmp_path / "absent.toml", "not found")


GARBLED_LISTS = {
    "syntax": ('[[group]\ncell = "pair_abba"\n', "not valid TOML"),
    "unknown_key": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\ntolerance = 0.1\n',
                    "unknown key tolerance"),
    "plain_table": ('[group]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\n', "array of tables"),
    "unknown_table": ('[[pair]]\ncell = "pair_abba"\n', "unknown key pair"),
    "missing_key": ('[[ring]]\ncell = "pair_abba"\nname = "r"\nnet = "vss"\nkind = "ptap"\n',
                    "missing key encloses"),
    "wrong_kind": ('[[ring]]\ncell = "pair_abba"\nname = "r"\nnet = "vss"\nkind = "nokit"\nencloses = []\n',
                   "neither ptap nor ntap"),
    "one_net": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga"]\n', "at least two nets"),
    "nets_text": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = "ga gb"\n', "list of net names"),
    "twice": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\n' * 2, "listed twice"),
    "group_kind": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\nkind = "diode"\n',
                   "kind 'diode' is not one of gate, channel, resistor, mim, mirrored"),
    "no_members": ('[[group]]\ncell = "pair_abba"\nname = "p"\n', "missing key nets, or the terminals"),
    "nets_and_gate": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\ngate = "ga"\n',
                      "give 'nets' or the terminals (gate), not both"),
    "gate_and_gates": ('[[group]]\ncell = "pair_abba"\nname = "p"\ngate = "ga"\ngates = ["ga", "gb"]\n'
                       'drain = "d"\n', "give 'gate' or 'gates', not both"),
    "no_drain": ('[[group]]\ncell = "pair_abba"\nname = "p"\ngates = ["ga", "gb"]\n',
                 "needs 'drain' or 'drains'"),
    "no_gate": ('[[group]]\ncell = "pair_abba"\nname = "p"\ndrains = ["da", "db"]\n',
                "needs 'gate' or 'gates'"),
    "no_terminal_list": ('[[group]]\ncell = "pair_abba"\nname = "p"\ngate = "ga"\ndrain = "da"\n',
                         "needs 'gates' or 'drains' as a list"),
    "terminal_lengths": ('[[group]]\ncell = "pair_abba"\nname = "p"\ngates = ["ga", "gb"]\n'
                         'drains = ["da", "db", "dc"]\n', "must name as many nets as each other"),
    "one_member": ('[[group]]\ncell = "pair_abba"\nname = "p"\ngate = "ga"\ndrains = ["da"]\n',
                   "at least two members"),
    "drains_twice": ('[[group]]\ncell = "pair_abba"\nname = "p"\ngate = "ga"\ndrains = ["da", "da"]\n',
                     "'drains' names a net twice"),
    "gate_number": ('[[group]]\ncell = "pair_abba"\nname = "p"\ngate = 1\ndrains = ["da", "db"]\n',
                    "'gate' must be a non-empty string"),
    "drains_text": ('[[group]]\ncell = "pair_abba"\nname = "p"\ngate = "ga"\ndrains = "da db"\n',
                    "'drains' must be a list of net names"),
    "terminal_kind": ('[[group]]\ncell = "pair_abba"\nname = "p"\nkind = "gate"\ngate = "ga"\n'
                      'drains = ["da", "db"]\n', "takes kind channel or mirrored, not 'gate'"),
    "mirrored_three": ('[[group]]\ncell = "pair_abba"\nname = "p"\nkind = "mirrored"\n'
                       'nets = ["ga", "gb", "gc"]\n', "exactly two members"),
    "mirrored_ratio": ('[[group]]\ncell = "pair_abba"\nname = "p"\nkind = "mirrored"\n'
                       'nets = ["ga", "gb"]\nratio = [1, 1]\n', "'ratio' does not apply to a mirrored group"),
    "ratio_length": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\nratio = [1]\n',
                     "'ratio' must be a list of 2 positive whole numbers"),
    "ratio_zero": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\nratio = [1, 0]\n',
                   "'ratio' must be a list of 2 positive whole numbers"),
    "ratio_float": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\nratio = [1, 2.0]\n',
                    "'ratio' must be a list of 2 positive whole numbers"),
    "ratio_bool": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\nratio = [true, 1]\n',
                   "'ratio' must be a list of 2 positive whole numbers"),
    "ratio_text": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\nratio = "1:2"\n',
                   "'ratio' must be a list of 2 positive whole numbers"),
    "miss_empty": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\nmiss = ""\n',
                   "'miss' must give the reason as text"),
    "miss_blank": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\nmiss = "  "\n',
                   "'miss' must give the reason as text"),
    "miss_number": ('[[group]]\ncell = "pair_abba"\nname = "p"\nnets = ["ga", "gb"]\nmiss = 1\n',
                    "'miss' must give the reason as text"),
}


@pytest.mark.parametrize("fault", sorted(GARBLED_LISTS))
def test_garbled_list_errors(tmp_path, fault):
    text, words = GARBLED_LISTS[fault]
    check_list = tmp_path / "garbled.toml"
    check_list.write_text(text)
    expect_error(cases.pair(tmp_path / "clean.gds"), "pair_abba", check_list, words)


def test_unlabelled_net_errors(tmp_path):
    gds = cases.pair(tmp_path / "unlabelled.gds", cell_name="pair_unlabelled")
    expect_error(gds, "pair_unlabelled", CHECK_LIST, "net gx has no label")


def test_net_without_gate_area_errors(tmp_path):
    gds = cases.pair(tmp_path / "nogate.gds", cell_name="pair_no_gate")
    expect_error(gds, "pair_no_gate", CHECK_LIST, "net vss has no gate area")


# Command line

def test_cli_pass_writes_report(tmp_path):
    gds = cases.pair(tmp_path / "clean.gds")
    out = tmp_path / "check" / "pair_abba.txt"
    result = run_cli("--gds", gds, "--cell", "pair_abba", "--list", CHECK_LIST, "--out", out)
    assert result.returncode == 0
    assert out.read_text() == result.stdout
    assert result.stdout.splitlines()[-2:] == [
        "worst centroid offset 0.000 nm (group input_pair)",
        "LAYOUT CHECK PASS",
    ]


def test_cli_open_ring_fails(tmp_path):
    gds = cases.pair(tmp_path / "gap.gds", gap="met1")
    out = tmp_path / "gap.txt"
    result = run_cli("--gds", gds, "--cell", "pair_abba", "--list", CHECK_LIST, "--out", out)
    assert result.returncode == 1
    assert "ring input_pair_ring met1 open FAIL" in out.read_text().splitlines()
    assert out.read_text().splitlines()[-1] == "LAYOUT CHECK FAIL"


def test_cli_error_writes_report(tmp_path):
    out = tmp_path / "missing.txt"
    result = run_cli("--gds", tmp_path / "absent.gds", "--cell", "pair_abba", "--list", CHECK_LIST, "--out", out)
    assert result.returncode == 2
    assert out.read_text().splitlines()[-1] == "LAYOUT CHECK ERROR"


# Cases found by reasoning

def test_label_on_unconnected_piece_fails(tmp_path):
    gds = cases.pair(tmp_path / "split.gds")
    layout = cases.db.Layout()
    layout.read(str(gds))
    cell = layout.cell("pair_abba")
    far = cell.bbox().right + 3000

    # add a labelled ga piece that touches nothing
    cell.shapes(layout.layer(68, 20)).insert(cases.db.Box(far, 0, far + 600, 600))
    cell.shapes(layout.layer(68, 5)).insert(cases.db.Text("ga", cases.db.Trans(cases.db.Vector(far + 300, 300))))
    layout.write(str(gds))
    report = run(gds, "pair_abba")
    assert "net ga labelled on 2 separate pieces FAIL" in report.lines
    assert report.exit_code == 1


def test_ring_with_inner_strap_passes(tmp_path):
    gds = cases.two_pairs(tmp_path / "strap.gds", "two_pairs_strapped", {}, {})
    layout = cases.db.Layout()
    layout.read(str(gds))
    cell = layout.cell("two_pairs_strapped")
    box = cell.bbox()

    # join the left and right sides of the ring in met1 between the two pairs
    cell.shapes(layout.layer(68, 20)).insert(cases.db.Box(box.left + 100, 2400, box.right - 100, 2700))
    layout.write(str(gds))
    report = run(gds, "two_pairs_strapped")
    assert report.passed


def test_unequal_gate_area_fails_ratio(tmp_path):
    report = run(cases.pair(tmp_path / "notch.gds", notches={1: 200}), "pair_abba")
    assert not report.ratio_result("input_pair").ok
    assert "ratio input_pair ga:gb listed 1:1 drawn 1.0000:1.1111 FAIL" in report.lines
    assert report.exit_code == 1


# Resistor ladder

def test_clean_ladder_passes(tmp_path):
    report = run(cases.ladder(tmp_path / "ladder.gds"), "ladder")
    centroid = only_centroid(report)
    assert centroid.ok and centroid.offset_nm == 0.0
    assert report.ratio_result("feedback").ok
    assert "resistors feedback rf_a_p 2 regions 2.9120 um2" in report.lines
    assert "ring ladder_ring encloses rf_a_p: 2 resistors" in report.lines
    for layer in ("tap", "li", "met1", "psdm"):
        assert ring_status(report, layer, "ladder_ring").ok
    assert report.passed and report.lines[-1] == "LAYOUT CHECK PASS"


def test_ladder_found_from_far_ends(tmp_path):
    report = run(cases.ladder(tmp_path / "ladder.gds", cell_name="ladder_far_ends"), "ladder_far_ends")
    assert "resistors feedback rf_a_m 2 regions 2.9120 um2" in report.lines
    assert report.passed


@pytest.mark.parametrize("unit", [1, 4])
@pytest.mark.parametrize("move", [(cases.GRID, 0), (0, cases.GRID)])
def test_ladder_unit_moved_one_grid_fails(tmp_path, unit, move):
    report = run(cases.ladder(tmp_path / "moved.gds", moves={unit: move}), "ladder")
    centroid = only_centroid(report)
    assert not centroid.ok
    assert centroid.offset_nm == pytest.approx(cases.GRID / 2, abs=1e-9)
    assert report.ratio_result("feedback").ok
    assert report.exit_code == 1


@pytest.mark.parametrize("pattern, drawn", [("DABABAD", "1.0000:0.6667"), ("DBABABD", "1.0000:1.5000")])
def test_ladder_extra_unit_fails(tmp_path, pattern, drawn):
    report = run(cases.ladder(tmp_path / "extra.gds", pattern=pattern), "ladder")

    # The extra unit sits in the middle, so only the areas differ
    assert only_centroid(report).ok
    assert f"ratio feedback rf_a_p:rf_b_p listed 1:1 drawn {drawn} FAIL" in report.lines
    assert report.exit_code == 1 and report.lines[-1] == "LAYOUT CHECK FAIL"


def test_resistor_offset_matches_hand_calculation(tmp_path):
    gds = cases.ladder(tmp_path / "hand.gds", moves={1: (15, 20)})
    centroid = only_centroid(run(gds, "ladder"))

    # Pattern DABBAD at a 1500 nm pitch, each body marker 350 nm wide from y -80
    # to 4080. rf_a is units 1 and 4, unit 1 moved by (15, 20): centres
    # x (1690 + 6175) / 2 = 3932.5, y (2020 + 2000) / 2 = 2010. rf_b is units
    # 2 and 3: x (3175 + 4675) / 2 = 3925, y 2000. From rf_a to rf_b the shift
    # is dx -7.5, dy -10, length 12.5 nm.
    print(f"expected dx -7.5 dy -10.0 offset 12.5 nm, got {centroid.dx_nm} {centroid.dy_nm} {centroid.offset_nm}")
    assert (centroid.dx_nm, centroid.dy_nm, centroid.offset_nm) == (-7.5, -10.0, 12.5)
    assert not centroid.ok


def test_ring_leaving_resistor_outside_fails(tmp_path):
    gds = cases.ladder(tmp_path / "short_ring.gds", cell_name="ladder_ring_short",
                       ring_left=cases.ladder_gap_left(1))
    report = run(gds, "ladder_ring_short")
    for layer in ("tap", "li", "met1"):
        assert ring_status(report, layer, "ladder_ring").status == "closed, rf_a_p not enclosed"
    assert report.exit_code == 1


def test_ladder_without_body_marker_errors(tmp_path):
    gds = cases.ladder(tmp_path / "nomarker.gds", polyres=False)
    expect_error(gds, "ladder", CHECK_LIST, "net rf_a_p has no resistor body (66/13)")


def test_ladder_listed_as_gates_errors(tmp_path):
    gds = cases.ladder(tmp_path / "gates.gds", cell_name="ladder_as_gates")
    expect_error(gds, "ladder_as_gates", CHECK_LIST, "net rf_a_p has no gate area")


def test_net_missing_from_layout_errors(tmp_path):
    check_list = tmp_path / "absent_net.toml"
    check_list.write_text('[[group]]\ncell = "ladder"\nname = "feedback"\nkind = "resistor"\n'
                          'nets = ["rf_a_p", "rf_c_p"]\n')
    expect_error(cases.ladder(tmp_path / "ladder.gds"), "ladder", check_list, "net rf_c_p has no label")


def test_group_missing_from_list_errors(tmp_path):
    gds = cases.ladder(tmp_path / "unlisted.gds", cell_name="ladder_unlisted")
    expect_error(gds, "ladder_unlisted", CHECK_LIST, "no group or ring listed for cell ladder_unlisted")


# Listed miss

def test_listed_miss_that_fails_is_reported(tmp_path):
    gds = cases.ladder(tmp_path / "miss.gds", cell_name="ladder_miss", moves={1: (cases.GRID, 0)})
    report = run(gds, "ladder_miss")
    assert not only_centroid(report).ok
    assert "centroid feedback rf_a_p~rf_b_p offset 2.500 nm FAIL" in report.lines
    assert "group feedback listed miss: rf_a unit drawn one grid step off" in report.lines
    assert report.status == "MISS" and report.exit_code == 0 and not report.passed
    assert report.lines[-1] == "LAYOUT CHECK MISS"

    result = run_cli("--gds", gds, "--cell", "ladder_miss", "--list", CHECK_LIST)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "LAYOUT CHECK MISS"


def test_listed_miss_that_passes_fails(tmp_path):
    report = run(cases.ladder(tmp_path / "stale.gds", cell_name="ladder_miss"), "ladder_miss")
    assert "group feedback is listed as a miss but passes; remove its miss FAIL" in report.lines
    assert report.exit_code == 1 and report.lines[-1] == "LAYOUT CHECK FAIL"


def test_listed_miss_excuses_only_its_group(tmp_path):
    gds = cases.mirror(tmp_path / "miss.gds", cell_name="mirror_miss", moves={(0, 2): cases.GRID})
    report = run(gds, "mirror_miss")
    assert report.status == "MISS" and report.exit_code == 0

    gds = cases.mirror(tmp_path / "both.gds", cell_name="mirror_miss", moves={(1, 2): cases.GRID})
    report = run(gds, "mirror_miss")
    assert "group mirror_nodes listed miss: mirror row drawn one grid step off" in report.lines
    assert "centroid mirror_outputs iref~out1 offset 2.500 nm FAIL" in report.lines
    assert report.status == "FAIL" and report.exit_code == 1


# Cascoded mirror

def centroid_of(report, group):
    results = [result for result in report.centroids if result.group == group]
    assert len(results) == 1
    return results[0]


def test_clean_mirror_passes(tmp_path):
    report = run(cases.mirror(tmp_path / "mirror.gds"), "mirror")
    assert "channels mirror_nodes iref_x 4 regions 0.6000 um2" in report.lines
    assert "ratio mirror_nodes iref_x:out1_x listed 1:2 drawn 1.0000:2.0000 ok" in report.lines
    assert "ring mirror_ring encloses gm: 6 gates" in report.lines
    assert report.passed


def test_mirror_listed_in_reverse_passes(tmp_path):
    report = run(cases.mirror(tmp_path / "mirror.gds", cell_name="mirror_reversed"), "mirror_reversed")
    assert "ratio mirror_nodes out1_x:iref_x listed 2:1 drawn 2.0000:1.0000 ok" in report.lines
    assert report.passed


@pytest.mark.parametrize("row, nodes, outputs", [(0, 1.25, 0.0), (1, 1.25, 2.5)])
def test_mirror_unit_moved_one_grid_fails(tmp_path, row, nodes, outputs):
    report = run(cases.mirror(tmp_path / "moved.gds", moves={(row, 2): cases.GRID}), "mirror")

    # A unit of iref in row 0 touches iref_x; in row 1 it touches iref_x and iref
    assert centroid_of(report, "mirror_nodes").offset_nm == pytest.approx(nodes, abs=1e-9)
    assert centroid_of(report, "mirror_outputs").offset_nm == pytest.approx(outputs, abs=1e-9)
    assert report.ratio_result("mirror_nodes").ok and report.ratio_result("mirror_outputs").ok
    assert report.exit_code == 1


@pytest.mark.parametrize("cell", ["mirror", "mirror_reversed"])
@pytest.mark.parametrize("pattern", ["DBABABABD", "DBABBBABD"])
def test_mirror_extra_unit_fails(tmp_path, cell, pattern):
    report = run(cases.mirror(tmp_path / "extra.gds", cell_name=cell, rows=(pattern, pattern)), cell)
    assert centroid_of(report, "mirror_nodes").ok
    assert not report.ratio_result("mirror_nodes").ok
    assert report.exit_code == 1


def test_mirror_listed_without_ratio_fails(tmp_path):
    report = run(cases.mirror(tmp_path / "mirror.gds", cell_name="mirror_unit_ratio"), "mirror_unit_ratio")
    assert "ratio mirror_nodes iref_x:out1_x listed 1:1 drawn 1.0000:2.0000 FAIL" in report.lines
    assert report.exit_code == 1


# MIM capacitors

def test_clean_mim_array_passes(tmp_path):
    report = run(cases.mim(tmp_path / "mim.gds"), "mim")
    assert "plates caps ca 2 regions 32.0000 um2" in report.lines
    assert "ring mim_ring encloses cb: 2 plates" in report.lines
    assert report.passed


def test_top_plate_not_shorted_to_bottom_plate(tmp_path):
    nets = CellNets(cases.mim(tmp_path / "mim.gds"), "mim")
    ids = {name: nets.net_ids(name) for name in ("ca", "cb", "cbot", "vss")}
    print(f"net ids {ids}")
    assert all(len(found) == 1 for found in ids.values())
    assert len(set().union(*ids.values())) == 4


@pytest.mark.parametrize("unit, move", [((0, 0), (cases.GRID, 0)), ((1, 1), (0, cases.GRID))])
def test_mim_unit_moved_one_grid_fails(tmp_path, unit, move):
    report = run(cases.mim(tmp_path / "moved.gds", moves={unit: move}), "mim")
    centroid = only_centroid(report)
    assert not centroid.ok
    assert centroid.offset_nm == pytest.approx(cases.GRID / 2, abs=1e-9)
    assert report.exit_code == 1


@pytest.mark.parametrize("rows, drawn", [(("ABA", "BA"), "1.0000:0.6667"), (("AB", "BAB"), "1.0000:1.5000")])
def test_mim_extra_unit_fails(tmp_path, rows, drawn):
    report = run(cases.mim(tmp_path / "extra.gds", rows=rows), "mim")
    assert f"ratio caps ca:cb listed 1:1 drawn {drawn} FAIL" in report.lines
    assert report.exit_code == 1


def test_mim_without_capm_errors(tmp_path):
    gds = cases.mim(tmp_path / "nocapm.gds", capm=False)
    with pytest.raises(CheckError) as caught:
        run(gds, "mim")

    # Without capm every via3 lands on metal 3, so the plates short first
    assert "short ca~cb one net FAIL" in caught.value.report.lines
    expect_error(gds, "mim", CHECK_LIST, "net ca has no MIM top plate (89/44)")


# Resistor bodies

def test_resistor_body_keeps_its_ends_apart(tmp_path):
    gds = cases.resistor(tmp_path / "resistor.gds")
    nets = CellNets(gds, "resistor_ends")
    ids = {name: nets.net_ids(name) for name in ("rb", "rt")}
    print(f"net ids {ids}")
    assert len(ids["rb"]) == 1 and len(ids["rt"]) == 1
    assert not ids["rb"] & ids["rt"]

    # Either end finds the one body
    for name in ("rb", "rt"):
        assert nets.resistors(name).count() == 1
    assert (nets.resistors("rb") ^ nets.resistors("rt")).is_empty()

    # Listed by both ends, the body would match itself, so the group fails
    report = run(gds, "resistor_ends")
    assert not any(line.startswith("short") for line in report.lines)
    assert "shared ends rb~rt 1.4560 um2 FAIL" in report.lines
    assert report.exit_code == 1


def test_poly_strap_across_body_joins_ends(tmp_path):
    gds = cases.resistor(tmp_path / "strap.gds", strap=True)
    nets = CellNets(gds, "resistor_ends")
    assert nets.net_ids("rb") == nets.net_ids("rt")
    report = run(gds, "resistor_ends")
    assert "short rb~rt one net FAIL" in report.lines
    assert report.exit_code == 1


def test_resistor_walk_stops_at_labelled_link(tmp_path):
    gds = cases.ladder(tmp_path / "links.gds", cell_name="ladder_labelled_links", link_labels=True)
    report = run(gds, "ladder_labelled_links")

    # Each end finds only its first unit: rf_a unit 1 and rf_b unit 2, one pitch apart
    assert "resistors feedback rf_a_p 1 regions 1.4560 um2" in report.lines
    assert "resistors feedback rf_b_p 1 regions 1.4560 um2" in report.lines
    assert only_centroid(report).offset_nm == pytest.approx(cases.RES_PITCH, abs=1e-9)
    assert report.exit_code == 1


# Groups named by terminals

TERMINAL_ROWS = ("DABBAD", "DAABBD")
TERMINAL_AXIS = cases.row_axis(len(TERMINAL_ROWS[0]), cases.MOS_PITCH)
CHANNEL_UM2 = cases.FINGER_LENGTH * cases.FINGER_WIDTH / 1e6


def terminals(path, cell_name, moves=None, centred=True):
    """Load row under cascode row, both centred on x = 0 unless told otherwise."""
    gds = cases.mirror(path, cell_name=cell_name, rows=TERMINAL_ROWS, moves=moves)
    return cases.shifted(gds, cell_name, -TERMINAL_AXIS) if centred else gds


def test_terminal_groups_pass(tmp_path):
    report = run(terminals(tmp_path / "terminals.gds", "terminals"), "terminals")
    assert "channels loads gm/iref_x 2 regions 0.3000 um2" in report.lines
    assert "centroid loads gm/iref_x~gm/out1_x offset 0.000 nm ok" in report.lines
    assert "mirror cascodes gc/iref~gc/out1 offset 0.000 nm unmatched 0.0000 um2 ok" in report.lines
    assert report.worst_group == "loads"
    assert report.passed


def test_drain_nets_count_the_cascodes(tmp_path):
    report = run(terminals(tmp_path / "nets.gds", "terminals_by_nets"), "terminals_by_nets")

    # iref_x holds loads 1, 4 and cascodes 1, 2; out1_x loads 2, 3 and cascodes 3, 4
    assert "channels loads iref_x 4 regions 0.6000 um2" in report.lines
    centroid = only_centroid(report)
    assert (centroid.dx_nm, centroid.dy_nm) == (cases.MOS_PITCH, 0.0)
    assert report.exit_code == 1


def test_members_named_by_gates(tmp_path):
    report = run(terminals(tmp_path / "gates.gds", "terminals_gates"), "terminals_gates")

    # From the loads of iref (row 0, units 1 and 4) to its cascodes (row 1, units 1 and 2)
    assert "channels branch gc/iref_x 2 regions 0.3000 um2" in report.lines
    centroid = only_centroid(report)
    assert (centroid.dx_nm, centroid.dy_nm) == (-cases.MOS_PITCH, cases.MIRROR_ROWS[1])
    assert report.exit_code == 1


@pytest.mark.parametrize("cell", ["terminals", "terminals_reversed"])
@pytest.mark.parametrize("move", [cases.GRID, 1])
def test_terminal_device_moved_fails(tmp_path, cell, move):
    report = run(terminals(tmp_path / "moved.gds", cell, moves={(0, 1): move}), cell)
    assert not centroid_of(report, "loads").ok
    assert centroid_of(report, "loads").offset_nm == pytest.approx(move / 2, abs=1e-9)
    assert report.mirror_result("cascodes").ok
    assert report.exit_code == 1


def test_unknown_terminal_net_errors(tmp_path):
    gds = terminals(tmp_path / "unknown.gds", "terminals_unknown")
    expect_error(gds, "terminals_unknown", CHECK_LIST, "net gx has no label")


def test_terminals_without_channel_error(tmp_path):
    gds = terminals(tmp_path / "unjoined.gds", "terminals_unjoined")
    expect_error(gds, "terminals_unjoined", CHECK_LIST, "no channel of gate gm beside drain iref")


def test_members_sharing_channels_fail(tmp_path):
    report = run(terminals(tmp_path / "shared.gds", "terminals_shared"), "terminals_shared")

    # Both members are the two iref cascodes, so centroid and ratio alone would pass
    assert "shared cascode_a gc/iref_x~gc/iref 0.3000 um2 FAIL" in report.lines
    assert only_centroid(report).ok and report.ratio_result("cascode_a").ok
    assert report.exit_code == 1


# Mirrored groups

@pytest.mark.parametrize("cell", ["terminals", "terminals_reversed"])
@pytest.mark.parametrize("unit", [1, 4])
@pytest.mark.parametrize("move", [cases.GRID, 1])
def test_mirrored_device_moved_fails(tmp_path, cell, unit, move):
    report = run(terminals(tmp_path / "moved.gds", cell, moves={(1, unit): move}), cell)
    result = report.mirror_result("cascodes")
    unmatched = 2 * move * cases.FINGER_WIDTH / 1e6
    print(f"expected offset {move / 2} nm, unmatched {unmatched} um2")

    # Either order of the members reads the same figures
    assert not result.ok
    assert result.offset_nm == pytest.approx(move / 2, abs=1e-9)
    assert result.unmatched_um2 == pytest.approx(unmatched, abs=1e-12)
    assert centroid_of(report, "loads").ok

    # The worst centroid offset counts the centroid groups alone
    assert (report.worst_group, report.worst_offset_nm) == ("loads", 0.0)
    assert report.exit_code == 1


@pytest.mark.parametrize("cell", ["terminals", "terminals_reversed"])
def test_mirror_about_another_axis_fails(tmp_path, cell):
    report = run(terminals(tmp_path / "off_axis.gds", cell, centred=False), cell)
    result = report.mirror_result("cascodes")
    assert not result.ok
    assert result.offset_nm == pytest.approx(2 * TERMINAL_AXIS, abs=1e-9)
    assert result.unmatched_um2 == pytest.approx(4 * CHANNEL_UM2, abs=1e-12)
    assert centroid_of(report, "loads").ok
    assert report.exit_code == 1


@pytest.mark.parametrize("cell", ["pair_mirrored", "pair_mirrored_reversed"])
@pytest.mark.parametrize("moves", [{}, {1: cases.GRID}, {4: 1}])
def test_mirrored_gates(tmp_path, cell, moves):
    gds = cases.pair(tmp_path / "pair.gds", cell_name=cell, pattern="DAABBD", moves=moves)
    gds = cases.shifted(gds, cell, -cases.row_axis(6, cases.PITCH))
    report = run(gds, cell)
    result = report.mirror_result("pair")
    move = sum(moves.values())
    assert "gates pair ga 2 regions 0.3000 um2" in report.lines
    assert result.ok == (not moves)
    assert result.offset_nm == pytest.approx(move / 2, abs=1e-9)
    assert "worst centroid offset none (no centroid group listed)" in report.lines
    assert report.exit_code == (0 if not moves else 1)


def test_mirrored_listed_miss(tmp_path):
    gds = terminals(tmp_path / "miss.gds", "terminals_miss", moves={(1, 1): cases.GRID})
    report = run(gds, "terminals_miss")
    assert "mirror cascodes gc/iref~gc/out1 offset 2.500 nm unmatched 0.0100 um2 FAIL" in report.lines
    assert report.status == "MISS" and report.exit_code == 0

    report = run(terminals(tmp_path / "stale.gds", "terminals_miss"), "terminals_miss")
    assert "group cascodes is listed as a miss but passes; remove its miss FAIL" in report.lines
    assert report.exit_code == 1
