# Symmetry test cases
# One entry per test cell, all with the limits of design/symmetry.toml

[[symmetry]]
cell = "clean"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "over_limit"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "inside_limit"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "at_limit"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "under_floor"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "at_floor"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "over_floor"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "one_sided"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "worse_first"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "worse_last"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "summed"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "suffixes"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "continued"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "hand"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "absent_net"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "bad_value"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "missing_node"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "extra_field"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "negative_value"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "shorted_capacitor"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "no_subckt"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "unclosed"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "nothing_to_compare"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "tied"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "floor_versus_limit"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05

[[symmetry]]
cell = "listed_miss"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05
miss = "a test case for the listed-miss verdict"

[[symmetry]]
cell = "stale_miss"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05
miss = "a test case for a miss that no longer fails"

[[symmetry]]
cell = "pieces"
swap = [["ga", "gb"], ["da", "db"]]
limit_percent = 2.0
floor_ff = 0.05
