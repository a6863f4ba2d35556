# gb in two swap pairs
[[symmetry]]
cell = "clean"
swap = [["ga", "gb"], ["gb", "da"]]
limit_percent = 2.0
floor_ff = 0.05
