# Parasitic symmetry check tests

import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "symmetry"
CASE_LIST = CASES / "symmetry_cases.toml"
BAD_LISTS = CASES / "lists"

sys.path.insert(0, str(REPO))
from tutbrick.check import symmetry  # noqa: E402
from tutbrick.check.symmetry import CheckError, check_cell, load_list, parse_value  # noqa: E402


def run(cell, netlist=None, check_list=CASE_LIST):
    netlist = CASES / f"{cell}.spice" if netlist is None else netlist
    print(f"\n--- check {cell} from {netlist.name} against {check_list.name}")
    return check_cell(netlist, cell, check_list, log=print)


def run_error(cell, netlist=None, check_list=CASE_LIST):
    with pytest.raises(CheckError) as caught:
        run(cell, netlist, check_list)
    report = caught.value.report
    assert report is not None
    assert report.exit_code == 2 and not report.passed
    assert report.lines[-1] == "SYMMETRY CHECK ERROR"
    return str(caught.value)


def run_cli(*args):
    command = [sys.executable, "-m", "tutbrick.check.symmetry", *map(str, args)]
    print(f"\n--- {' '.join(command[1:])}")
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def only_failure(report):
    failed = [couple for couple in report.couples if not couple.ok]
    assert len(failed) == 1, [couple.name for couple in failed]
    return failed[0]


# Clean pair

def test_symmetric_pair_passes():
    report = run("clean")
    assert [couple.name for couple in report.couples] == [
        "da-ga ~ db-gb", "da-gb ~ db-ga", "da-s ~ db-s", "ga-vss ~ gb-vss",
    ]
    assert all(couple.ok and couple.percent == 0.0 for couple in report.couples)
    assert report.worst_percent == 0.0
    assert report.passed and report.exit_code == 0
    assert "symmetry clean ga-vss 10.000 fF ~ gb-vss 10.000 fF 0.00 % ok" in report.lines
    assert report.lines[-1] == "SYMMETRY CHECK PASS"


def test_self_mirrored_pairs_are_not_compared():
    report = run("clean")
    for pair in ("ga-gb", "da-db", "s-vss"):
        assert not any(pair in (couple.first, couple.second) for couple in report.couples)


# Percentage limit

def test_just_over_limit_fails():
    report = run("over_limit")
    couple = only_failure(report)
    assert couple.name == "ga-vss ~ gb-vss"
    assert couple.percent == pytest.approx(2.1, abs=1e-9)
    assert couple.difference_ff == pytest.approx(0.21, abs=1e-12)
    assert "symmetry over_limit ga-vss 10.000 fF ~ gb-vss 9.790 fF 2.10 % FAIL" in report.lines
    assert ("worst symmetry mismatch 2.10 % (ga-vss ~ gb-vss), 105 % of its allowed difference"
            in report.lines)
    assert report.exit_code == 1
    assert report.lines[-1] == "SYMMETRY CHECK FAIL"


def test_just_inside_limit_passes():
    report = run("inside_limit")
    assert report.couple("ga-vss", "gb-vss").percent == pytest.approx(1.9, abs=1e-9)
    assert report.passed


def test_exactly_at_limit_passes():
    report = run("at_limit")
    couple = report.couple("ga-vss", "gb-vss")
    assert couple.ok and couple.percent == pytest.approx(2.0, abs=1e-12)
    assert report.passed


# Absolute floor

def test_under_floor_passes_over_limit():
    report = run("under_floor")
    couple = report.couple("da-gb", "db-ga")
    assert couple.percent > 2.0
    assert couple.difference_ff == pytest.approx(0.04, abs=1e-12)
    assert couple.allowed_ff == pytest.approx(0.05, abs=1e-12)
    assert couple.ok and report.passed


def test_exactly_at_floor_passes():
    # In binary floating point 1.5 fF - 1.45 fF comes out above 0.05 fF.
    report = run("at_floor")
    assert report.couple("da-gb", "db-ga").ok
    assert report.passed


def test_just_over_floor_fails():
    report = run("over_floor")
    couple = only_failure(report)
    assert couple.name == "da-gb ~ db-ga"
    assert couple.difference_ff == pytest.approx(0.06, abs=1e-12)
    assert report.exit_code == 1


def test_missing_pair_counts_as_zero():
    report = run("one_sided")
    couple = only_failure(report)
    assert (couple.name, couple.first_ff, couple.second_ff) == ("ga-vss ~ gb-vss", 10.0, 0.0)
    assert couple.percent == 100.0
    assert report.worst_couple == "ga-vss ~ gb-vss"


# Worst couple

@pytest.mark.parametrize("cell, worst", [
    ("worse_first", "da-s ~ db-s"),
    ("worse_last", "ga-vss ~ gb-vss"),
])
def test_worse_couple_is_reported(cell, worst):
    report = run(cell)
    failed = [couple.name for couple in report.couples if not couple.ok]
    assert failed == [worst]
    assert report.worst_couple == worst
    assert report.worst_percent == pytest.approx(3.0, abs=1e-9)
    assert f"worst symmetry mismatch 3.00 % ({worst}), 150 % of its allowed difference" in report.lines
    assert report.exit_code == 1


