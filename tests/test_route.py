# Tests of the grid router

import pytest

from tutbrick.blocks import route
from tutbrick.blocks.route import Pin, RouteError, Router, apart, bridges, candidates, jogs
from tutbrick.geometry import Rect


def test_bridge_fills_a_straight_gap():
    a, b = Rect(0, 0, 1000, 300), Rect(1200, 0, 2000, 300)
    assert bridges(a, b) == [Rect(1000, 0, 1200, 300)]
    assert bridges(b, a) == [Rect(1000, 0, 1200, 300)]


def test_bridge_of_a_diagonal_gap_is_two_pieces():
    assert len(bridges(Rect(0, 0, 300, 300), Rect(400, 400, 700, 700))) == 2


def test_jogs_reach_both_ends():
    for jog in jogs(0, 0, 1400, 700):
        union = jog[0].union(jog[1])
        assert union.x0 <= -150 and union.x1 >= 1550 and union.y0 <= -150 and union.y1 >= 850


def test_candidates_start_in_the_middle_and_stay_on_the_grid():
    points = candidates(0, 1000, 100)
    assert points[0] == 500 and min(points) >= 0 and max(points) <= 1000
    assert all(point % 5 == 0 for point in points)


def test_pads_meet_the_minimum_area():
    router = Router(Rect(0, 0, 10000, 10000), [])
    cuts = [("via3", 200, route.ABOVE_ENCLOSE["via3"])]
    for pad in router.pads(5000, 5000, cuts, route.MIN_AREA):
        assert pad.width * pad.height >= route.MIN_AREA


def two_nets():
    """Two metal-2 pins of each of two nets, apart on a clear field."""
    shapes = [("metal2", Rect(1000, 1000, 2000, 1300)), ("metal2", Rect(15000, 1000, 16000, 1300)),
              ("metal2", Rect(1000, 9000, 2000, 9300)), ("metal2", Rect(15000, 9000, 16000, 9300))]
    pins = [Pin("a", "metal2", shapes[0][1]), Pin("a", "metal2", shapes[1][1]),
            Pin("b", "metal2", shapes[2][1]), Pin("b", "metal2", shapes[3][1])]
    return shapes, pins


def test_two_nets_route_apart():
    print("routing two nets of two pins")
    shapes, pins = two_nets()
    router = Router(Rect(0, 0, 17000, 11000), shapes)
    for pin in pins:
        router.access(pin.net, pin)
    router.route_all(["a", "b"], 10)
    for layer in ("metal3", "metal4"):
        ours = [rect for net, rect in router.drawn[layer] if net == "a"]
        theirs = [rect for net, rect in router.drawn[layer] if net == "b"]
        assert ours and theirs
        assert all(apart(mine, other, route.SPACE[layer]) for mine in ours for other in theirs)


def test_a_walled_pin_cannot_be_reached():
    # a metal-2 pin under a solid metal-3 and metal-4 roof has no way up
    pin = Rect(5000, 5000, 6000, 5300)
    roof = Rect(3000, 3000, 8000, 8000)
    router = Router(Rect(0, 0, 11000, 11000), [("metal2", pin), ("metal3", roof), ("metal4", roof)])
    with pytest.raises(RouteError, match="no free access"):
        router.access("a", Pin("a", "metal2", pin))


def test_bins_find_what_lies_within_reach_in_filed_order():
    bins = route.Bins()
    far = Rect(40000, 40000, 40300, 40300)
    for index, rect in enumerate([Rect(0, 0, 300, 300), far, Rect(1200, 0, 1500, 300), Rect(900, 900, 1000, 1000)]):
        bins.add(index, rect)
    # a search returns every shape in the bins it touches, so a near one is never missed
    found = [item for item, _ in bins.near(Rect(500, 0, 800, 300), 400)]
    print(f"near: {found}")
    assert found == [0, 2, 3]
    assert [item for item, _ in bins.near(far, 0)] == [1]
    assert [item for item, _ in bins.near(Rect(20000, 20000, 20300, 20300), 1000)] == []


def test_search_sees_shapes_added_after_a_search():
    router = Router(Rect(0, 0, 10000, 10000), [])
    probe = Rect(5000, 5000, 5300, 5300)
    assert router.free_path("metal3", probe, "a")
    router.drawn["metal3"].append(("b", Rect(5500, 5000, 5800, 5300)))
    assert not router.free_path("metal3", probe, "a")

    # a list that is replaced, as rip-up does, is searched anew
    router.drawn["metal3"] = []
    assert router.free_path("metal3", probe, "a")


