# A top-level table the check does not know
[[symmetry]]
cell = "clean"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[options]
strict = true