def test_failing_couple_outranks_small_one_under_floor():
    report = run("floor_versus_limit")
    small = report.couple("da-vss", "db-vss")
    large = report.couple("ga-s", "gb-s")
    assert small.ok and small.percent > large.percent
    assert not large.ok
    assert report.worst_couple == "ga-s ~ gb-s"
    assert report.exit_code == 1


def test_tie_goes_to_first_couple_by_name():
    report = run("tied")
    assert [couple.percent for couple in report.couples] == pytest.approx([1.0, 1.0], abs=1e-9)
    assert report.worst_couple == "da-s ~ db-s"
    assert report.passed


def test_worst_matches_hand_calculation():
    report = run("hand")

    # Work out every couple by hand
    gate_source = (3.0 - 2.8) / 3.0 * 100
    cross = (1.4 - 1.2) / 1.4 * 100
    print(f"expected ga-s {gate_source} %, da-gb {cross} %, worst {cross} %")
    print(f"got worst {report.worst_percent} % ({report.worst_couple})")

    assert report.couple("ga-s", "gb-s").percent == pytest.approx(gate_source, abs=1e-9)
    assert report.couple("da-gb", "db-ga").percent == pytest.approx(cross, abs=1e-9)
    assert report.couple("da-ga", "db-gb").percent == 0.0
    assert abs(report.worst_percent - cross) <= 1e-9
    assert report.worst_couple == "da-gb ~ db-ga"
    assert len(report.couples) == 3


# Netlist reading

def test_parallel_capacitors_add_up():
    report = run("summed")
    couple = report.couple("ga-vss", "gb-vss")

    # Add the pieces by hand
    ga_vss = 4.2 + 3.3 + 2.5
    gb_vss = 6.0 + 3.95
    print(f"expected ga-vss {ga_vss} fF, gb-vss {gb_vss} fF")

    assert couple.first_ff == pytest.approx(ga_vss, abs=1e-12)
    assert couple.second_ff == pytest.approx(gb_vss, abs=1e-12)
    assert couple.percent == pytest.approx((ga_vss - gb_vss) / ga_vss * 100, abs=1e-9)
    assert report.passed


def test_wire_pieces_fold_into_their_nets():
    report = run("pieces")
    couple = report.couple("ga-vss", "gb-vss")

    # Add the pieces by hand, leaving out ga's capacitor to its own piece
    print("expected ga-vss 4 + 3 fF, gb-vss 7 fF")
    assert couple.first_ff == pytest.approx(7.0, abs=1e-12)
    assert couple.second_ff == pytest.approx(7.0, abs=1e-12)
    assert all("__" not in couple.name for couple in report.couples)
    assert report.passed


@pytest.mark.parametrize("text", [
    "1.5f", "0.0015p", "1.5e-15", "1.5E-15", "1.5F", ".0015p", "0.0000015n", "1500a", "+1.5f", "15e-16",
])
def test_notations_read_alike(text):
    assert parse_value(text) == Decimal("1.5e-15")


@pytest.mark.parametrize("text, farads", [
    ("2k", "2e3"), ("2meg", "2e6"), ("2MEG", "2e6"), ("2m", "2e-3"), ("2M", "2e-3"),
    ("2u", "2e-6"), ("2n", "2e-9"), ("2p", "2e-12"), ("2", "2"), ("2.", "2"),
])
def test_scale_letters(text, farads):
    assert parse_value(text) == Decimal(farads)


@pytest.mark.parametrize("text", ["1.5q", "abc", "1.5ff", "1.5pF", "", "1e", "--1f", "nan", "inf", "1.5f2"])
def test_bad_numbers_rejected(text):
    with pytest.raises(ValueError):
        parse_value(text)


def test_notations_in_netlist_match():
    report = run("suffixes")
    assert len(report.couples) == 5
    for couple in report.couples:
        assert couple.first_ff == couple.second_ff == pytest.approx(1.5, abs=1e-12)
    assert report.worst_percent == 0.0 and report.passed


def test_continuation_lines_join():
    clean = run("clean")
    continued = run("continued")
    assert [(couple.name, couple.first_ff, couple.second_ff) for couple in continued.couples] == [
        (couple.name, couple.first_ff, couple.second_ff) for couple in clean.couples
    ]
    assert "read continued: 11 capacitors, 2 devices, 6 nets, 11 net pairs" in continued.lines
    assert continued.passed


# Cannot run

# Listed misses

def test_listed_miss_reads_miss_and_exits_0():
    report = run("listed_miss")
    assert only_failure(report).name == "ga-vss ~ gb-vss"
    assert not report.passed and report.status == "MISS" and report.exit_code == 0
    assert "listed miss: a test case for the listed-miss verdict" in report.lines
    assert report.lines[-1] == "SYMMETRY CHECK MISS"


