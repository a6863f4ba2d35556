# Sizing code

import cmath
import math
import tomllib
from pathlib import Path

import pytest

from tutbrick.sizing import design, model
from tutbrick.sizing.evaluate import settle
from tutbrick.sizing.lut import TableError

ROWS = {"gain": {"min": 19.8, "max": 20.2}, "bandwidth": {"min": 6.25e6}, "noise": {"max": 40},
        "offset": {"max": 100}, "supply_current": {"max": 600}}


def result(**changes):
    """A point's figures, all inside their budgets, with some changed."""
    figures = {"margins": {"pload": 2.0, "replica_load": 0.7}, "a0_db": 80.0, "a1_db": 60.0, "gain_db": 19.99,
               "bw_hz": 9e6, "pm_dm_deg": 60.0, "pm_cm1_deg": 70.0, "pm_cm2_deg": 90.0, "vn_nv": 25.0,
               "offset_uv": {"residual": 50.0, "injection": 5.0}, "vos2_mv": 15.0, "idd_ua": 350.0,
               "ron_kohm": 2.0}
    for key, value in changes.items():
        if key == "margin":
            figures["margins"]["pload"] = value
        elif key in ("residual", "injection"):
            figures["offset_uv"][key] = value
        else:
            figures[key] = value
    return figures


def unmet(figures):
    return [item[0] for item in design.checks({"tt": figures}, ROWS) if not item[4]]


@pytest.mark.parametrize("change, budget", [
    ({"vn_nv": 40.001}, "noise nV/rtHz"),
    ({"bw_hz": 6.2499e6}, "bandwidth Hz"),
    ({"gain_db": 19.7999}, "gain dB"),
    ({"gain_db": 20.2001}, "gain dB"),
    ({"residual": 100.01}, "residual offset uV"),
    ({"idd_ua": 600.01}, "supply current uA"),
    ({"a0_db": 66.99}, "A0 dB"),
    ({"pm_cm1_deg": 44.99}, "phase margin cm1 deg"),
    ({"pm_dm_deg": None}, "phase margin dm deg"),
    ({"margin": 1.199}, "margin pload"),
    ({"ron_kohm": 3.001}, "chopper Ron kOhm"),
])
def test_budget_just_past_its_limit_is_unmet(change, budget):
    print(f"checking {change}")
    assert unmet(result(**change)) == [budget]


def test_budgets_just_inside_are_met():
    print("checking figures just inside every budget")
    figures = result(vn_nv=39.999, bw_hz=6.2501e6, residual=99.99, idd_ua=599.9, a0_db=67.01, margin=1.201)
    assert unmet(figures) == []


# 1.1 x 15 mV / 80 uV is 206.25, or 46.29 dB, which rounds up to a floor of 46.3 dB
A1_FLOOR = 46.3


def test_floors_of_the_open_loop():
    print("floors from a Vos2 of 15 mV at 3 sigma")
    floor = design.floors({"tt": result()})
    assert floor["a1_db"] == A1_FLOOR
    assert floor["a0_db"] == 67
    assert floor["vos1_mv"] == 4.13
    assert floor["stage2_uv"] == 80


@pytest.mark.parametrize("first, second", [(15.0, 15.5), (15.5, 15.0)])
def test_a1_floor_takes_the_highest_vos2_in_both_orders(first, second):
    print(f"Vos2 of {first} mV at tt and {second} mV at ff_hot_low")
    floor = design.floors({"tt": result(vos2_mv=first), "ff_hot_low": result(vos2_mv=second)})
    assert floor["vos2_mv"] == 15.5
    assert floor["vos2_point"] == ("tt" if first > second else "ff_hot_low")
    assert floor["a1_db"] == pytest.approx(math.ceil(200 * math.log10(1.1 * 15.5e-3 / 80e-6)) / 10)


def test_a1_just_past_its_floor_is_unmet():
    print(f"A1 of {A1_FLOOR - 0.01} dB against a floor of {A1_FLOOR} dB")
    assert unmet(result(a1_db=A1_FLOOR - 0.01)) == ["A1 dB"]
    assert unmet(result(a1_db=A1_FLOOR + 0.01)) == []


def test_a1_floor_at_a_lower_point_is_unmet_there():
    print("A1 above its floor at tt and just below it at ff_hot_low")
    results = {"tt": result(), "ff_hot_low": result(a1_db=A1_FLOOR - 0.01)}
    missed = [(item[0], item[1]) for item in design.checks(results, ROWS) if not item[4]]
    assert missed == [("A1 dB", "ff_hot_low")]


def test_injection_past_its_share_is_unmet():
    # 100 uV less the clock term at its ceiling (0.0121 x 4.13 mV) and the stage-2 share
    # leaves 33.25 uV to injection
    room = math.sqrt(100 ** 2 - (0.0121 * 4130) ** 2 - 80 ** 2)
    print(f"injection of {room + 0.01:.2f} uV against {room:.2f} uV of room")
    assert unmet(result(injection=room + 0.01)) == ["offset shares uV"]
    assert unmet(result(injection=room - 0.01)) == []


def test_floors_without_vos2_fail():
    print("a point without a stage-2 offset")
    with pytest.raises(model.SizingError):
        design.floors({"tt": {"vos2_mv": None}})


def test_triode_replica_is_not_held_to_the_margin():
    print("the replica load works in triode by design")
    assert unmet(result()) == []


