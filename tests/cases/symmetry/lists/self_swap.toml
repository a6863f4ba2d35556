# A net swapped with itself
[[symmetry]]
cell = "clean"
swap = [["ga", "ga"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05
