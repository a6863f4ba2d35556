# A miss with no reason
[[symmetry]]
cell = "clean"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05
miss = "  "
