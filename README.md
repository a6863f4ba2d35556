# Tutbrick

Tutbrick is a Python library of analog layout primitives for the SkyWater 130 nm process (sky130A). Each primitive paints its own geometry as a Magic Tcl script from the kit's rules, and writes an xschem symbol and a schematic built from the kit's sky130_fd_pr 1.8 V device symbols. The first block built from the primitives is `chopamp`, the gain-of-ten chopper-stabilised stage of the sensor PGA in "Design of High Accuracy Power Scalable MEMS Sensor Interface" (chapter 4).

This release contains the common-centroid differential pair, the guard ring, the single MOSFET, the cascoded current mirror, the matched res_high_po ladder, the cap_mim_m3_1 array, the transmission gate and the logic gates (inverter and NAND2), twenty-nine cells built from them for sign-off, among them the chopper, the non-overlapping clock generator, the two-stage OTA (`ota`) and the block itself (`chopamp`), their testbenches, and the project's own layout check. The sizing code sizes the two-stage OTA, the chopper switch and the gain ladder from device tables that it sweeps with ngspice, and writes the sizes and its predicted figures to `design/chopamp.toml`. The block is drawn and routed whole from the primitives at those sizes, and its gain, bandwidth, noise, stability, offset, THD and supply-current rows hold on its extracted netlist at every corner. The OTA's stage-1 offset row misses its ceiling, and it is listed in `signoff/pending` with the rest of what is open.

## Set-up

You need a machine with the sky130A kit under `$PDK_ROOT`, and Magic, xschem, ngspice, Netgen, KLayout and the sign-off command `signoff` on the path, with Python 3.11 or newer as `python3`. The two commands below do the rest of the set-up themselves. `make` stops with a message when one of those tools is missing, installs the package with `python3 -m pip install -e .` unless `python3` already imports it from this checkout, and creates `$HOME/.xschem`, without which xschem writes no netlist. An install from another clone, or from a clone that has since been deleted, is replaced by one from this checkout. You can run the check yourself with `python3 scripts/check_install.py`, which prints where `tutbrick` comes from and exits with 1 when `make` would install it. When a `tutbrick` of another tree stays first on your `PYTHONPATH`, the install cannot help, and `make` stops with a message. `make test` also installs the test tools (`pytest`) when they are missing.

| Command | What it does |
| --- | --- |
| `make` | sweeps the device tables and sizes the block when they are missing or out of date (`make lut` and `make sizing` below), writes every view from the Python sources, draws every layout with Magic (`build/gds/`), netlists every schematic with xschem (`build/netlist/`), netlists the testbenches into ngspice decks (`build/bench/`) and runs the layout check (`build/check/`) |
| `make lut` | sweeps every transistor flavour of the sizing code at its gate lengths and seven operating points with ngspice, and writes the device tables (gm/Id look-up tables) and the res_high_po and MIM tables into `build/lut/` |
| `make sizing` | sizes the block from the tables and the specification, and writes `build/sizing/chopamp.toml` and the report `build/sizing/report.txt` |
| `make resize` | copies `build/sizing/chopamp.toml` over the committed `design/chopamp.toml`, which `signoff run` requires to equal the built one |
| `make test` | runs the unit tests, extracts the pairs and the block with `signoff extract` and runs the symmetry check on them, then runs `signoff run signoff/chopamp.toml` on what `make` built, and fails when any of these fails |

`signoff` is a tool that the project needs. It runs the kit's DRC decks, LVS and extraction on every cell listed in `signoff/chopamp.toml`, holds the testbench figures against the specification in `signoff/chopamp.limits.toml`, and plants the listed faults. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

CI runs `.ci/run` on a fresh clone with an empty HOME. It runs `make` and `make test`, and prints `signoff/pending`. A run of `.ci/run` on a fresh clone of commit 0459fdd, pinned to two cores with `taskset -c 0,1`, took 2269 s, inside the 40 minutes that the plan gives the chopamp in CI. Of that, `make lut` took 118 s for its 126 ngspice sweeps, the unit tests 202 s, and the spec check of `signoff run` 1249 s for 195 simulations: 9 runs each of the phases and ron benches, 9 each of the gain, ac, noise and stability benches on the extracted block, 99 of the ota_loop bench (90 of them mismatch samples), 39 of the chop bench (30 of them mismatch samples) and 3 of the fft bench. The planted faults took 533 s, most of it in the two copies that rebuild and route the block and rerun the gain row. Other work ran on the machine's other cores during that run. The ac bench's separate operating point, dropped after that run, took about half of its 9 runs. Before the clock and switch rows moved from 27 points to 9, a run took 2385 s, with 1361 s in the spec check.

