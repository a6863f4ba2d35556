# No floor_ff
[[symmetry]]
cell = "clean"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