def test_strap_of_several_pieces_is_one_strap():
    router = Router(Rect(0, 0, 20000, 20000), [])
    router.strap("vss", Rect(0, 0, 20000, 3000), Rect(0, 3000, 2500, 20000))
    entry = router.nets["vss"]
    print(f"{len(entry.straps)} strap of {len(entry.straps[0])} nodes")
    assert len(entry.straps) == 1
    columns = {i for _, i, _ in entry.straps[0]}
    rows = {j for _, _, j in entry.straps[0]}
    assert max(rows) > 20 and max(columns) > 20


def overlapping_pads(router, other=None):
    """Two metal-3 pads of net a that overlap by less than a wire's width, and a foreign shape."""
    a, b = Rect(1000, 1000, 1730, 1330), Rect(1645, 830, 2025, 1210)
    router.drawn["metal3"] += [("a", a), ("a", b)]
    if other:
        router.drawn["metal3"].append(("b", other))
    return a, b


def test_overlapping_pads_are_filled_out():
    router = Router(Rect(0, 0, 10000, 10000), [])
    a, b = overlapping_pads(router)
    router.fill_overlaps()
    fills = [rect for net, rect in router.drawn["metal3"] if rect not in (a, b)]
    print(f"fill {fills}")
    assert fills == [a.union(b)]


def test_overlapping_pads_take_a_narrower_fill_beside_a_foreign_shape():
    router = Router(Rect(0, 0, 10000, 10000), [])
    a, b = overlapping_pads(router, other=Rect(1000, 500, 1300, 700))
    router.fill_overlaps()
    fills = [rect for net, rect in router.drawn["metal3"] if net == "a" and rect not in (a, b)]
    print(f"fill {fills}")
    assert len(fills) == 1 and fills[0] != a.union(b)
    assert fills[0].y0 == b.y0 and fills[0].y1 == a.y1


def test_overlapping_pads_that_cannot_be_filled_stop_the_layout():
    router = Router(Rect(0, 0, 10000, 10000), [])
    overlapping_pads(router, other=Rect(1000, 1400, 2100, 1700))
    router.drawn["metal3"].append(("c", Rect(1000, 500, 2100, 700)))
    with pytest.raises(RouteError, match="overlap and cannot be filled out"):
        router.fill_overlaps()


def test_pads_that_nest_or_only_touch_are_left_alone():
    router = Router(Rect(0, 0, 10000, 10000), [])
    router.drawn["metal3"] += [("a", Rect(1000, 1000, 1800, 1800)), ("a", Rect(1200, 1200, 1600, 1600)),
                               ("a", Rect(1800, 1000, 2200, 1400))]
    router.fill_overlaps()
    assert len(router.drawn["metal3"]) == 3


def test_history_makes_a_missed_spot_dearer():
    router = Router(Rect(0, 0, 20000, 20000), [], history_cost=50)
    router.history[(0, 10, 10)] = 50
    straight = router.connect("a", [(0, 10, 5)], (0, 10, 15))
    print(f"path {straight}")
    assert (0, 10, 10) not in straight


def test_spread_keeps_terminals_of_two_nets_apart():
    pin = Rect(5000, 5000, 5300, 5300)
    near = Rect(5700, 5000, 6000, 5300)
    gaps = {}
    for spread in (0, 3):
        router = Router(Rect(0, 0, 10000, 10000), [("metal4", pin), ("metal4", near)], spread=spread)
        first = router.access("a", Pin("a", "metal4", pin))
        second = router.access("b", Pin("b", "metal4", near))
        gaps[spread] = max(abs(first[1] - second[1]), abs(first[2] - second[2]))
        print(f"spread {spread}: terminals {first} and {second}, {gaps[spread]} nodes apart")
    assert gaps[0] <= 3 < gaps[3]


def test_reach_all_moves_a_missed_pin_to_the_front_and_gives_up_after_its_attempts():
    pin = Rect(5000, 5000, 6000, 5300)
    roof = Rect(3000, 3000, 8000, 8000)
    free = Rect(15000, 1000, 16000, 1300)
    pins = [Pin("b", "metal2", free), Pin("a", "metal2", pin)]
    made, logged = [], []

    def make_router():
        made.append(Router(Rect(0, 0, 20000, 11000), [("metal2", pin), ("metal2", free), ("metal3", roof),
                                                      ("metal4", roof)]))
        return made[-1]

    with pytest.raises(RouteError, match="no access to every pin after 3 attempts"):
        route.reach_all(make_router, pins, 3, logged.append)
    print("\n".join(logged))
    assert len(made) == 3 and len(logged) == 3
    assert all("net a: no free access" in line for line in logged)

    # the first attempt reached b before missing a, the later ones tried a first
    assert "b" in made[0].nets and "b" not in made[1].nets and "b" not in made[2].nets

    # without the walled pin the first router reaches both in the order given
    router, order = route.reach_all(make_router, pins[:1], 3)
    assert order == pins[:1] and router.nets["b"].terminals
