# A limit given as text
[[symmetry]]
cell = "clean"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = "2.0"
floor_ff = 0.05
