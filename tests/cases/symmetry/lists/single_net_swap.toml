# A swap entry with one net
[[symmetry]]
cell = "clean"
swap = [["ga"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05
