# Functions that give the draw command bad cells

from tutbrick.blocks.assembly import alone
from tutbrick.primitives.mosfet import Mosfet


def text():
    return "my_pair"


def mixed():
    return [alone("my_fet", Mosfet(name="my_fet_m", w=1000)), 42]


def empty():
    return []


def twins():
    return [alone("my_fet", Mosfet(name="first_m", w=1000)), alone("my_fet", Mosfet(name="second_m", w=2000))]


def refused():
    return alone("my_fet", Mosfet(name="my_fet_m", w=10))


def clashing():
    return [alone("first", Mosfet(name="shared_m", w=1000)), alone("second", Mosfet(name="shared_m", w=2000))]


not_a_function = 7


def clashing_inside():
    first, second = Mosfet(name="shared_m", w=1000), Mosfet(name="shared_m", w=2000)
    cell = alone("both", first)
    cell.primitives.append(second)
    return cell


def shadowing():
    return [alone("first", Mosfet(name="first_m", w=1000)), alone("first_m", Mosfet(name="other_m", w=2000))]
