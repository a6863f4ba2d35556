# The same cell listed twice
[[symmetry]]
cell = "clean"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "clean"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 3.0
floor_ff = 0.05