## Quick start

You can draw a cell of your own to a GDS, an xschem symbol and a netlist without the Makefile. You need `PDK_ROOT`, Magic, xschem and KLayout's Python module as above, and `python3` must import `tutbrick` from this checkout, which it does once `make` has installed it, or with the checkout on your `PYTHONPATH`.

In a folder of your own, save these lines as `my_cells.py`. They size a differential pair and a res_high_po ladder from `doc/primitives.rst` and place each in its guard ring:

```python
# My first cells

from tutbrick.blocks.assembly import ladder_in_ring, pair_in_ring
from tutbrick.primitives.diffpair import DiffPair
from tutbrick.primitives.ladder import Ladder


def cells():
    pair = DiffPair(name="my_pair_dp", flavour="nfet_01v8_lvt", w=3000, l=500, fingers=8, pattern="abba")
    ladder = Ladder(name="my_ladder_units", w=690, l=5000, groups=(("ra", 2), ("rb", 2)), twins=(("ra", "rb"),))
    return [pair_in_ring("my_pair", pair, "ptap"), ladder_in_ring("my_ladder", ladder)]
```

Then draw both cells into the folder `out`, and write an `xschemrc` that finds their symbols:

```sh
python3 -m tutbrick draw my_cells:cells --out out
python3 -m tutbrick xschemrc --out out > xschemrc
```

The function may return one cell or a list of cells, each a cell that `tutbrick/blocks/` builds (such as `pair_in_ring()` returns) or a bare primitive. `draw` reports each step as it runs and writes, for each cell:

| File | Contents |
| --- | --- |
| out/gds/CELL.gds | the layout, whose top cell KLayout has found drawn |
| out/mag/CELL.tcl, out/mag/CELL.mag | the Magic script and the cell that Magic saved |
| out/xschem/CELL.sym, out/xschem/CELL.sch | the symbol and the schematic, and beside them those of the cell's primitives |
| out/netlist/CELL.spice | the netlist, with the cell as a subcircuit |
| out/log/ | the Magic and xschem logs |

`draw` stops with a message and exits with 1 when it cannot find the module or the function, when the function returns something that is not a cell or two cells of one name, when the folder cannot be written, when Magic, xschem, KLayout's module or `PDK_ROOT` is missing, and when a Magic or xschem run ends with an error. It then leaves no GDS or netlist of the failing cell in the folder.

You can open a layout in KLayout, or in Magic with the kit's start-up file:

```
klayout out/gds/my_pair.gds
cd out/mag && magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc my_pair
```

The lines that `xschemrc` prints source the kit's xschemrc and put `out/xschem` on xschem's symbol path after the kit's. If you keep an xschemrc already, you append them to it with `>>`. xschem reads the xschemrc of the folder that you start it in, so you can insert `my_pair.sym` into a schematic of your own there and netlist it. These lines write a schematic `top.sch` that places the pair, and netlist it in batch:

```sh
cat > top.sch <<'EOF'
v {xschem version=3.4.5 file_version=1.2}
C {my_pair.sym} 0 0 0 0 {name=x1}
EOF
xschem -n -s -q -x --rcfile xschemrc -o out/netlist -N top.spice top.sch
```

`out/netlist/top.spice` then holds the line `x1 net1 net2 net3 net4 net5 net6 my_pair`, since the pins are not wired, and the subcircuits of the pair and of its devices.

From Python, `write(cells, folder)` in `tutbrick` writes the Magic Tcl, symbols and schematics of one cell or a list of cells, and `draw(cells, folder)` also draws each GDS and netlist and returns where the files are. Both raise `tutbrick.DrawError` with the same messages as the command, and `python3 -m tutbrick write MODULE:FUNCTION --out DIR` writes the views alone:

```
from tutbrick import draw
from my_cells import cells

for files in draw(cells(), "out"):
    print(files.gds, files.netlist)
```

