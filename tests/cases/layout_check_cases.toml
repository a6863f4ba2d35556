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
