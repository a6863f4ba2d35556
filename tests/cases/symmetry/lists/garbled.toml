# A table header left open
[[symmetry]
cell = "clean"