def test_listed_miss_that_passes_fails():
    report = run("stale_miss")
    assert report.status == "FAIL" and report.exit_code == 1
    assert "symmetry stale_miss is listed as a miss but passes; remove its miss FAIL" in report.lines


def test_cli_listed_miss_exits_0():
    result = run_cli("--netlist", CASES / "listed_miss.spice", "--cell", "listed_miss", "--list", CASE_LIST)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "SYMMETRY CHECK MISS"


def test_missing_netlist_is_error():
    message = run_error("clean", CASES / "no_such_cell.spice")
    assert "not found" in message


@pytest.mark.parametrize("cell, expected", [
    ("no_subckt", "subcircuit no_subckt not found"),
    ("absent_net", "swap net db on no capacitor or device"),
    ("bad_value", "'1.5q' is not a SPICE number"),
    ("missing_node", "capacitor Cw1 has 3 fields"),
    ("extra_field", "capacitor Cw1 has 5 fields"),
    ("negative_value", "negative value"),
    ("shorted_capacitor", "both ends on net gb"),
    ("unclosed", "has no .ends"),
    ("nothing_to_compare", "no capacitor of nothing_to_compare couples a swapped net"),
])
def test_bad_netlist_is_error(cell, expected):
    message = run_error(cell)
    assert expected in message


def test_cell_without_entry_is_error():
    message = run_error("unlisted")
    assert "no symmetry entry for cell unlisted" in message


@pytest.mark.parametrize("name, expected", [
    ("garbled", "is not valid TOML"),
    ("unknown_key", "unknown key limit"),
    ("unknown_table", "unknown key options"),
    ("missing_key", "missing key floor_ff"),
    ("single_net_swap", "is not a pair of net names"),
    ("self_swap", "pairs a net with itself"),
    ("shared_net_swap", "net gb appears in more than one swap pair"),
    ("flat_swap", "is not a pair of net names"),
    ("empty_swap", "'swap' must be a non-empty list"),
    ("negative_limit", "'limit_percent' must not be negative"),
    ("negative_floor", "'floor_ff' must not be negative"),
    ("text_limit", "'limit_percent' must be a number"),
    ("infinite_limit", "'limit_percent' must be finite"),
    ("duplicate_cell", "cell clean listed twice"),
    ("empty_miss", "'miss' must give the reason as text"),
    ("number_miss", "'miss' must give the reason as text"),
])
def test_bad_list_is_error(name, expected):
    message = run_error("clean", check_list=BAD_LISTS / f"{name}.toml")
    assert expected in message


def test_missing_list_is_error():
    message = run_error("clean", check_list=BAD_LISTS / "no_such_list.toml")
    assert "not found" in message


def test_crash_is_error(monkeypatch):
    def broken(*args):
        raise RuntimeError("planted crash")

    monkeypatch.setattr(symmetry, "mirrored_couples", broken)
    message = run_error("clean")
    assert "internal error: RuntimeError: planted crash" in message


# Command line

@pytest.mark.parametrize("cell, code, last", [
    ("clean", 0, "SYMMETRY CHECK PASS"),
    ("over_limit", 1, "SYMMETRY CHECK FAIL"),
    ("bad_value", 2, "SYMMETRY CHECK ERROR"),
])
def test_cli_out_matches_stdout(tmp_path, cell, code, last):
    out = tmp_path / "report" / f"{cell}.txt"
    result = run_cli("--netlist", CASES / f"{cell}.spice", "--cell", cell, "--list", CASE_LIST, "--out", out)
    assert result.returncode == code
    assert out.read_text(encoding="utf-8") == result.stdout
    assert result.stdout.splitlines()[-1] == last


def test_cli_missing_netlist_exits_2(tmp_path):
    result = run_cli("--netlist", tmp_path / "absent.spice", "--cell", "clean", "--list", CASE_LIST)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "SYMMETRY CHECK ERROR"


def test_cli_crash_exits_2(monkeypatch, tmp_path, capsys):
    def broken(*args):
        raise ZeroDivisionError("planted crash")

    monkeypatch.setattr(symmetry, "compare", broken)
    out = tmp_path / "crash.txt"
    code = symmetry.main(["--netlist", str(CASES / "clean.spice"), "--cell", "clean",
                          "--list", str(CASE_LIST), "--out", str(out)])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 2
    assert printed.splitlines()[-1] == "SYMMETRY CHECK ERROR"
    assert out.read_text(encoding="utf-8") == printed


# Design list

def test_design_list_covers_real_pairs():
    path = REPO / "design" / "symmetry.toml"
    entries = load_list(path)
    raw = tomllib.loads(path.read_text(encoding="utf-8"))
    print(f"design list cells: {', '.join(sorted(entries))}")
    for cell in ("input_pair", "pfet_pair"):
        entry = entries[cell]
        assert entry.swap == (("ga", "gb"), ("da", "db"))
        assert entry.limit_percent == Decimal("2.0") and entry.floor_ff == Decimal("0.05")
    assert len(raw["symmetry"]) == len(entries)
