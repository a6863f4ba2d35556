# Tutbrick

Tutbrick is a Python library of analog layout primitives for the SkyWater 130 nm process (sky130A). Each primitive paints its own geometry as a Magic Tcl script from the kit's rules, and writes an xschem symbol and a schematic built from the kit's sky130_fd_pr 1.8 V device symbols. The first block built from the primitives is `chopamp`, the gain-of-ten chopper-stabilised stage of the sensor PGA in "Design of High Accuracy Power Scalable MEMS Sensor Interface" (chapter 4).

This release contains the common-centroid differential pair, the guard ring, the cascoded current mirror, the matched res_high_po ladder and the cap_mim_m3_1 array, fifteen cells built from them for sign-off, and the project's own layout check. The rest of the block is listed as open in `signoff/pending`.

## Set-up

You need a machine with the sky130A kit under `$PDK_ROOT`, and Magic, xschem, ngspice, Netgen, KLayout and the sign-off command `signoff` on the path, with Python 3.11 or newer as `python3`. The two commands below do the rest of the set-up themselves. `make` stops with a message when one of those tools is missing, installs the package with `python3 -m pip install -e .` when it is not installed, and creates `$HOME/.xschem`, without which xschem writes no netlist. `make test` also installs the test tools (`pytest`) when they are missing.

| Command | What it does |
| --- | --- |
| `make` | writes every view from the Python sources, draws every layout with Magic (`build/gds/`), netlists every schematic with xschem (`build/netlist/`) and runs the layout check (`build/check/`) |
| `make test` | runs the unit tests, extracts the pairs with `signoff extract` and runs the symmetry check on them, then runs `signoff run signoff/chopamp.toml` on what `make` built, and fails when any of these fails |

`signoff` is a tool that the project needs. It runs the kit's DRC decks, LVS and extraction on every cell listed in `signoff/chopamp.toml`, holds the testbench figures against the specification in `signoff/chopamp.limits.toml`, and plants the listed faults. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

CI runs `.ci/run` on a fresh clone with an empty HOME. It runs `make` and `make test`, and prints `signoff/pending`.

## Cells

| Cell | Contents | Ports |
| --- | --- | --- |
| input_pair | nfet_01v8_lvt pair, 24 fingers of 5 um x 1 um per side (120 um), two-row cross-coupled quad, one dummy at each row end, in a P+ ring | da, db, ga, gb, s, vss |
| pfet_pair | pfet_01v8_lvt pair, 8 fingers of 4 um x 1 um per side, ABBA row, in an N+ ring in N-well | da, db, ga, gb, s, vdd |
| ptap_ring | P+ tap ring 0.415 um wide (an odd number of grid steps) around a 10 um x 8 um box | vss |
| ntap_ring | N+ tap ring in N-well around a 10 um x 8 um box | vdd |
| pair_nfet_min | nfet_01v8 pair at the generator's smallest sizes (8 fingers of 1.5 um x 0.15 um per side, quad, two dummies at each row end), in a P+ ring | da, db, ga, gb, s, vss |
| pair_pfet_min | pfet_01v8 pair at the generator's smallest sizes (4 fingers of 1.5 um x 0.15 um per side, ABBA, three dummies at each row end), in an N+ ring | da, db, ga, gb, s, vdd |
| pair_abba_wmax | nfet_01v8 pair at the widest finger an ABBA row accepts (12 fingers of 26.09 um x 1 um per side), in a P+ ring, at the edge of LU.2 | da, db, ga, gb, s, vss |
| pair_quad_wmax | pfet_01v8 pair at the widest finger a quad accepts (24 fingers of 13.045 um x 1 um per side), in an N+ ring, at the edge of LU.3 | da, db, ga, gb, s, vdd |
| pair_odd_grid | nfet_01v8 quad, 28 fingers of 1.855 um x 0.195 um per side, three dummies at each row end, whose dummy groups are an odd number of grid steps wide, in a P+ ring | da, db, ga, gb, s, vss |
| mirror | the block's bias mirror: nfet_01v8 cascoded mirror, 10 uA into iref, outputs 1:2 and 1:4 (ratios 1, 2, 4), mirror fingers 2.2 um x 2 um and cascode fingers 0.9 um x 1 um, two fingers a unit, one dummy at each row end, in a P+ ring. The sizes and ratios are provisional until the sizing code sets them | iref, out1, out2, gm, gc, vss |
| mirror_min | mirror at the generator's smallest sizes: pfet_01v8, 0.42 um x 0.15 um fingers for both devices, ratios 1, 1 (each branch drawn as two units, since a centroid order holds only one odd count), one dummy, in an N+ ring | iref, out1, gm, gc, vdd |
| ladder | the gain ladder: res_high_po units of 1.41 um x 42.19 um (10 kOhm at tt), rin_a and rin_b of one unit, rf_a and rf_b of ten units in series, two dummies at each end, in a P+ ring. The unit size is provisional until the sizing code sets it | rin_a_p, rin_a_m, rin_b_p, rin_b_m, rf_a_p, rf_a_m, rf_b_p, rf_b_m, vss |
| ladder_min | ladder at the generator's smallest sizes: two res_high_po units of 0.35 um x 0.35 um, one dummy at each end, in a P+ ring | ra_p, ra_m, rb_p, rb_m, vss |
| mimcap | two matched Miller capacitors ca and cb of 0.997 pF at tt, each four cap_mim_m3_1 units of 11 um x 11 um, AB over BA | ca_top, ca_bot, cb_top, cb_bot |
| mimcap_min | MIM array at the generator's smallest sizes: one 2 um x 2 um unit in each of ca and cb | ca_top, ca_bot, cb_top, cb_bot |

The cells are defined in `tutbrick/cells.py`. The primitives are described in `doc/primitives.rst`, the layout check in `doc/layout_check.rst`, the block in `doc/chopamp.rst`, and the review of the plan in `doc/design_review.rst`.

## Layout check

The layout check reads a cell's GDS with KLayout and traces its nets from the labels. It checks that the device regions of every matched group in `design/layout_check.toml` (gates, channels, res_high_po bodies or MIM top plates) share one centroid and stand in the listed ratio of area, compared exactly as integer area moments in database units, and that every listed guard ring is one closed loop on tap, li and metal 1 that encloses the listed devices. You can run it on one cell:

```
python3 -m tutbrick.check.layout --gds build/gds/input_pair.gds --cell input_pair --list design/layout_check.toml
```

It exits with 0 when every check passes, 1 when a check fails and 2 when it cannot run.

A second own check, run by `make test`, compares the extracted wiring capacitance of the two halves of every pair listed in `design/symmetry.toml` (`python3 -m tutbrick.check.symmetry`). Both checks are described in `doc/layout_check.rst`.

## Repository

| Path | Contents |
| --- | --- |
| tutbrick/ | kit rules, geometry, Magic and xschem writers, primitives, cells, layout check |
| xschem/ | the project's xschemrc, and testbenches in xschem/tb/ |
| design/ | matched groups, guard rings and mirrored nets for the own checks |
| signoff/ | chopamp.toml, the copied specification, pending |
| tests/ | unit tests, tests/cases/ for inputs the project writes, tests/fixtures/ for files taken from elsewhere, tests/faults/ for planted faults |
| doc/ | the user guides and the review table |