@pytest.mark.parametrize("first, second", [(55.0, 62.0), (62.0, 55.0)])
def test_worst_picks_the_lowest_in_both_orders(first, second):
    print(f"lowest of {first} at ss_hot and {second} at ff_hot_low")
    results = {"ss_hot": {"a1_db": first}, "ff_hot_low": {"a1_db": second}}
    name, value = design.worst(results, "a1_db", highest=False)
    assert value == min(first, second)
    assert name == ("ss_hot" if first < second else "ff_hot_low")


@pytest.mark.parametrize("first, second", [(26.6, 16.5), (16.5, 26.6)])
def test_worst_picks_the_highest_in_both_orders(first, second):
    print(f"highest of {first} at tt and {second} at ff_cold")
    results = {"tt": {"vn_nv": first}, "ff_cold": {"vn_nv": second}}
    name, value = design.worst(results, "vn_nv", highest=True)
    assert value == max(first, second)
    assert name == ("tt" if first > second else "ff_cold")


def test_worst_of_no_value_fails():
    print("a figure that no point gives")
    with pytest.raises(model.SizingError):
        design.worst({"tt": {"bw_hz": None}}, "bw_hz", highest=False)


def test_missing_tables_fail(tmp_path, capsys):
    print("sizing from an empty folder")
    code = design.main(["--tables", str(tmp_path), "--out", str(tmp_path / "out.toml"),
                        "--report", str(tmp_path / "report.txt")])
    assert code == 2
    assert "cannot size" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


def test_garbled_passives_fail(tmp_path):
    print("a passives table that is not TOML")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "passives.toml").write_text("res_high_po = [[[\n")
    with pytest.raises(TableError):
        model.Devices(str(tmp_path), design.POINTS[0])


def test_limits_without_a_row_fail(tmp_path):
    print("a specification without its noise row")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nmin = 19.8\nmax = 20.2\n')
    with pytest.raises(model.SizingError):
        design.limits(str(path))


def test_phase_margin_of_two_poles_matches_the_hand_value():
    # Two poles at 1 MHz and 10 MHz with a DC gain of 100: the crossover and the margin
    # follow from |T| = 1, solved here by bisection on the same expression.
    def loop(f):
        return 100 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 1e7))

    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(cmath.phase(loop(low)))
    print(f"hand: crossover {low / 1e6:.2f} MHz, margin {expected:.2f} deg")
    frequencies = [10 ** (3 + step / 200) for step in range(6 * 200 + 1)]
    f, margin = model.phase_margin(frequencies, [loop(f) for f in frequencies])
    print(f"sampled: crossover {f / 1e6:.2f} MHz, margin {margin:.2f} deg")
    assert f == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_solve_matches_a_known_system():
    print("a 3 x 3 complex system with a known answer")
    matrix = [[2, 1j, 0], [1, 3, -1], [0, 1 - 1j, 4]]
    answer = [1 + 1j, -2, 0.5j]
    vector = [sum(row[k] * answer[k] for k in range(3)) for row in matrix]
    for got, want in zip(model.solve(matrix, vector), answer):
        assert abs(got - want) < 1e-12


def test_settle_that_does_not_converge_names_its_last_step():
    # x -> -x never settles, and each step moves by 2 x 0.01 V = 20 mV
    with pytest.raises(model.SizingError, match="20.000 mV a step"):
        settle(lambda x: -x, 0.01)


def test_settle_finds_a_fixed_point():
    assert settle(lambda x: 0.5 * x + 0.3, 0.0) == pytest.approx(0.6, abs=1e-5)


ROOT = Path(__file__).resolve().parent.parent


def committed():
    """[floors] of design/chopamp.toml and the spec rows of signoff/chopamp.toml."""
    with open(ROOT / "design" / "chopamp.toml", "rb") as handle:
        floor = tomllib.load(handle)["floors"]
    with open(ROOT / "signoff" / "chopamp.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return floor, rows


def test_floor_rows_equal_the_design_file():
    floor, rows = committed()
    print(f"comparing the open-loop rows with [floors] {floor}")
    assert design.floor_mismatches(floor, rows) == []


@pytest.mark.parametrize("row_value", [46.8, 46.6])
def test_a_row_off_its_floor_fails(row_value):
    floor, rows = committed()
    print(f"ota_a1_crossings at {row_value} dB against a floor of {floor['a1_db']} dB")
    for row in rows:
        if row["name"] == "ota_a1_crossings":
            row["min"] = row_value
    floor["a1_db"] = 46.7
    assert design.floor_mismatches(floor, rows) == [
        f"row ota_a1_crossings: min = {row_value}, but [floors] a1_db gives 46.7"]


def test_a_floor_off_its_rows_fails():
    floor, rows = committed()
    floor["stage2_uv"] = floor["stage2_uv"] + 1
    print(f"a stage-2 share of {floor['stage2_uv']} uV against the rows")
    assert len(design.floor_mismatches(floor, rows)) == 4


def test_a_missing_floor_row_fails():
    floor, rows = committed()
    print("signoff rows without ota_vos1")
    rows = [row for row in rows if row["name"] != "ota_vos1"]
    assert design.floor_mismatches(floor, rows) == ["row ota_vos1 is missing"]


def test_a_one_sided_offset_row_fails():
    floor, rows = committed()
    print("ota_vos2_term without its min")
    for row in rows:
        if row["name"] == "ota_vos2_term":
            del row["min"]
    assert design.floor_mismatches(floor, rows) == [
        f"row ota_vos2_term: min = None, but [floors] stage2_uv gives {-floor['stage2_uv']:g}"]


def test_a_floors_table_without_an_entry_fails():
    floor, rows = committed()
    print("[floors] without vos1_mv")
    del floor["vos1_mv"]
    with pytest.raises(model.SizingError):
        design.floor_mismatches(floor, rows)
