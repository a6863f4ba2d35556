# A swap list written as a flat list
[[symmetry]]
cell = "clean"
swap = ["ga", "gb"]
limit_percent = 2.0
floor_ff = 0.05
