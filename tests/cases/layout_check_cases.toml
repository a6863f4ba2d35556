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

# One resistor, listed by both of its ends
[[group]]
cell = "resistor_ends"
name = "ends"
kind = "resistor"
nets = ["rb", "rt"]

# Ladder whose links carry labels of their own
[[group]]
cell = "ladder_labelled_links"
name = "feedback"
kind = "resistor"
nets = ["rf_a_p", "rf_b_p"]

# Load row DABBAD under cascode row DAABBD, both centred on x = 0. The loads
# are named by gate and drain, the cascodes held as mirror images.
[[group]]
cell = "terminals"
name = "loads"
gate = "gm"
drains = ["iref_x", "out1_x"]

[[group]]
cell = "terminals"
name = "cascodes"
kind = "mirrored"
gate = "gc"
drains = ["iref", "out1"]

# The same, each group listed in the other order
[[group]]
cell = "terminals_reversed"
name = "loads"
kind = "channel"
gate = "gm"
drains = ["out1_x", "iref_x"]

[[group]]
cell = "terminals_reversed"
name = "cascodes"
kind = "mirrored"
gate = "gc"
drains = ["out1", "iref"]

# Load and cascode of one branch, named by their gates beside one node
[[group]]
cell = "terminals_gates"
name = "branch"
gates = ["gm", "gc"]
drain = "iref_x"

# Loads listed by their drain nets, which also count the cascodes
[[group]]
cell = "terminals_by_nets"
name = "loads"
kind = "channel"
nets = ["iref_x", "out1_x"]

# Gate net that is not in the layout
[[group]]
cell = "terminals_unknown"
name = "loads"
gate = "gx"
drains = ["iref_x", "out1_x"]

# Gate and drain that no channel joins
[[group]]
cell = "terminals_unjoined"
name = "cascodes"
kind = "mirrored"
gate = "gm"
drains = ["iref", "out1"]

# Two members that select the same cascode channels
[[group]]
cell = "terminals_shared"
name = "cascode_a"
gate = "gc"
drains = ["iref_x", "iref"]

# Cascodes listed as a known miss
[[group]]
cell = "terminals_miss"
name = "cascodes"
kind = "mirrored"
gate = "gc"
drains = ["iref", "out1"]
miss = "iref cascode drawn one grid step off"

# Pair DAABBD centred on x = 0, gates held as mirror images, in both orders
[[group]]
cell = "pair_mirrored"
name = "pair"
kind = "mirrored"
nets = ["ga", "gb"]

[[group]]
cell = "pair_mirrored_reversed"
name = "pair"
kind = "mirrored"
nets = ["gb", "ga"]
