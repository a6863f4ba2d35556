# Check lists for the layout check tests

# ABBA pair in a P+ ring
[[group]]
cell = "pair_abba"
name = "input_pair"
nets = ["ga", "gb"]

[[ring]]
cell = "pair_abba"
name = "input_pair_ring"
net = "vss"
kind = "ptap"
encloses = ["ga", "gb"]

# ABBA pair in an N+ ring inside nwell
[[group]]
cell = "pair_nwell"
name = "input_pair"
nets = ["ga", "gb"]

[[ring]]
cell = "pair_nwell"
name = "input_pair_ring"
net = "vss"
kind = "ntap"
encloses = ["ga", "gb"]

# N+ ring drawn, P+ ring listed
[[ring]]
cell = "pair_ntap_as_ptap"
name = "input_pair_ring"
net = "vss"
kind = "ptap"
encloses = ["ga", "gb"]

# P+ ring drawn, N+ ring listed
[[ring]]
cell = "pair_ptap_as_ntap"
name = "input_pair_ring"
net = "vss"
kind = "ntap"
encloses = ["ga", "gb"]

# Closed ring drawn beside the pair
[[ring]]
cell = "pair_ring_beside"
name = "input_pair_ring"
net = "vss"
kind = "ptap"
encloses = ["ga", "gb"]

# Ring with nothing to enclose
[[ring]]
cell = "ring_alone"
name = "bare_ring"
net = "vss"
kind = "ptap"
encloses = []

# Two pairs in one cell, listed in both orders
[[group]]
cell = "two_pairs"
name = "first_pair"
nets = ["ga", "gb"]

[[group]]
cell = "two_pairs"
name = "second_pair"
nets = ["gc", "gd"]

[[group]]
cell = "two_pairs_reversed"
name = "second_pair"
nets = ["gc", "gd"]

[[group]]
cell = "two_pairs_reversed"
name = "first_pair"
nets = ["ga", "gb"]

# Gate nets shorted together
[[group]]
cell = "pair_shorted"
name = "input_pair"
nets = ["ga", "gb"]

# Listed net with no label
[[group]]
cell = "pair_unlabelled"
name = "input_pair"
nets = ["ga", "gx"]

# Listed net with no gate area
[[group]]
cell = "pair_no_gate"
name = "input_pair"
nets = ["ga", "vss"]

# Two pairs in one ring whose met1 is strapped across the inside
[[group]]
cell = "two_pairs_strapped"
name = "first_pair"
nets = ["ga", "gb"]

[[ring]]
cell = "two_pairs_strapped"
name = "strapped_ring"
net = "vss"
kind = "ptap"
encloses = ["ga", "gb", "gc", "gd"]

# Resistor ladder, rf_a and rf_b in series groups, in a P+ ring
[[group]]
cell = "ladder"
name = "feedback"
kind = "resistor"
nets = ["rf_a_p", "rf_b_p"]

[[ring]]
cell = "ladder"
name = "ladder_ring"
net = "vss"
kind = "ptap"
encloses = ["rf_a_p", "rf_b_p"]

# Ladder listed by the far ends of its groups
[[group]]
cell = "ladder_far_ends"
name = "feedback"
kind = "resistor"
nets = ["rf_a_m", "rf_b_m"]

# Ladder listed as a gate group by mistake
[[group]]
cell = "ladder_as_gates"
name = "feedback"
nets = ["rf_a_p", "rf_b_p"]

# Ladder whose ring leaves one rf_a unit outside
[[ring]]
cell = "ladder_ring_short"
name = "ladder_ring"
net = "vss"
kind = "ptap"
encloses = ["rf_a_p", "rf_b_p"]

# Ladder listed as a known miss
[[group]]
cell = "ladder_miss"
name = "feedback"
kind = "resistor"
nets = ["rf_a_p", "rf_b_p"]
miss = "rf_a unit drawn one grid step off"

# Cascoded mirror, iref to out1 as 1 to 2, in a P+ ring
[[group]]
cell = "mirror"
name = "mirror_nodes"
kind = "channel"
nets = ["iref_x", "out1_x"]
ratio = [1, 2]

[[group]]
cell = "mirror"
name = "mirror_outputs"
kind = "channel"
nets = ["iref", "out1"]
ratio = [1, 2]

[[ring]]
cell = "mirror"
name = "mirror_ring"
net = "vss"
kind = "ptap"
encloses = ["iref_x", "out1_x", "gm", "gc"]

# Mirror listed with the ratio reversed
[[group]]
cell = "mirror_reversed"
name = "mirror_nodes"
kind = "channel"
nets = ["out1_x", "iref_x"]
ratio = [2, 1]

# Mirror listed without its ratio
[[group]]
cell = "mirror_unit_ratio"
name = "mirror_nodes"
kind = "channel"
nets = ["iref_x", "out1_x"]

# Mirror with its mirror row listed as a known miss
[[group]]
cell = "mirror_miss"
name = "mirror_nodes"
kind = "channel"
nets = ["iref_x", "out1_x"]
ratio = [1, 2]
miss = "mirror row drawn one grid step off"

[[group]]
cell = "mirror_miss"
name = "mirror_outputs"
kind = "channel"
nets = ["iref", "out1"]
ratio = [1, 2]

# MIM array, ca and cb over one bottom plate, in a P+ ring
[[group]]
cell = "mim"
name = "caps"
kind = "mim"
nets = ["ca", "cb"]

[[ring]]
cell = "mim"
name = "mim_ring"
net = "vss"
kind = "ptap"
encloses = ["ca", "cb"]
