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
