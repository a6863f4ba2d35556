# No swap pair at all
[[symmetry]]
cell = "clean"
swap = []
limit_percent = 2.0
floor_ff = 0.05
