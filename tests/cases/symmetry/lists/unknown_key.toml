# An entry key the check does not know
[[symmetry]]
cell = "clean"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05
limit = 2.0