`make` draws its own cells through the same code. Its views go through `write`, and each of its layouts, netlists and testbench decks is one of the steps below, which `draw` runs too:

| Command | What it does |
| --- | --- |
| `python3 -m tutbrick layout CELL --out DIR` | draws DIR/gds/CELL.gds from DIR/mag/CELL.tcl with Magic, and fails on a GDS whose top cell is missing or empty |
| `python3 -m tutbrick netlist CELL --out DIR --rcfile RC` | writes DIR/netlist/CELL.spice from DIR/xschem/CELL.sch |
| `python3 -m tutbrick bench SCHEMATIC --out DIR --rcfile RC` | writes DIR/bench/NAME.spice from a testbench schematic, as a top level |

`tests/test_draw.py` runs the shell lines of this quick start in an empty folder with an empty HOME, checks the files above and the netlist of `top.sch`, and compares both GDS files layer by layer with KLayout against the same cells drawn by the Makefile's rules in a copy of the project. It leaves out the two commands above that open a window.

## Cells

| Cell | Contents | Ports |
| --- | --- | --- |
| input_pair | nfet_01v8_lvt pair, 24 fingers of 5 um x 1 um per side (120 um), two-row cross-coupled quad, one dummy at each row end, in a P+ ring | da, db, ga, gb, s, vss |
| pfet_pair | pfet_01v8_lvt pair, 8 fingers of 4 um x 1 um per side, ABBA row, in an N+ ring in N-well | da, db, ga, gb, s, vdd |
| ptap_ring | one nfet_01v8 of 0.42 um x 0.15 um, the smallest legal device, in a P+ ring 0.415 um wide (an odd number of grid steps) that carries its bulk | d, g, s, vss |
| ntap_ring | one pfet_01v8_lvt of three fingers of 1 um x 0.35 um in an N+ ring in N-well that carries its bulk | d, g, s, vdd |
| pair_nfet_min | nfet_01v8 pair at the generator's smallest sizes (8 fingers of 1.5 um x 0.15 um per side, quad, two dummies at each row end), in a P+ ring | da, db, ga, gb, s, vss |
| pair_pfet_min | pfet_01v8 pair at the generator's smallest sizes (4 fingers of 1.5 um x 0.15 um per side, ABBA, three dummies at each row end), in an N+ ring | da, db, ga, gb, s, vdd |
| pair_abba_wmax | nfet_01v8 pair at the widest finger an ABBA row accepts (12 fingers of 26.09 um x 1 um per side), in a P+ ring, at the edge of LU.2 | da, db, ga, gb, s, vss |
| pair_quad_wmax | pfet_01v8 pair at the widest finger a quad accepts (24 fingers of 13.045 um x 1 um per side), in an N+ ring, at the edge of LU.3 | da, db, ga, gb, s, vdd |
| pair_odd_grid | nfet_01v8 quad, 28 fingers of 1.855 um x 0.195 um per side, three dummies at each row end, whose dummy groups are an odd number of grid steps wide, in a P+ ring | da, db, ga, gb, s, vss |
| mirror | the OTA's bias mirror at the size of `design/chopamp.toml`: nfet_01v8 cascoded mirror, ratios 2, 2 and 1 (10 uA into iref, 10 uA and 5 uA out), mirror fingers 1 um x 2 um and cascode fingers 2 um x 0.5 um, two fingers a unit, one dummy at each row end, in a P+ ring | iref, out1, out2, gm, gc, vss |
| mirror_min | mirror at the generator's smallest sizes: pfet_01v8, 0.42 um x 0.15 um fingers for both devices, ratios 1, 1 (each branch drawn as two units, since a centroid order holds only one odd count), one dummy, in an N+ ring | iref, out1, gm, gc, vdd |
| ladder | the gain ladder: res_high_po units of 1.41 um x 42.055 um (10 kOhm at tt, the unit that `design/chopamp.toml` gives), rin_a and rin_b of four units as two strings of two (one unit's value), rf_a and rf_b of ten units in series, all four about one centroid, two dummies at each end, in a P+ ring | rin_a_p, rin_a_m, rin_b_p, rin_b_m, rf_a_p, rf_a_m, rf_b_p, rf_b_m, vss |
| ladder_min | ladder at the generator's smallest sizes: two res_high_po units of 0.35 um x 0.35 um, one dummy at each end, in a P+ ring | ra_p, ra_m, rb_p, rb_m, vss |
| ladder_wide | ladder of the widest units, 5.73 um x 1 um, ra and rb of two strings of two, one dummy at each end, in a P+ ring; the smallest case of wide metal-1 heads in the size sweep | ra_p, ra_m, rb_p, rb_m, vss |
| mimcap | the OTA's Miller capacitors at the size of `design/chopamp.toml`: ca and cb of 1.457 pF at tt, each four cap_mim_m3_1 units of 13.33 um x 13.33 um, AB over BA | ca_top, ca_bot, cb_top, cb_bot |
| mimcap_min | MIM array at the generator's smallest sizes: one 2 um x 2 um unit in each of ca and cb | ca_top, ca_bot, cb_top, cb_bot |
| tgate | a one-finger trial of the transmission gate: nfet_01v8_lvt 1 um x 0.15 um and pfet_01v8_lvt 2 um x 0.35 um, as a tapped cell with the vss rail at the bottom and the vdd rail at the top. It is not the chopper's switch, which needs two fingers or more | a, b, g, gb, vdd, vss |
| tgate_min | transmission gate at the generator's smallest sizes: nfet_01v8 and pfet_01v8 of 0.42 um x 0.15 um, one finger | a, b, g, gb, vdd, vss |
| chopper | four LVT transmission gates (nfet two fingers of 3.75 um x 0.15 um, pfet two fingers of 2.5 um x 0.35 um): ia to oa and ib to ob on ph1, ia to ob and ib to oa on ph2, in one row S1 S3 S4 S2 mirrored about its centre, at the size that `design/chopamp.toml` gives | ia, ib, oa, ob, ph1, ph1b, ph2, ph2b, vdd, vss |
| logic_inv | inverter of nfet_01v8 0.65 um and pfet_01v8 1.3 um at minimum L, in the 8.18 um logic frame | a, y, vdd, vss |
| logic_nand2 | NAND2 of nfet_01v8 0.84 um and pfet_01v8 1 um at minimum L | a, b, y, vdd, vss |
| clkgen | the non-overlapping clock generator: eleven logic gates in one routed row, the two halves mirrored about the input inverter, two 2.5 um long-gate delay inverters a side | clk, ph1, ph1b, ph2, ph2b, vdd, vss |
| logic_abutment | a row of an inverter at 0.42 um, a NAND2 at 2 um / 4 um and a mirrored inverter with 8 um gates, to hold the cell edges | in, out, vdd, vss |
| logic_abutment_lvt | two mirrored 01v8_lvt gates beside a 01v8 inverter, to hold the implant edges | in, out, vdd, vss |
| logic_corners | eight gates at the corners of the logic primitive's range, every other one mirrored | in, out, vdd, vss |
| ota | the two-stage Miller OTA: telescopic first stage with its CMFB, pfet_01v8_lvt second stage, MIM Miller capacitors with res_high_po zero resistors, stage-2 CMFB and bias, each group at the size of its table in `design/chopamp.toml`. The break points of both common-mode loops are ports, drawn in nine rows of rings about one axis and routed on metal 3 and metal 4 (`doc/chopamp.rst`, OTA layout; picture in `doc/images/ota.png`) | ga, gb, o1a, o1b, g2a, g2b, outp, outn, vcm, ibias, cm1o, cm1i, cm2o, cm2i, vdd, vss |
| chopamp | the block: the OTA's groups, an input and an output `chopper`, `clkgen` in a P+ and an N+ ring, and the gain `ladder`, in eleven rows about one axis, with vdd and vss straps on metal 4 across the top, the bottom and both sides, the Rf returns down the sides on metal 3, and cm1o joined to cm1i and cm2o to cm2i by metal-2 links; 131.2 um x 235.8 um (`doc/chopamp.rst`, Block layout; picture in `doc/images/chopamp.png`) | inp, inn, outp, outn, vcm, ibias, clk, vdd, vss |
| chopamp_c | the same layout as chopamp under its own name, extracted with wire capacitance alone, for the chop and fft testbenches | the ports of chopamp |
| chopamp_loops | the same layout with its four links left out, for the stability testbench | the ports of chopamp, and fbp, fbn, cm1o, cm1i, cm2o, cm2i |

The chopper's switch size and the ladder's unit size also come from `design/chopamp.toml`. The cells and their sizes are listed in `tutbrick/cells.py`, which builds them with the assembly code in `tutbrick/blocks/`, and the OTA and the block are defined in `tutbrick/blocks/` too. The primitives are described in `doc/primitives.rst`, the layout check in `doc/layout_check.rst`, the block in `doc/chopamp.rst`, and the review of the plan in `doc/design_review.rst`.

## Testbenches and rows

The testbenches are xschem schematics in `xschem/tb/`. `make` netlists each into a plain ngspice deck in `build/bench/`, and `signoff run` simulates each bench that a row names on the extracted netlists, at tt, ss_hot and ff_cold and at the two crossings ss at 1.6 V and -40 C and ff at 1.6 V and 125 C. A row whose figure moves with temperature or supply has a `_crossings` twin whose `at` table runs every corner at 1.6 V and at -40 C and 125 C, so each such bench runs nine points, which cover those five. The figures below come from the spec check of `signoff run signoff/chopamp.toml` on the extracted cells of this release, in the run of `.ci/run` whose time is given under Set-up, and `doc/chopamp.rst` gives them at every corner and crossing.

| Bench | What it does | Row | Limit | Worst figure |
| --- | --- | --- | --- | --- |
| phases | runs `clkgen` with two choppers as its load and a 625 kHz clock of exact 50 % duty, and measures the phases with the post script `python3 -m tutbrick.bench.phases`, which also prints the balance with its sign (ph1 minus ph2) as `high_diff_signed_pct` | clkgen_gap | 2 ns to 20 ns | 4.295 ns at ff_cold |
| | | clkgen_gap_max | at most 20 ns | 10.830 ns at ss_hot |
| | | clkgen_balance | at most 0.1 % of the period | 0.0160 % at ss_hot |
| | | the three rows with `_crossings` | the same at the six crossing points | 7.909 ns at ff, 1.6 V, 125 C, 10.830 ns and 0.0160 % at ss, 1.6 V, 125 C |
| ron | holds two choppers in static phases and puts 10 mV across each closed switch at vdd/2 | chopper_ron | at most 3 kOhm | 1.038 kOhm at ss_hot |
| | | chopper_ron_crossings | the same at the six crossing points | 2.337 kOhm at ss, 1.6 V, -40 C |
| gain | steps the block's differential input by 10 mV in each static clk phase, phase 2 after clk rises, and prints the phase farthest from 20 dB (review case S1) | gain | 19.8 dB to 20.2 dB | 19.962 dB at ff_cold |
| | | gain_crossings | the same at the six crossing points | 19.950 dB at ff, 1.6 V, 125 C |
| ac | the block's closed-loop response from 1 kHz to 1 GHz with clk low | bandwidth | at least 6.25 MHz | 7.64 MHz at ss_hot |
| | | bandwidth_crossings | the same at the six crossing points | 7.64 MHz at ss, 1.6 V, 125 C |
| noise | the block's input-referred noise at 100 kHz with clk low | noise | at most 40 nV/rtHz | 28.7 nV/rtHz at ss_hot |
| | | noise_crossings | the same at the six crossing points | 28.7 nV/rtHz at ss, 1.6 V, 125 C |
| stability | breaks the block's differential loop and each common-mode loop in turn at the cuts of `chopamp_loops` and prints the phase margin, unity-gain frequency and DC loop gain of each in both static phases, by Tian's method, with the OTA's A1 and A0 | stability_dm, stability_cm1, stability_cm2 | at least 45 degrees | 46.5, 103.6 and 74.9 degrees at ff_cold |
| | | loop_sign_dm | the differential loop negative at DC (sign at least 0.5) | +1 at every point |
| | | the four rows with `_crossings` | the same at the six crossing points | 47.5 degrees at ff, 1.6 V, -40 C, 103.9 degrees at ff, 1.6 V, 125 C and 65.1 degrees at ss, 1.6 V, -40 C |
| ota_loop | holds the OTA in the block's feedback network with both choppers in phase 1, closes the loop at DC only through 1 GH inductors and drives the gates through 1 F, and prints the open-loop A0 and A1 and the stage offsets Vos1 and Vos2 | ota_a0 | at least 67 dB | 79.6 dB at ss_hot (extracted) |
| | | ota_a1 | at least 46.7 dB | 60.3 dB at ss_hot (extracted) |
| | | ota_vos1 | within 4.13 mV at 3 sigma of 30 samples, at tt | -4.151 mV at tt (extracted), missed, in `signoff/pending` |
| | | ota_vos2_term | 1.1 x Vos2 / A1 within 80 uV at 3 sigma of 30 samples, at tt | 12.4 uV at tt (extracted) |
| | | the four rows with `_crossings` | the same at the six crossing points (the offset rows at tt with 1.6 V, -40 C and 125 C) | 73.5 dB and 55.9 dB at ff, 1.6 V, 125 C, -4.213 mV (missed) at tt, 1.6 V, -40 C, and 17.7 uV at tt, 1.6 V, 125 C (extracted) |
| chop | runs `chopamp_c` (the block extracted with wire capacitance alone) with zero input and clk at 625 kHz and 49.5 % duty, and averages the output over two chopping periods with the post script `python3 -m tutbrick.bench.chop` | offset | within 100 uV at 3 sigma of 30 samples, at tt | -40.0 uV to +37.6 uV at tt |
| | | supply_current | at most 600 uA | 340.2 uA at ff_cold |
| | | supply_current_crossings | the same at the six crossing points | 337.6 uA at ff, 1.6 V, 125 C |
| fft | runs `chopamp_c` with 40 mVpp at 10 kHz and clk at 625 kHz over a record coherent for both, and sums harmonics 2 to 9 with the post script `python3 -m tutbrick.bench.fft` | thd | at most -70 dBc | -101.6 dBc at ss_hot, at the bench's numerical floor |
| injection | measures the charge that each device of one chopper switch puts into the summing node at turn-off and turn-on. No row names it, so `signoff run` leaves it out, and `signoff sim signoff/chopamp.toml injection --corner tt` runs it | none | none | -5.13 fC (nfet) and +2.69 fC (pfet) at turn-off, at tt |

The phases bench runs at nine points, about 48 s of one core each.

The gain, ac and noise benches run on the extracted `chopamp`, with wire resistance, and the stability bench on the extracted `chopamp_loops`, the same layout with its loops open at the bench's cuts. The chop and fft benches run on `chopamp_c`, the same layout extracted with wire capacitance alone, because with wire resistance one chop run took up to 230 s of one core and the 30 offset samples would not fit the chopamp's share of CI. The offset and THD rows hold at the corners only, and their crossings were run once outside CI. `doc/chopamp.rst` gives every figure at every corner and crossing.

## Layout pictures

A layout picture in the docs is drawn from the cell's built GDS with KLayout:

```
python3 -m tutbrick.render --gds build/gds/CELL.gds --cell CELL --out doc/images/CELL.png [--width 1200]
```

The whole cell is fitted into the given width (1200 px by default) and at most as tall as it is wide, on a black background, with each sky130 drawing layer from nwell to met5 and capm in a fixed colour and stipple (`LAYERS` in `tutbrick/render.py`), and with the labels in white. A strip below the drawing holds a scale bar and a swatch of each layer that the cell uses. The same GDS gives a byte-identical PNG with the same KLayout. Each picture names its generator in two PNG text chunks, `Software` (`python3 -m tutbrick.render`) and `Comment` (the cell and the GDS file). The command exits with 2 when the GDS file or the cell is missing, when the file is not GDS or cannot be read, or when the klayout module is missing.

`make` draws a picture for every cell listed in `PICTURES` in the Makefile (`ota` and `chopamp` in this release). To add one, you list the cell there, and the guide that shows the picture says in its caption that `python3 -m tutbrick.render` drew it from `build/gds/CELL.gds`.

## Layout check

The layout check reads a cell's GDS with KLayout and traces its nets from the labels. It checks that the device regions of every matched group in `design/layout_check.toml` (gates, channels, res_high_po bodies or MIM top plates) share one centroid and stand in the listed ratio of area, compared exactly as integer area moments in database units, that every pair listed as mirrored is an exact mirror image about the cell's axis, and that every listed guard ring is one closed loop on tap, li and metal 1 that encloses the listed devices. You can run it on one cell:

```
python3 -m tutbrick.check.layout --gds build/gds/input_pair.gds --cell input_pair --list design/layout_check.toml
```

It exits with 0 when every check passes, 1 when a check fails and 2 when it cannot run.

A second own check, run by `make test`, compares the extracted wiring capacitance of the two halves of every pair listed in `design/symmetry.toml` (`python3 -m tutbrick.check.symmetry`). Both checks are described in `doc/layout_check.rst`.

## Sizing tables

The sizing code reads device tables (gm/Id look-up tables) and passives tables that `make lut` writes into `build/lut/` with `python3 -m tutbrick.sizing.tables`. Each device table holds one flavour at one gate length and one operating point, swept in ngspice as a single 5 um finger over |vgs| from 0 to vdd in 10 mV steps, |vds| from 25 mV to vdd in 25 mV steps and |vsb| from 0 to 1.0 V in 0.2 V steps. The operating points are tt, ss_hot and ff_cold, and the crossings ss at 1.6 V and -40 C, ff at 1.6 V and 125 C, sf and fs, with the model lines that `signoff` writes for them.

| Flavour | Gate lengths (um) |
| --- | --- |
| nfet_01v8_lvt | 0.15, 0.5, 1, 2 |
| pfet_01v8_lvt | 0.35, 0.5, 1, 2, 4 |
| nfet_01v8 | 0.5, 1, 2, 4 |
| pfet_01v8 | 0.5, 1, 2 |

A table `build/lut/POINT/FLAVOUR_lLENGTH.csv` (length in nm) has the columns vgs, vds and vsb (vsg, vsd and vbs for a pfet, as magnitudes), then id_w (A/um), gm_w, gds_w and gmbs_w (S/um), vth and vdsat (V), cgg_w (F/um), gm_id (1/V) and gm_gds. `build/lut/index.toml` names the points, flavours, lengths and steps, and `build/lut/POINT/passives.toml` holds res_high_po units of every fixed width at 10 um and 40 um and cap_mim_m3_1 units of 10 um and 20 um square. You read them with `tutbrick.sizing.lut`, whose `load()` returns a table with `at()`, `vgs_for_gm_id()` and `vgs_for_current()`, and whose `passives()` returns the sheet and end resistances and the MIM area and perimeter capacitance.

Note that the kit bins its transistor models by finger width, so the tables hold for fingers of 5 um. In the comparison of `tests/test_sizing_tables.py` at tt (vgs = 0.537 V, vds = 0.61 V, vsb = 0.13 V, L = 1 um), an nfet_01v8_lvt of 10 um in two fingers agrees with its table within 1 % in id, gm and gds, while for one finger of 10 um the table gives 13 % more gds per um than the device has.

The 126 runs (119 device tables and 7 passives runs) took 115 s in the `make lut` step of `.ci/run` on two cores (`taskset -c 0,1`), and `build/lut/` then holds 1.3 GB with the reader's caches. `doc/sizing.rst` describes the sizing code that reads them, its steps and its predictions against simulation.

## Repository

| Path | Contents |
| --- | --- |
| tutbrick/ | the `python3 -m tutbrick` command and its writer of cells (`views.py`), kit rules, geometry, Magic and xschem writers, the sizing code and its tables, layout check, the benches' post scripts |
| tutbrick/primitives/ | the primitives, each with its pins as `Pin` records |
| tutbrick/cells.py | the signed-off cells and their sizes |
| tutbrick/blocks/ | the assembly of primitives into cells (`assembly.py` for rings and a primitive on its own, `chopper.py` for the chopper row, `rows.py` for routed logic rows and the clock generator's row), and the schematics of the OTA and the block |
| scripts/ | the set-up's check of the installed package, the ladder size sweep, and the writer of the chopped benches' study decks |
| xschem/ | the project's xschemrc, and testbenches in xschem/tb/ |
| design/ | device sizes of the block (chopamp.toml), and matched groups, guard rings and mirrored nets for the own checks |
| signoff/ | chopamp.toml, the copied specification, pending, and the study configurations that CI does not run (chopped_study.toml) |
| tests/ | unit tests, tests/cases/ for inputs the project writes, tests/fixtures/ for files taken from elsewhere, tests/faults/ for planted faults |
| doc/ | the user guides and the review table, and in doc/images/ the layout pictures that `make` draws |
