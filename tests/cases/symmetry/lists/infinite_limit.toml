# An endless limit
[[symmetry]]
cell = "clean"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = inf
floor_ff = 0.05
