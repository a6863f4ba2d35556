# My first cells

from tutbrick.blocks.assembly import ladder_in_ring, pair_in_ring
from tutbrick.primitives.diffpair import DiffPair
from tutbrick.primitives.ladder import Ladder


def cells():
    pair = DiffPair(name="my_pair_dp", flavour="nfet_01v8_lvt", w=3000, l=500, fingers=8, pattern="abba")
    ladder = Ladder(name="my_ladder_units", w=690, l=5000, groups=(("ra", 2), ("rb", 2)), twins=(("ra", "rb"),))
    return [pair_in_ring("my_pair", pair, "ptap"), ladder_in_ring("my_ladder", ladder)]
