The chopamp block
=================

``chopamp`` is an inverting, fully differential amplifier with a resistive gain of ten around a two-stage Miller OTA, chopped at 625 kHz. The input chopper sits between the summing nodes and the OTA gates. The output chopper sits between the first and the second stage, so the second stage and its Miller capacitor filter the chopping ripple (thesis section 2.2.3). Rf returns from the opposite output (outn to sa, outp to sb), which keeps the loop negative in both phases. The block gain (outp - outn)/(inp - inn) is +10.

The block is drawn whole (``chopamp``, see Block layout) from the OTA's device groups, the input and output choppers (``chopper``), the clock generator (``clkgen``) and the gain ladder (``ladder``), at the sizes that the sizing code writes into ``design/chopamp.toml`` (see ``doc/sizing.rst``). The OTA (``ota``), the chopper, the clock generator, the ladder, the bias mirror (``mirror``) and the Miller capacitors (``mimcap``) are also drawn as cells of their own, and the chopper, the clock generator and the OTA have their own testbenches and rows. ``signoff run`` holds the block's gain, bandwidth, noise and stability rows on its extracted netlist at every corner and at the crossings of the supply and temperature ranges. The chop and fft benches hold the offset row at tt over 30 mismatch samples, the supply-current row at the corners and crossings, and the THD row at the three corners, on the block extracted with wire capacitance alone (see Chopped benches).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.60 V to 1.95 V
   * - VSS
     - supply
     - ground and substrate tie
   * - inp, inn
     - input
     - differential input, common mode at ``vcm``
   * - outp, outn
     - output
     - differential output, common mode at ``vcm``
   * - vcm
     - input
     - common-mode reference, VDD/2
   * - ibias
     - input
     - 10 uA reference current into the block
   * - clk
     - input
     - 625 kHz chopping clock, rail to rail, duty cycle 49.5 % to 50.5 %. Held low, the choppers stay in phase 1, and held high, in phase 2.

The duty-cycle range follows from the offset budget. The output chopper sits ahead of stage 2, and the closed loop is about ten times faster than the chopping, so the output settles in each phase to plus or minus 11 x Vos1, where Vos1 is the stage-1 offset. Phases of unequal width T1 and T2 then leave a mean of 1.1 x Vos1 x (T1 - T2)/T at the input, where T is the clock period. The two internal phases follow ``clk``, so a duty error d moves their widths apart by 2d of the period. At the port's 49.5 % edge the phases differ by 1 % of the period, and the term is 0.011 x Vos1.

This sets a ceiling on the stage-1 offset. If the clock term took the whole offset limit of 100 uV, Vos1 could reach 100 uV / 0.011 = 9.1 mV at 3 sigma, and within the 50 uV design target it must stay below 4.5 mV. The clock generator may add its own 0.1 % of the period (the ``clkgen_balance`` row), which makes the term 0.0121 x Vos1 and lowers the two ceilings to 8.3 mV and 4.1 mV. A clock at 45 % duty would leave 0.11 x Vos1, or 0.45 mV at a 4.1 mV stage-1 offset, so you must drive ``clk`` from a source that holds 49.5 % to 50.5 %.

Schematics
----------

``tutbrick/blocks/ota.py`` builds the OTA from the primitives, one primitive for each device group of ``design/chopamp.toml``, and ``tutbrick/blocks/chopamp.py`` places it in the block with the cells it needs. The file gives every length in nm, a finger's width as w, and one side of a pair. ``make`` reads it on every build and writes both schematics and symbols into ``build/xschem``, then netlists them with xschem into ``build/netlist/ota.spice`` and ``build/netlist/chopamp.spice``. The chopper takes its switch from the file's ``[chopper]`` table and the ladder its unit from ``[ladder]``. A missing or garbled entry stops the build with a message that names its key, and a size that a primitive refuses is reported with the name of its table.

A pair is drawn with the common-centroid pair primitive when its size fits that primitive, which takes fingers in multiples of four, each at least 1.5 um wide. A smaller pair is built as two single MOSFETs of the file's width, length and finger count, and the build prints a note. With the current file this applies to ``cmfb1_sense`` alone (one 3 um finger a side), which is therefore not a common-centroid pair. The level-shift resistor ``shift`` is split into two equal halves in series, because the ladder primitive takes its groups in twin pairs only.

.. list-table:: OTA ports
   :header-rows: 1

   * - Port
     - Description
   * - ga, gb
     - gates of the input pair, from the input chopper
   * - o1a, o1b
     - stage-1 outputs, to the output chopper
   * - g2a, g2b
     - gates of the stage-2 devices, from the output chopper
   * - outp, outn
     - outputs, outp driven by the device on g2a
   * - vcm
     - common-mode reference, the target of the stage-2 CMFB
   * - ibias
     - 10 uA reference current into the bias mirror
   * - cm1o, cm1i
     - break point of the stage-1 common-mode loop: the drain of the CMFB diode, and the gates of the pfet loads
   * - cm2o, cm2i
     - break point of the stage-2 common-mode loop: the drain of the CMFB nfet diode, and the gates of the sinks
   * - vdd, vss
     - supply and ground

Each common-mode loop is open inside ``ota``, so that a testbench can cut it, and ``chopamp`` joins cm1o to cm1i as net cm1 and cm2o to cm2i as net cm2. The block's instances are listed below.

.. list-table:: chopamp instances
   :header-rows: 1

   * - Instance
     - Cell
     - Connections
   * - xota
     - ota
     - as its ports, with cm1 and cm2 joined
   * - xchop_in
     - chopper
     - ia = sa, ib = sb, oa = ga, ob = gb
   * - xchop_out
     - chopper
     - ia = o1a, ib = o1b, oa = g2a, ob = g2b
   * - xclkgen
     - clkgen
     - clk to ph1, ph1b, ph2 and ph2b, which drive both choppers
   * - xladder
     - ladder
     - rin_a from inp to sa, rin_b from inn to sb, rf_a from outn to sa, rf_b from outp to sb

OTA layout
----------

``tutbrick/blocks/ota_layout.py`` draws ``ota`` from the same instances as its schematic, at the sizes of ``design/chopamp.toml``, and ``make`` writes it to ``build/gds/ota.gds`` with the other cells. Every device group (one table of the design file) sits in a guard ring of its own: a P+ ring tied to vss around nfets and resistors, and an N+ ring in N-well tied to vdd around pfets. A pair that the pair primitive takes is drawn as a common-centroid pair, the ladders and the bias mirror by their primitives, and a group of single devices as a row of MOSFETs in one ring, the b device of a twin mirrored about its own centre. The Miller capacitors of both sides are one MIM array with no ring.

The groups stand in nine rows, each centred on the cell's vertical axis, with 2 um between rings. The group named first in each row sits on the axis, and the others sit beside it.

.. list-table:: OTA rows, from the top
   :header-rows: 1

   * - On the axis
     - Left of it
     - Right of it
   * - cc (the Miller capacitors)
     -
     -
   * - stage2
     - cmfb1_sense
     - cmfb2_load
   * - pload
     - cmfb1_diode
     - replica_load, replica_cascode
   * - pcascode
     - bias_diode, tail_source
     - shift_source
   * - ncascode
     - cmfb1_mirror
     - cmfb2_diode
   * - input_pair
     - tail_diode
     - shift_sink
   * - tail
     - cmfb2_tail
     - cmfb2_pair
   * - sink
     - bias_mirror
     - rz
   * - cmfb2_sense
     - shift
     -

.. figure:: images/ota.png

   The OTA layout, generated by ``make`` from ``build/gds/ota.gds`` with ``python3 -m tutbrick.render``.

A vdd strap on metal 4 runs across the top and a vss strap across the bottom, 4 um wide and 4 um clear of the rows. The cell is 83.5 um x 204.5 um (17,070 um2).

The nets are routed by ``tutbrick/blocks/route.py`` over the groups, on a grid of 0.7 um on metal 3 (vertical first) and metal 4 (horizontal first). Every shape of the groups is an obstacle, and metal 3 keeps capm.11 from the MIM plates. A pin is reached by a via stack drawn on the pin, up to metal 4, and a short metal-4 jog to a free grid node; each ring is reached at its top and its bottom side. The nets are routed one terminal at a time, signals first and the supplies last. A net that finds no path rips up the nets whose paths pass near the terminal it missed, and routes again ahead of them. Two repairs follow the routing. A grid via3 whose contact would partly cover a stack's via2 or via3 is taken out and its node joined to the stack's own via3 on metal 3, because Magic keeps no cut where two such contacts overlap. A gap narrower than the spacing between two shapes of one net is filled. The whole layout takes about 13 s to route.

The layout differs from the Floorplan section of the plan in these points, each a known miss:

* The routing is not mirrored. The groups on the axis are mirror images, but each net takes its own path, so the twin nets of sides a and b have different lengths and couplings.
* The single bias and CMFB groups beside the axis have no twin on the other side.
* The supplies reach the straps through the routing grid, not through straps at both ends of every ring.
* The stage-2 devices, their sinks and the CMFB pair sit in rows of their own below the Miller array, not beside it.

``signoff run signoff/chopamp.toml`` passes ``ota`` in drc (latch-up rules included), lvs (flat, pins and device sizes) and pex, and holds its ``ota_loop`` rows (Open-loop rows). Before the block was drawn, the ``stability`` rows ran on the extracted OTA with the extracted chopper, clock generator and ladder around it, and read the figures below. They now run on the extracted block (Stability).

.. list-table:: Loop rows on the extracted OTA, chopper, clock generator and ladder, before the block was drawn
   :header-rows: 1

   * - Row
     - Extracted
     - Schematic
   * - ``stability_dm``
     - 47.2 deg at ff_cold
     - 51.5 deg at ff_cold
   * - ``stability_dm_crossings``
     - 48.1 deg at ff, 1.6 V, -40 C
     - 52.1 deg at ff, 1.6 V, 125 C
   * - ``stability_cm1``
     - 104.7 deg at ff_cold
     - 106.5 deg at ff_cold
   * - ``stability_cm1_crossings``
     - 104.8 deg at ff, 1.6 V, 125 C
     - 106.3 deg at ff, 1.6 V, 125 C
   * - ``stability_cm2``
     - 74.2 deg at ff_cold
     - 82.6 deg at ff_cold
   * - ``stability_cm2_crossings``
     - 63.7 deg at ss, 1.6 V, -40 C
     - 72.6 deg at ss, 1.6 V, -40 C
   * - ``loop_sign_dm``, ``loop_sign_dm_crossings``
     - +1 at every point
     - +1 at every point

The OTA's wiring cost the differential loop about 4 degrees, and its margin at ff_cold was 2.2 degrees above the 45 degree floor.

The layout check holds the input pair, the stage-2 pair, the load halves, the Miller capacitors and their zero resistors, the output sense resistors, the sinks and the CMFB2 pair to one centroid, the bias mirror's branches to their 2:2:1 ratio, and the rings of the input pair, the pfet load, the sinks and the bias mirror closed around their devices. The load halves are named by their gate cm1i and drains pa and pb, because the channels beside pa and pb also include the pfet cascodes', and the sinks by their gate cm2i and drains outp and outn. The pfet and nfet cascodes are held as exact mirror images about the axis. The CMFB1 sense devices are a listed miss: they stand side by side in their own ring left of the stage-2 pair, mirror images about x = -13.31 um, so about the axis they are 26.62 um apart. The symmetry check on the extracted OTA is a listed miss: the routing is not mirrored, and 59 couples differ by more than their limit, the worst g2a-pa against g2b-pb by 96 %.

Block layout
------------

``tutbrick/blocks/chopamp_layout.py`` draws ``chopamp`` as one flat cell from the OTA's device groups, the two choppers, the clock generator and the gain ladder, and routes it with the OTA's router. ``make`` writes it to ``build/gds/chopamp.gds``. The block is 131.2 um x 235.8 um (30,937 um2), inside the 40,000 um2 target of the plan and the 50,000 um2 of the stretch row ``area``.

.. figure:: images/chopamp.png

   The block layout, generated by ``make`` from ``build/gds/chopamp.gds`` with ``python3 -m tutbrick.render``.

The groups stand in eleven rows about one vertical axis, side a on the left and side b on the right, with 2 um between rings and 4.2 um below each row from the pfet cascodes down to the input chopper, where most nets meet. The OTA's groups keep their own rings. Each chopper sits in a P+ ring tied to vss. The clock generator sits in a P+ ring tied to vss and, 0.6 um outside it, an N+ ring whose N-well covers the ring alone (``GuardRing(well="ring")``), tied to vdd.

.. list-table:: Block rows, from the top
   :header-rows: 1

   * - On the axis
     - Left of it
     - Right of it
   * - clkgen
     -
     - bias_mirror
   * - cc (the Miller capacitors)
     - rz
     -
   * - stage2
     - cmfb1_sense
     - cmfb2_load, cmfb2_diode
   * - sink
     -
     - cmfb2_pair, cmfb2_tail
   * - pload
     - cmfb1_diode
     - replica_load, replica_cascode
   * - pcascode
     - bias_diode, tail_source
     - shift_source
   * - chop_out (the output chopper)
     - cmfb1_mirror
     -
   * - ncascode
     -
     -
   * - input_pair
     - tail_diode
     - shift_sink
   * - chop_in (the input chopper)
     - tail
     -
   * - ladder
     - cmfb2_sense
     - shift

The supplies run on metal 4. A vdd strap crosses the top and a vss strap the bottom, 4 um wide, and each side carries a vdd strap (outermost) and a vss strap, 2.5 um wide, joined to its own strap across the top or the bottom. The clock generator reaches the supplies on nets of its own: its vdd goes to the lower half of the top strap right above it, and its vss to the top 6 um of the left vss strap. No other net is routed to those two pieces, so its switching current reaches the straps without passing through the taps of another ring.

Rf returns from each output down the block's side on metal 3, 0.6 um wide, outside every ring: outn on the left and outp on the right, from the height of stage 2 to the top of the ladder. Each ends at a metal-2 pad, and a metal-2 link joins that pad to a second pad on the net of the ladder's Rf end. Two more links join cm1o to cm1i (left side, at the height of the load) and cm2o to cm2i (right side, at the height of the sinks).

``chopamp_loops`` is the same layout with the four links left out and both sides of each cut labelled as ports (fbp, fbn, cm1o, cm1i, cm2o and cm2i, beside the block's own ports). Its schematic is the block's with the stability testbench's cuts, so the ``stability`` bench measures the block's own wiring, and LVS holds both cells to their schematics.

The nets are routed on the OTA's grid of metal 3 and metal 4, in this order: ga and gb, then the four phase lines, then every other signal by its distance from the axis, and the supplies last. Three settings keep the larger block routable. A terminal of one net keeps at least two grid nodes from a terminal of another net, each missed terminal makes the nodes around it dearer for later paths, and two pads of one net that overlap by less than a wire's width are filled out to a common shape. The routing takes about 65 s, once for both cells.

.. list-table:: Routed wire length on metal 3 and metal 4
   :header-rows: 1

   * - Nets
     - Side a
     - Side b
   * - ga, gb
     - 16.3 um
     - 20.4 um
   * - sa, sb
     - 46.5 um
     - 41.5 um
   * - o1a, o1b
     - 80.7 um
     - 89.8 um
   * - g2a, g2b
     - 122.1 um
     - 131.8 um
   * - outn, outp (with the Rf return)
     - 264.6 um
     - 236.2 um

``signoff run signoff/chopamp.toml`` passes ``chopamp`` and ``chopamp_loops`` in drc (latch-up rules included), lvs (flat, pins and device sizes, 143 devices) and pex. ``chopamp`` is extracted with wire resistance (``parasitics = "rc"``), which keeps the resistance of the chopper paths, the summing nodes and the Rf returns. ``chopamp_loops`` is extracted with capacitance alone, because its stability runs take about 4 minutes of one core each with wire resistance and a few seconds without it. On an earlier routing of the block, with the tail below the input pair, ``signoff sim signoff/chopamp.toml stability --corner tt`` read higher margins with resistance than without (differential 52.3 against 51.8 degrees, output common mode 78.5 against 75.9 degrees), so there the capacitance-only figures were the lower ones. The other points, and the present routing, were not run with resistance.

The layout check holds the input pair, the stage-2 pair and the sinks (by their joined gate net cm2) to one centroid, the bias mirror's branches to their 2:2:1 ratio, the bias mirror's ring and both rings of the clock generator closed around their devices, and (on ``chopamp_loops``, where the load's and the sinks' gates are nets of their own) the rings of the pfet load and the sinks. The rings of the choppers, the input pair and the ladder are not listed, since every net inside them also reaches devices outside, and the check asks for all of a net's devices inside its ring. The CMFB1 sense devices are the same listed miss as in the OTA. The block labels none of the OTA's inner nets, so its load halves, Miller capacitors, CMFB2 pair and cascodes cannot be named. The symmetry check on the extracted block is a listed miss, with the reason in ``design/symmetry.toml``. ``doc/layout_check.rst`` compares its largest couple with a hand calculation.

The layout differs from the Floorplan section of the plan in these points, each a known miss:

* The routing is not mirrored, as in the OTA. The phase lines are routed as single nets, not as a bundle of mirrored pairs beside their complements, and they pass sides a and b at different places: the extracted block reads 0.42 fF from ga to ph1 against 1.10 fF from gb to ph1, and 1.36 fF from ga to ph2b against 0.63 fF from gb to ph2b. Coupling of this size into the gates puts unequal charge on them at each clock edge. The offset row's chop bench includes this charge: its extraction holds these four couplings.
* The OTA is drawn from its groups inside the block, not placed as the routed ``ota`` cell, because the input chopper must stand between the ladder and the input pair and the output chopper between the load and the pair. The ``ota_loop`` rows hold the ``ota`` cell.
* The tail sits beside the input chopper, not below the input pair. With the tail below the pair, gb could not be shorter than about 29 um.
* The Miller capacitors are one array on the axis below the clock generator, not two arrays beside stage 2, so the phase lines from the clock generator must run round the array.
* The bias groups and the CMFB groups beside the axis have no twin on the other side, as in the OTA.

Gain network
------------

Rin and Rf of both sides are one ladder of 10 kOhm res_high_po units (``ladder``). rin_a and rin_b are four units each, drawn as two strings of two in parallel, which equals one unit, and rf_a and rf_b are ten units in series. The ratio Rf/Rin then depends only on the matching of units, and each Rin averages four of them. Every group holds an even number of units and the row is a mirror image about its centre, so rin_a, rin_b, rf_a and rf_b share the row's centroid exactly. The layout check proves this for all four groups together, in the area ratio 4:4:10:10, and ``make`` reported a worst centroid offset of 0.000 nm in ``build/check/ladder.txt``. Every unit is a device of its own, and the netlist written by ``signoff extract signoff/chopamp.toml ladder`` holds 32 res_high_po devices (28 units and 4 dummies) of L = 42.215 um, with rf_a as ten of them (422.15 um in all). The unit's drawn body is 1.41 um x 42.055 um, the size that the sizing code sets for 10 kOhm at tt.

The planted fault ``shortened_rf_segment`` straps the two heads of one rf_a unit in metal 1, in the ``ladder`` cell and in the block alike. With the earlier unit of 1.41 um x 42.19 um, on a copy of the sources with the patch applied, ``make`` and then ``signoff extract signoff/chopamp.toml ladder`` stopped on a mismatch. The extraction read rf_a, with its series units merged, as 381.15 um of res_high_po against 423.5 um in the schematic, so the strap shorts exactly one of the ten units. On the drawn block, the fault copy of ``signoff run`` read ``gain_db`` from 19.497 dB (ff_cold) to 19.502 dB at the three corners, 0.46 dB below the clean figures and at least 0.30 dB below the row, so ``spec:gain`` catches it.

Choppers
--------

Each chopper (``chopper``) is four transmission gates in one row. S1 joins ``ia`` to ``oa`` and S2 joins ``ib`` to ``ob``, both closed by ``ph1`` and ``ph1b``. S3 joins ``ia`` to ``ob`` and S4 joins ``ib`` to ``oa``, both closed by ``ph2`` and ``ph2b``. The row runs S1 S3 S4 S2 and its right half is the mirror image of its left half, so ``ia`` and ``ib`` see the same switches and mirror-image wiring. Each switch is an nfet_01v8_lvt of two 3.75 um fingers at 0.15 um and a pfet_01v8_lvt of two 2.5 um fingers at 0.35 um, with 1.13 um2 and 1.75 um2 of gate. The sizing code (``doc/sizing.rst``) keeps this size: two nfet fingers are the fewest whose predicted on-resistance stays within 85 % of the row below at every point, 2.44 kOhm at ss, 1.6 V, -40 C, and it carries the switches' noise and charge injection in its noise and offset budgets.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ia, ib
     - inputs, the summing nodes for the input chopper
   * - oa, ob
     - outputs, the OTA gates for the input chopper
   * - ph1, ph1b
     - phase 1 and its complement, close S1 and S2
   * - ph2, ph2b
     - phase 2 and its complement, close S3 and S4
   * - vdd, vss
     - n-well and substrate ties

On-resistance row
~~~~~~~~~~~~~~~~~

The closed input switch sits in series between the summing node and the OTA input capacitance, so it moves the feedback pole down (review finding R5). The review puts that pole at 29 MHz against Rf parallel Rin of 9.09 kOhm, which gives an input capacitance of 1 / (2 pi x 29 MHz x 9.09 kOhm) = 0.60 pF. At the loop crossover near 9 MHz the pole costs atan(2 pi x 9 MHz x 9.09 kOhm x 0.60 pF) = atan(0.308) = 17.1 degrees without the switch. With 3 kOhm in series it costs atan(2 pi x 9 MHz x 12.09 kOhm x 0.60 pF) = atan(0.410) = 22.3 degrees, so the switch takes 5.2 degrees more. The row ``chopper_ron`` therefore holds every switch to at most 3 kOhm at every corner, which keeps the switch's share of the phase margin to about 5 degrees. The switch's noise, the square root of 2 x 4kT x Ron, is 11 nV/rtHz at 3 kOhm and 125 C, which the noise budget carries beside the 24 nV/rtHz of the resistors.

The ``ron`` bench (``xschem/tb/ron.sch``) holds one chopper in phase 1 and one in phase 2, with the gates tied to the rails. It puts 10 mV across each closed switch, centred on vdd/2, and prints each switch's on-resistance in kOhm as ``ron_s1_kohm`` to ``ron_s4_kohm``. It also prints all four under the one name ``ron_kohm``, and signoff judges every value printed under a name, so the row holds the worst switch. The chopper is extracted with wire resistance (``parasitics = "rc"`` in ``signoff/chopamp.toml``), because the wiring is part of each switch's path.

The row holds at the three corners, and its twin ``chopper_ron_crossings`` holds the same limit with ``at = {temp = [-40, 125], vdd = 1.6}``, which runs every corner at 1.6 V and both temperature extremes. That reaches both crossings of the supply and temperature ranges, ss at 1.6 V and -40 C with the high passives of ss_hot and ff at 1.6 V and 125 C with the low passives of ff_cold, in nine runs. The row used to carry one ``at`` table of every combination of -40 C, 27 C and 125 C with 1.6 V, 1.8 V and 1.95 V, 27 runs. In the last run of ``.ci/run`` on that table, the worst switch of all 27 runs read 2.337 kOhm at ss, 1.6 V, -40 C, one of the nine points kept. The spec check of ``signoff run signoff/chopamp.toml`` read the figures below on the extracted netlist, and ``signoff sim signoff/chopamp.toml ron --schematic`` read the schematic column.

.. list-table:: On-resistance in kOhm
   :header-rows: 1

   * - Point
     - S1
     - S2
     - S3
     - S4
     - Schematic
   * - tt (1.8 V, 27 C)
     - 0.420
     - 0.421
     - 0.420
     - 0.428
     - 0.398
   * - ss_hot (ss, 1.6 V, 125 C)
     - 1.030
     - 1.031
     - 1.030
     - 1.038
     - 0.995
   * - ff_cold (ff, 1.95 V, -40 C)
     - 0.226
     - 0.227
     - 0.226
     - 0.233
     - 0.204
   * - ss, 1.6 V, -40 C
     - 2.328
     - 2.330
     - 2.328
     - 2.337
     - 2.218
   * - ff, 1.6 V, 125 C
     - 0.513
     - 0.514
     - 0.513
     - 0.520
     - 0.495

The worst switch, S4 at ss, 1.6 V and -40 C, is 22 % inside the limit and costs about 4.1 degrees at the crossover. None of the other points of the former 27-point table read higher. The wiring adds about 0.12 kOhm there. S4 reads 8 Ohm more than the others, because its path to the ``oa`` port, which is labelled on S1's track, runs through the metal-3 step where ``oa`` crosses ``ob``.

The cold crossing sets the size. There the nfet works close to its threshold at mid-rail, and the kit's models give it a conductance per um that rises steeply with the finger width. An ngspice run of single devices with the models of that point read 0.026 mS per um for a 1.25 um nfet finger, 0.047 mS per um for a 3.75 um finger, and 0.015 mS to 0.017 mS per um for pfet fingers of 1 um to 5 um. For each um2 of gate, the wide nfet then conducts nearly seven times as much as the pfet, so the nfet was widened and the pfet kept. The sizing runs with ``signoff sim signoff/chopamp.toml ron --corner ss_hot --at temp=-40`` read these switches at that point:

.. list-table::
   :header-rows: 1

   * - nfet fingers
     - pfet fingers
     - Gate area
     - Worst switch
   * - 2 x 1.25 um
     - 2 x 2.5 um
     - 2.1 um2
     - 6.891 kOhm
   * - 4 x 1.25 um
     - 4 x 3.25 um
     - 5.3 um2
     - 3.002 kOhm
   * - 2 x 3.25 um
     - 2 x 2.5 um
     - 2.7 um2
     - 2.915 kOhm
   * - 2 x 3.5 um
     - 2 x 2.5 um
     - 2.8 um2
     - 2.595 kOhm
   * - 2 x 3.75 um
     - 2 x 2.5 um
     - 2.9 um2
     - 2.337 kOhm

Near this size each 0.25 um of nfet finger moves the worst switch by about 0.3 kOhm, so the 3.75 um finger keeps a margin of 22 %.

Charge injection
~~~~~~~~~~~~~~~~

The ``injection`` bench (``xschem/tb/injection.sch``) measures the charge that each device of S1 puts into the summing-node side ``ia`` when it turns off and when it turns on. Voltage sources hold ``ia`` and ``ib`` at vdd/2, and ``oa`` and ``ob`` each carry 0.6 pF to ground, the OTA input capacitance of the on-resistance row. ``ph2`` and ``ph2b`` hold S3 and S4 open. ``ph1`` switches the nfets with 0.7 ns edges and ``ph1b`` the pfets with 0.3 ns edges, close to the clock generator's edges at tt (0.54 ns to 0.56 ns on ``ph1`` and 0.23 ns to 0.26 ns on ``ph1b`` from 10 % to 90 % in the spec check's phases run). The edges are 20 ns apart, and each device turns off and back on while the other device is off, so that each figure belongs to one device. A figure is the integral of the current into the source on ``ia`` over 20 ns from 5 ns before the edge, positive when charge flows into ``ia``.

No row names the bench, so ``signoff run`` leaves it out and it costs CI nothing. ``signoff sim signoff/chopamp.toml injection --corner tt`` read these figures on the extracted chopper:

.. list-table:: Charge into ia at tt
   :header-rows: 1

   * - Device
     - Turn-off
     - Turn-on
   * - nfet, 2 x 3.75 um x 0.15 um
     - -5.13 fC
     - +5.12 fC
   * - pfet, 2 x 2.5 um x 0.35 um
     - +2.69 fC
     - -2.69 fC

Each turn-on takes back the charge of the turn-off. Most of the nfet's charge comes through its gate overlap, which sees the whole 1.8 V swing, because its channel holds little charge at mid-rail. Most of the pfet's charge comes from its channel. Switched together, the two devices partly cancel, and their turn-off figures add up to -2.44 fC. The same bench, run once outside CI on the extracted chopper with the earlier switch (an nfet of two 1.25 um fingers), read -1.76 fC for the nfet and +2.68 fC for the pfet at turn-off. Those add up to +0.92 fC, near the +1.1 fC that the review gave for the whole earlier switch, so the widened nfet has turned the switch's net charge from positive to negative and made it 2.7 times larger.

``tests/test_injection.py`` runs the bench on the schematic netlists at tt in ngspice, with the kit's ngspice start-up file, where it read -4.70 fC and +2.20 fC at turn-off. The test holds each turn-off figure to 0.7 to 1.4 times an estimate of half the channel charge W L Cox (Vgs - Vt) plus the overlap capacitance times the 1.8 V swing. It takes Cox and the overlap from the kit's tt model cards and Vt from a sweep of each device at mid-rail, extrapolated linearly from its steepest point (0.736 V and 0.581 V). The estimates are -4.45 fC and +2.46 fC, so a factor of two or a swapped sign fails.

Clock generator
---------------

``clkgen`` turns ``clk`` into the two non-overlapping phases that drive both choppers. A switch conducts while its ph is high or its phb is low. With ``clk`` held low the choppers stay in phase 1, and with ``clk`` held high in phase 2.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 625 kHz chopping clock, rail to rail
   * - ph1, ph1b
     - output
     - phase 1 and its complement, to the nfet and pfet gates of the straight switches
   * - ph2, ph2b
     - output
     - phase 2 and its complement, to the nfet and pfet gates of the crossed switches
   * - vdd, vss
     - supply
     - 1.60 V to 1.95 V, and ground

Each half is a NAND2, two long-gate delay inverters, a phase driver and an inverter for the complement. The NAND of one half takes the complement of the other half, so a phase can rise only after the other phase's pfet gate has risen through vdd/2 and its switch is fully off. The gap between the phases is then the delay of one NAND2, the two delay inverters and the driver, and it stays positive at every corner and every clock duty.

.. code-block:: text

   clkb = INV(clk)
   n1 = NAND2(clkb, ph2b) -> d1a -> d1b -> ph1 -> ph1b
   n2 = NAND2(clk,  ph1b) -> d2a -> d2b -> ph2 -> ph2b

The two halves are identical, and the layout draws them as mirror images about the input inverter ``xclkb``. Only that inverter sits on the phase 1 side, so ph1 stays high a little longer than ph2, by about twice its delay. All devices are nfet_01v8 and pfet_01v8 with one finger, drawn by the logic primitive. Sizes are in nm.

.. list-table::
   :header-rows: 1

   * - Instance
     - Gate
     - w_n
     - w_p
     - l_n, l_p
     - Inputs (a, b)
     - Output
   * - xclkb
     - inv
     - 420
     - 840
     - 150
     - clk
     - clkb
   * - xnand1, xnand2
     - nand2
     - 840
     - 840
     - 150
     - (clkb, ph2b), (clk, ph1b)
     - n1, n2
   * - xdelay1a, xdelay2a
     - inv
     - 420
     - 420
     - 2500
     - n1, n2
     - d1a, d2a
   * - xdelay1b, xdelay2b
     - inv
     - 420
     - 420
     - 2500
     - d1a, d2a
     - d1b, d2b
   * - xdrive1, xdrive2
     - inv
     - 1000
     - 2000
     - 150
     - d1b, d2b
     - ph1, ph2
   * - xbar1, xbar2
     - inv
     - 1000
     - 2000
     - 150
     - ph1, ph2
     - ph1b, ph2b

The 2.5 um gates of the delay inverters set the gap. In the sizing runs on the schematic, 4 um gates took the gap to 19.1 ns at ss_hot, too close to the 20 ns limit. Drivers of w_n 1500 and w_p 3000 loaded the last delay inverter and slowed the ph1 fall from 290 ps to 352 ps at tt, so the drivers stay at 1000 and 2000. Each phase drives the gates of two choppers, ``ph1`` and ``ph2`` four nfets of 7.5 um x 0.15 um each, and ``ph1b`` and ``ph2b`` four pfets of 5 um x 0.35 um each. The drivers were kept when the switch's nfets were widened to that size, because the gap at tt grew only from 6.510 ns to 6.598 ns in spec checks with the earlier 50 ps step, and the balance stayed six times inside its limit.

Measuring the gap and the balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``phases`` bench (``xschem/tb/phases.sch``) loads ``clkgen`` with two chopper instances whose signal nodes sit at vdd/2. It drives ``clk`` at 625 kHz with 0.1 ns edges and a pulse width of half the period minus one edge, so the clock is high for exactly 800 ns through vdd/2. The transient settles for one period and then records two whole periods with a 100 ps maximum step, and the deck writes the clock, the four phases and vdd to ``phases.txt`` in its run folder. The step was checked against finer ones on the extracted netlists, outside CI, with ``signoff sim signoff/chopamp.toml phases``. At the 27 points of the rows' former ``at`` table, the 100 ps step read every gap within 0.3 % and every balance within 0.0014 % of the period of a 50 ps run. At tt, 1.8 V and 27 C, a 10 ps run read a gap of 6.601 ns and a balance of 0.0089 %, against 6.595 ns and 0.0099 % with the 100 ps step. A 200 ps step moved the balance by up to 0.011 % of the period and a 500 ps step turned its sign at some points, so 100 ps is the coarsest step kept.

The post script ``python3 -m tutbrick.bench.phases`` reads that file and finds every crossing of vdd/2 by linear interpolation between samples. For each transition it takes the moment one switch is fully off, the later of its ph falling and its phb rising, and the moment the other switch starts to conduct, the earlier of its ph rising and its phb falling. The gap runs from the first to the second, and an overlap gives a negative gap. The script stops with a message and a non-zero exit on a missing, empty, garbled or truncated file, on fewer than two whole periods, and on a phase that never switches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row and limit
   * - gap_ns
     - smallest gap over both transitions and all recorded periods
     - ``clkgen_gap``, 2 ns to 20 ns
   * - gap_max_ns
     - largest gap
     - ``clkgen_gap_max``, at most 20 ns
   * - high_diff_pct
     - difference of the mean high times of ph1 and ph2, in percent of the clock period
     - ``clkgen_balance``, at most 0.1 %
   * - high_diff_signed_pct
     - the mean high time of ph1 minus that of ph2, in percent of the clock period, positive while ph1 is the longer phase
     - none, printed so that a reversal shows

The 20 ns ceiling is 2.5 % of each half period. The balance limit is 0.1 % of the period, or 1.6 ns, with an exact 50 % clock, because the clk port already spends 1 % of the period at its duty-cycle edge. The generator's share of the clock-asymmetry term is then at most 1.1 x Vos1 x 0.001 = 0.0011 x Vos1, a tenth of the port's share, or 4.5 uV at a stage-1 offset of 4.1 mV.

``tests/test_phases.py`` checks the script on synthetic waveforms, and also runs the phases deck at tt in ngspice on the schematic netlists, measures the same edges with ngspice ``meas`` and requires the two to agree within 2 %. It also measures one high pulse of each phase with ``meas`` and requires the signed balance to agree within 0.002 % of the period (32 ps).

.. list-table::
   :header-rows: 1

   * - Point
     - gap_ns
     - gap_max_ns
     - high_diff_signed_pct
     - gap_ns, schematic
   * - tt (1.8 V, 27 C)
     - 6.595
     - 6.598
     - +0.0099
     - 5.493
   * - ss_hot (ss, 1.6 V, 125 C)
     - 10.800
     - 10.830
     - +0.0160
     - 8.940
   * - ff_cold (ff, 1.95 V, -40 C)
     - 4.295
     - 4.308
     - +0.0055
     - 3.590
   * - ss, 1.6 V, -40 C
     - 10.298
     - 10.314
     - +0.0141
     - 8.460
   * - ff, 1.6 V, 125 C
     - 7.909
     - 7.927
     - +0.0097
     - 6.585

The three rows hold at the corners, and their ``_crossings`` twins at 1.6 V and both temperature extremes of every corner, as the on-resistance row does. The first three columns come from the spec check of ``signoff run signoff/chopamp.toml`` on the extracted netlists, and the last from ``signoff sim signoff/chopamp.toml phases --schematic``. ``high_diff_pct`` is the magnitude of ``high_diff_signed_pct``. In the last run of ``.ci/run`` on the former table of 27 points, the gap ran from 4.295 ns at ff_cold to 10.800 ns at ss_hot, the largest gap was 10.830 ns at ss_hot, and ph1 was the longer phase at every point, by 0.0055 % to 0.0160 % of the period, so every row's worst figure lies at one of the nine points now run. The wiring of the extracted cells lengthens the gap by about 20 %. The gap is 2.3 ns above its floor at ff_cold and 9.2 ns below its ceiling at ss_hot, and the balance is six times inside its limit.

A phases run takes about 48 s of one core with the 100 ps step, against about 80 s with 50 ps. With 27 runs it took most of the spec check, 1361 s in a run of ``.ci/run`` on two cores. With nine runs the spec check took 917 s in a run of ``.ci/run`` on commit 044ad57, before the chop and fft benches were added.

The planted fault ``one_sided_chopper`` (``tests/faults/one_sided_chopper.patch``) ties input a of ``xnand2`` to vss in the schematic and the layout, which holds ph2 low and ph2b high. On a copy with the patch applied, drc and lvs of ``clkgen`` and ``chopper`` passed, and ``signoff sim`` of the phases bench at tt on the extracted netlists stopped with "ph2 never switches through vdd/2". The block's layout takes the clock generator with the patch, and the fault copy of ``signoff run`` read ``gain_ph2_db`` at -60 dB at tt and ss_hot and at -28.6 dB at ff_cold on the extracted block, while ``gain_ph1_db`` read 19.962 dB to 19.967 dB, as without the patch. ``spec:gain`` therefore catches the fault.

Testbenches
-----------

The testbenches live in ``xschem/tb/``, and ``make`` netlists each into a plain ngspice deck in ``build/bench/``, which ``signoff run`` simulates on the extracted netlists at every corner when a row names it. The ``phases``, ``ron`` and ``injection`` benches above are built, and ``injection`` runs only with ``signoff sim``, since no row names it. The block's ``gain``, ``ac``, ``noise``, ``chop``, ``fft`` and ``stability`` benches below are built too. The psrr and cmrr benches are not, and their stretch rows are printed as not measured.

The four block benches feed ``chopamp`` (``chopamp_loops`` for ``stability``) from ``{vdd}``, hold ``vcm`` at vdd/2, push 10 uA from the supply into ``ibias`` and load the outputs with 2 pF between ``outp`` and ``outn``. ``signoff run`` simulates them on the extracted block, whose 13,000 wire resistors make each operating point take about 20 s of one core. The gain bench therefore reads the supply current at the first point of its transient, and the noise bench prints none, so that each run finds the operating point once. ngspice's KLU solver found it several times faster at tt, but at ff_cold it failed gmin and source stepping, fell back to a transient operating point that took up to 22 minutes in one run, and it returned no noise data, so every bench keeps ngspice's default solver.

Gain, bandwidth and noise
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - ``gain`` (``xschem/tb/gain.sch``)
     - +-5 mV differential steps about ``vcm``, one in each static phase
     - ``gain_ph1_db``, ``gain_ph2_db``, and ``gain_db``, the phase farthest from 20 dB
   * - ``ac`` (``xschem/tb/ac.sch``)
     - ``clk`` low, 0.5 V AC on ``inp`` and 0.5 V at 180 degrees on ``inn`` about ``vcm``, 1 kHz to 1 GHz at 100 points a decade
     - ``gain_ac_db`` at 1 kHz, ``bw_hz`` where the gain first falls 3 dB below it, ``peaking_db`` (the maximum over ``gain_ac_db``)
   * - ``noise`` (``xschem/tb/noise.sch``)
     - ``clk`` low, one source ``vd`` driving ``inp`` and ``inn`` about ``vcm`` through two noiseless controlled sources of gain 0.5 and -0.5
     - ``vn_nv`` at 100 kHz, and ``vn_10khz_nv`` and ``vn_1mhz_nv``, in nV/rtHz referred to ``vd``

The gain bench also prints the supply current at its operating point, reference included, as ``idd_ua``. The ac bench leaves it out, because a separate operating point nearly doubled the time of its runs on the extracted block. Its nine runs took about 80 s of one core each in the run of ``.ci/run`` on commit 0459fdd, and one run at tt took 39 s without it.

The gain bench measures phase 2 from a step (review case S1). A phase whose switches never close holds its output, so a static input would still read 20 dB in that phase. The bench starts from the operating point with ``clk`` low and -5 mV at the input, and runs one transient through these events, each followed by 1 us of settling.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0.1 us
     - the input steps to +5 mV in phase 1
   * - 1.1 us
     - ``clk`` rises, and the choppers move to phase 2
   * - 2.1 us
     - the input steps back to -5 mV in phase 2
   * - 3.1 us
     - end of the run

Each phase's gain is the change of ``outp - outn`` over the change of ``inp - inn`` across that phase's step, both read just before the step and at the end of the settling. A gain below 1e-3 is read as 1e-3 (-60 dB), so an open phase, whose output barely moves or moves the wrong way, reads -60 dB rather than the log of zero or of a negative number. The maximum time step is 20 ns.

The rows ``gain_crossings``, ``bandwidth_crossings`` and ``noise_crossings`` hold the limits of the locked ``gain``, ``bandwidth`` and ``noise`` rows at the crossings, which the three corners do not reach. Their ``at`` table runs each corner at 1.6 V and at -40 C and 125 C, six points in all, among them ss at 1.6 V and -40 C and ff at 1.6 V and 125 C.

The spec check of ``signoff run signoff/chopamp.toml`` read the figures below on the extracted block, in the run of ``.ci/run`` whose time the README gives. The supply current is the ``gain`` bench's, at its operating point. In the run of commit 0459fdd, where the ``ac`` bench still printed its own, the two agreed within 0.03 uA at every point.

.. list-table:: Gain, bandwidth, noise and supply current, extracted block
   :header-rows: 1

   * - Point
     - gain_db
     - bw_hz
     - peaking_db
     - vn_nv
     - idd_ua
   * - tt (1.8 V, 27 C)
     - 19.965
     - 10.45 MHz
     - 1.12
     - 22.23
     - 336.6
   * - ss_hot (ss, 1.6 V, 125 C)
     - 19.967
     - 7.64 MHz
     - 0.45
     - 28.72
     - 330.0
   * - ff_cold (ff, 1.95 V, -40 C)
     - 19.962
     - 13.34 MHz
     - 1.95
     - 17.75
     - 343.0
   * - ss, 1.6 V, -40 C
     - 19.969
     - 10.67 MHz
     - 0.49
     - 21.16
     - 322.5
   * - ff, 1.6 V, 125 C
     - 19.950
     - 9.13 MHz
     - 1.68
     - 25.54
     - 339.2
   * - tt, 1.6 V, -40 C
     - 19.965
     - 11.63 MHz
     - 0.99
     - 19.47
     - 325.2
   * - tt, 1.6 V, 125 C
     - 19.962
     - 8.40 MHz
     - 1.00
     - 27.18
     - 333.9
   * - ff, 1.6 V, -40 C
     - 19.959
     - 12.55 MHz
     - 1.79
     - 18.07
     - 327.6

The crossing rows also run ss_hot's own point (ss, 1.6 V, 125 C), which reads as ss_hot. Both phases read the same gain within 0.001 dB at every point. The worst gain, 19.950 dB at ff, 1.6 V, 125 C, is 0.150 dB inside the lower limit of 19.8 dB, and the worst of the three corners, 19.962 dB at ff_cold, 0.162 dB inside it. The worst bandwidth, 7.64 MHz at ss_hot, is 22 % above the 6.25 MHz limit, and the worst noise, 28.7 nV/rtHz at ss_hot, is 28 % below the 40 nV/rtHz limit. Against the schematics (``signoff sim signoff/chopamp.toml gain ac noise --schematic``), the wiring lowers the worst gain by 0.03 dB and the worst bandwidth from 7.80 MHz to 7.64 MHz, leaves the noise within 0.2 nV/rtHz, and raises the peaking at ff_cold from 1.23 dB to 1.95 dB.

The settling time, the time step and the frequency grid were checked with ``signoff sim signoff/chopamp.toml BENCH --schematic`` at tt, ss_hot and ff_cold and at both crossings, on a stand-in schematic of the block, built from a prototype OTA netlist with the ``chopper``, ``clkgen`` and ``ladder`` cells. These checks have not been repeated on the block's own schematic or on its extracted netlist.

* A settling time of 2 us in place of 1 us changed no gain by more than 0.0001 dB, and a maximum step of 2 ns in place of 20 ns changed none at all at the printed precision. A 50 ns step moved the gain by up to 0.0002 dB, and a 200 ns step by up to 0.03 dB, so 20 ns keeps a margin.
* 1000 points a decade in place of 100 moved ``bw_hz`` by at most 0.004 % and ``peaking_db`` by at most 0.0006 dB. 20 points a decade were still within 0.07 % on ``bw_hz``.
* With the ``one_sided_chopper`` patch applied to a copy, the gain bench read ``gain_ph2_db = -60`` and ``gain_db = -60`` at all five points, while ``gain_ph1_db`` stayed within 0.01 dB of its clean value, and the run ended without a simulator error. A second copy that held ph1 low read -60 dB in phase 1 and 19.98 dB to 19.99 dB in phase 2, and ``gain_db`` again took the phase at -60 dB.

Chopped benches
~~~~~~~~~~~~~~~

The ``chop`` bench (``xschem/tb/chop.sch``) holds both inputs at vcm and drives ``clk`` at 625 kHz with 1 ns edges and a high time of 49.5 % of the period through vdd/2, the edge of the clk port's range, so that the offset includes the clock's share (review case S2). The block starts from its operating point with ``clk`` low, and the first rising edge comes at 0.4 us. Three chopping periods settle it, and the record then holds two more periods and a quarter. The post script averages the differential output over the two periods between rising clock edges and refers it to the input through the nominal gain of ten (review case R11). It prints ``offset_uv`` and ``idd_ua``, the mean supply current with the 10 uA reference included. The ``offset`` row runs 30 mismatch samples at tt, and ``supply_current`` and its twin ``supply_current_crossings`` run at the corners and at 1.6 V and both temperature extremes of every corner.

The ``fft`` bench (``xschem/tb/fft.sch``) drives 40 mVpp differential at 10 kHz about vcm and ``clk`` at 625 kHz and 50 % duty. The block settles for ten chopping periods (16 us), and the record holds two signal periods, 200 us or exactly 125 chopping periods, which ngspice's ``linearize`` puts on a uniform grid of 4000 steps of 50 ns. The post script sums harmonics 2 to 9 into ``thd_dbc`` and prints the chopped gain. The ``thd`` row runs at the three corners.

Both benches let the pulse source set breakpoints at the clock edges, use ngspice's KLU solver, and record only their window. They instantiate ``chopamp_c``, the block's layout under its own name, which ``signoff/chopamp.toml`` extracts with wire capacitance alone. A ``chop`` run on the extracted ``chopamp``, with wire resistance, took 29 s of one core at tt and about 230 s at ff_cold, where both solvers needed gmin stepping or a transient operating point, against 12 s and 6 s on ``chopamp_c``. The 30 offset samples, nine supply-current runs and three fft runs took 614 s of CPU and 379 s on two cores in ``signoff sim signoff/chopamp.toml chop fft -j 2``, and with wire resistance they would not fit the chopamp's 40 minutes of CI. The gain, ac and noise rows keep wire resistance. At tt the two extractions read an offset of -0.34 uV with resistance and +1.51 uV without, and a supply current of 337.1 uA and 334.1 uA (``chop_rc``, below). The fft bench on the extracted ``chopamp`` (``fft_rc``) was started once at tt and stopped unfinished after about 15 minutes of one core, so the THD has no comparison between the two extractions.

Run length, step and tolerance
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each setting was checked once at tt against a run with a ten times finer step or a longer settling, with ``signoff sim signoff/chopped_study.toml BENCH --corner tt --samples 0``. ``python3 scripts/chopped_study.py`` writes the variant decks from the built benches, and CI runs neither.

.. list-table::
   :header-rows: 1

   * - Variant
     - Change
     - Figure
     - Bench as built
   * - chop_fine
     - maximum step 2 ns in place of 20 ns
     - offset +1.335 uV, 334.09 uA
     - +1.505 uV, 334.08 uA
   * - chop_long
     - ten settling periods in place of three
     - offset +1.545 uV, 334.08 uA
     - +1.505 uV, 334.08 uA
   * - chop_rc
     - the extracted ``chopamp``, with wire resistance
     - offset -0.336 uV, 337.09 uA
     - +1.505 uV, 334.08 uA
   * - fft_fine
     - step 5 ns in place of 50 ns
     - THD -117.3 dBc, gain 19.990 dB
     - -110.1 dBc, 19.990 dB
   * - fft_long
     - thirty settling periods in place of ten
     - THD -110.8 dBc, gain 19.990 dB
     - -110.1 dBc, 19.990 dB

The tolerances were set on a linear stand-in of the block, ``tests/cases/linear_chopamp.spice``: ideal choppers around a gain of ten with one pole at 7 MHz, whose chopping sign follows ``clk`` through its edges. ``tests/test_chopped_reference.py`` runs both built decks on it. In the fft bench it read -83 dBc with ngspice's default reltol of 1e-3, -95 dBc with 1e-4 and -104 dBc with 1e-5, so the bench sets 1e-5, and the test holds it below -100 dBc. In the chop bench it reads 0.000 uV with no offset. With an offset of plus or minus 4 mV after the input chopper, the output chopper makes a square wave of plus or minus 44 mV, and phase 1 lasts 50.5 % of the period, so the hand value is 0.011 x 4 mV = 44.0 uV. The post script read +44.000 uV and -44.000 uV, and ngspice's ``meas avg`` over the same window +44.006 uV and -44.006 uV, and the test holds each within 1 uV.

The THD was compared once with ngspice's own ``fourier`` on a real run. The variant ``fft_fourier`` adds ``fourier 5k`` over the same record with a grid of 4000 points, so that the record is one period of the fundamental and the signal's harmonics are its even harmonics 4 to 18. At tt it read each harmonic within 0.01 dB of the post script, and a THD of -110.12 dBc against -110.12 dBc. The block's harmonics lie below what the bench resolves. With the 50 ns grid, the block read -110.1 dBc at tt, the stand-in -104 dBc, and the 5 ns run -117.3 dBc, so every THD figure below is an upper bound set by the simulation, at least 27 dB inside the -70 dBc limit.

Figures
^^^^^^^

The figures come from ``signoff sim signoff/chopamp.toml chop fft -j 2``, which runs the rows as ``signoff run`` does, and the crossings of the offset and THD rows from the two runs named below the table.

.. list-table::
   :header-rows: 1

   * - Point
     - offset_uv, no mismatch
     - idd_ua
     - thd_dbc
     - chopped gain (dB)
   * - tt (1.8 V, 27 C)
     - +1.51
     - 334.1
     - -110.1
     - 19.990
   * - ss_hot (ss, 1.6 V, 125 C)
     - +5.54
     - 327.7
     - -101.6
     - 19.985
   * - ff_cold (ff, 1.95 V, -40 C)
     - +3.36
     - 340.2
     - -109.3
     - 19.992
   * - tt, 1.6 V, -40 C
     - +3.07
     - 321.8
     -
     -
   * - tt, 1.6 V, 125 C
     - -1.68
     - 331.9
     -
     -
   * - ss, 1.6 V, -40 C
     - +6.04
     - 318.8
     - -108.2
     - 19.991
   * - ff, 1.6 V, -40 C
     - +1.88
     - 324.8
     - -109.9
     - 19.990
   * - ff, 1.6 V, 125 C
     - -1.98
     - 337.6
     - -97.5
     - 19.973

The THD at the crossings comes from ``signoff sim signoff/chopamp.toml fft --corner ss_hot,ff_cold --at temp=-40,125 --at vdd=1.6 --samples 0``, four runs outside CI, because six fft runs of one to three minutes each do not fit the chopamp's share of CI. The worst, -97.5 dBc at ff, 1.6 V, 125 C, is 27.5 dB inside the limit.

Over the 30 mismatch samples at tt the offset ran from -33.0 uV to +22.4 uV, with a mean of -1.2 uV and a sigma of 12.9 uV, so the ``3sigma`` statistic reads -40.0 uV to +37.6 uV against the limit of plus or minus 100 uV. The same samples at tt, 1.6 V, -40 C and at tt, 1.6 V, 125 C, run once outside CI with ``signoff sim signoff/chopamp.toml chop --corner tt --at temp=-40,125 --at vdd=1.6 --samples 30 -j 2``, read a sigma of 13.4 uV and 14.6 uV and a worst 3-sigma bound of -45.1 uV at 125 C. Sixty sample runs do not fit the share of CI, so the offset row has no crossing twin. The supply current over the samples at tt ran from 304 uA to 363 uA, within the 600 uA limit.

The offset budget of the sizing code (``doc/sizing.rst``) sets three terms beside the measured figure:

.. list-table::
   :header-rows: 1

   * - Term
     - 3 sigma at tt
     - Source
   * - clock asymmetry, 0.011 x Vos1 at 49.5 % duty
     - 44.3 uV
     - Vos1 of 4.03 mV at 3 sigma, ``ota_vos1`` on the extracted OTA
   * - stage 2, 1.1 x Vos2 / A1
     - 12.4 uV
     - ``ota_vos2_term`` on the extracted OTA
   * - charge injection
     - at most 6.0 uV
     - the sizing code's prediction
   * - root sum of the three
     - 46.4 uV
     -
   * - measured, chop bench
     - 38.8 uV about a mean of -1.2 uV
     - the ``offset`` row, 30 samples

The measured spread lies 16 % below the root sum, within the 13 % accuracy of a 30-sample estimate of sigma on each side. The clock term dominates it, so the offset follows the duty error of the ``clk`` source and the stage-1 offset.

Post scripts
^^^^^^^^^^^^

``python3 -m tutbrick.bench.chop`` reads ``chop.txt``, which the deck writes with ``wrdata chop.txt v(clk) v(outp) v(outn) i(vdd)`` after ``set wr_singlescale`` and ``set wr_vecnames``. The record starts where a rising clock edge starts and holds whole clock periods plus a quarter. The script finds the rising crossings of ``clk`` through half its maximum and takes the window from the first to the last. The window must hold at least two periods, each within 1 % of their mean. The script averages ``outp - outn`` and the supply current ``-i(vdd)`` over the window by the trapezoidal rule on the simulator's own steps, with the values at the window's ends interpolated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row and limit
   * - periods
     - whole clock periods in the window
     - none
   * - vout_mean_mv
     - mean of ``outp - outn``
     - none
   * - offset_uv
     - the mean output referred to the input with the nominal gain of ten
     - ``offset``, -100 uV to 100 uV at 3 sigma over 30 mismatch samples
   * - idd_ua
     - mean current from the supply, reference included
     - ``supply_current``, at most 600 uA

``python3 -m tutbrick.bench.fft`` reads ``fft.txt``, written the same way with ``v(clk) v(inp) v(inn) v(outp) v(outn)`` after ``linearize``, so that its steps are uniform. A step more than 1e-6 from the mean step stops the script. ngspice writes 9 significant digits unless the deck sets ``numdgt``, which keeps a 50 ns step exact, but a step that is not a short decimal needs ``set numdgt=15``. In the bench the record is 200 us at a 50 ns step, two periods of the 10 kHz input and 125 of the 625 kHz clock. The script measures these counts rather than assuming them. It takes the input's period from the zero crossings of ``inp - inn`` and the clock's from its rising crossings through half its maximum. The input's rising crossings are used, or its falling ones when the record holds only one rising crossing, as a record that starts on a rising zero crossing can. The record must span a whole number of input periods, at least two, and a whole number of clock periods, each within a tenth of a step. A record one sample short or long is refused as not coherent.

The script transforms the first N of the N + 1 samples of ``outp - outn`` and of ``inp - inn`` with a rectangular window. With k input periods in the record, the fundamental is bin k and harmonic h is bin h k, for h from 2 to 9, and bin 9k must lie below N/2. In the bench the harmonics fall on the even bins 4 to 18 and the chopping products on odd bins (odd multiples of 125, plus or minus even bins of the signal), so the two do not mix.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row and limit
   * - signal_periods, clock_periods
     - whole periods of the input and of the clock in the record
     - none
   * - h2_dbc to h9_dbc
     - each harmonic of ``outp - outn`` against its fundamental
     - none
   * - thd_dbc
     - the power of harmonics 2 to 9 against the fundamental
     - ``thd``, at most -70 dBc
   * - chopped_gain_db
     - the fundamental of ``outp - outn`` against that of ``inp - inn``
     - none

``tests/test_chop.py`` and ``tests/test_fft.py`` check the scripts on synthetic waveforms. The chop test puts a square wave of plus and minus 40 mV at 49.5 % duty on a DC of +0.5 mV and of -0.5 mV, on uneven steps, and the offset must read 10 uV and -90 uV. Its supply current of 300 uA, plus 50 uA while ``clk`` is high, must read 324.75 uA. The fft test puts harmonics of known levels and a chopping component at 625 kHz on a 10 kHz sine, and requires each level and the THD within 0.01 dB. Both tests hold every limit on its two sides, and also run each script as signoff does, as a subprocess with ``SIGNOFF_DIR`` set.

Stability
~~~~~~~~~

The ``stability`` bench (``xschem/tb/stability.sch``) drives one instance of ``chopamp_loops``, the block's layout with its four loop links left out (see Block layout), with vcm and both inputs at vdd/2, and makes each cut between the two ports of a link. ``python3 -m tutbrick.blocks.chopamp stability-bench`` writes it from the same Python description as the block, and ``tests/test_stability.py`` fails when the committed file differs from what the generator writes, so you must rerun the generator after you change the block's cuts.

The bench cuts one loop at a time, with the other loops closed, and measures its loop gain T by Tian's method. Each cut has a 0 V source in series and an idle current source into its driving side. A voltage run drives 1 V through the series source and gives Tv = -v(driving)/v(driven). A current run drives 1 A into the driving side and gives Ti = 1/iz - 1, where iz is the current through the cut towards the driven side. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), positive at DC for a negative loop. The differential loop is cut at both outputs and driven in opposite signs.

.. list-table::
   :header-rows: 1

   * - Loop
     - Driving side
     - Driven side
   * - dm
     - outp and outn of the OTA, with the load
     - the Rf ends fbp (rf_b) and fbn (rf_a)
   * - cm1
     - cm1o
     - cm1i
   * - cm2
     - cm2o
     - cm2i

Each loop runs with clk held low (phase 1) and high (phase 2), which makes 12 AC runs from 1 Hz to 10 GHz at 20 points a decade in one ngspice run. For each loop and phase the bench prints the unity-gain frequency (``ugf_dm_ph1_hz``), the phase margin (``pm_dm_ph1_deg``, and again as ``pm_dm_deg``), the loop gain at 1 Hz (``t0_dm_ph1_db``) and its sign from the real part of T there (``t0_dm_ph1_sign``, +1 for a negative loop, and again as ``t0_dm_sign``). The margin is taken where the gain first falls through one, and printed again where it last falls through one when that is a later crossing. It also prints the DC gain from the input pair's gates to the stage-1 outputs (``a1_db``) and to the outputs (``a0_db``), with the loops closed. Its ``a0_db`` is the OTA's gain with the outputs free of Rf, 3.4 dB to 3.7 dB above the loaded open-loop gain that the ``ota_loop`` bench reads (Open-loop rows). At tt and ss_hot, a run at 200 points a decade moved no margin by more than 0.1 degrees.

The rows ``stability_dm``, ``stability_cm1`` and ``stability_cm2`` hold each phase margin to at least 45 degrees, and ``loop_sign_dm`` holds the differential loop negative at DC (review finding R1), at the three corners. The rows with ``_crossings`` hold the same at the six points of the crossings. Their ``cell`` is ``chopamp_loops``.

The spec check of the same run read these figures on the extracted ``chopamp_loops``. Each margin is the lower of the two phases, which differ by 0.3 degrees at most, because the layout is not exactly symmetric.

.. list-table:: Loop gains, extracted block
   :header-rows: 1

   * - Point
     - dm: PM, UGF, T0
     - cm1: PM, sign
     - cm2: PM
     - A1, A0
   * - tt (1.8 V, 27 C)
     - 51.5 deg, 5.90 MHz, 61.9 dB
     - 108.6 deg
     - 76.6 deg
     - 62.3 dB, 86.1 dB
   * - ss_hot (ss, 1.6 V, 125 C)
     - 56.6 deg, 4.34 MHz, 58.8 dB
     - 113.5 deg, sign -1
     - 81.2 deg
     - 60.3 dB, 82.5 dB
   * - ff_cold (ff, 1.95 V, -40 C)
     - 46.5 deg, 7.58 MHz, 62.3 dB
     - 103.6 deg
     - 74.9 deg
     - 62.4 dB, 86.8 dB
   * - ss, 1.6 V, -40 C
     - 56.1 deg, 5.93 MHz, 62.6 dB
     - 110.4 deg, sign -1
     - 65.1 deg
     - 61.6 dB, 86.4 dB
   * - ff, 1.6 V, 125 C
     - 48.1 deg, 5.18 MHz, 52.7 dB
     - 103.9 deg
     - 93.7 deg
     - 55.9 dB, 76.7 dB
   * - tt, 1.6 V, -40 C
     - 52.4 deg, 6.52 MHz, 62.5 dB
     - 109.6 deg, sign -1
     - 71.8 deg
     - 62.2 dB, 86.5 dB
   * - tt, 1.6 V, 125 C
     - 52.3 deg, 4.76 MHz, 56.9 dB
     - 109.7 deg
     - 87.3 deg
     - 59.1 dB, 80.8 dB
   * - ff, 1.6 V, -40 C
     - 47.5 deg, 7.10 MHz, 61.1 dB
     - 104.4 deg, sign -1
     - 79.7 deg
     - 61.9 dB, 85.4 dB

The differential loop is negative at every point. The lowest margins are 46.5 degrees (differential, ff_cold), 103.6 degrees (stage-1 common mode, ff_cold) and 65.1 degrees (output common mode, ss, 1.6 V, -40 C). The differential margin at ff_cold is 1.5 degrees above the 45 degree floor, against 51.5 degrees on the schematic, so the block's wiring costs it 5 degrees there. It is below the sizing's 60 degree target at every point.

At ss_hot and at every -40 C point with 1.6 V, the stage-1 common-mode cut reads a negative real part of T at 1 Hz, as on the schematic. A copy of the bench's deck at ss_hot with ga and gb held by sources at their operating point, which removes the common-mode path from the outputs through Rf to the input pair, read that sign as +1 at 52.6 dB. The cut therefore also sees a second common-mode loop (stage 1, stage 2, Rf and the input pair with its tail), which is positive and has a gain above one while cm1 is open, and the stage-1 CMFB holds it. In a transient of the same deck at ss_hot, a 2 uA common-mode current pulse of 200 ns into o1a and o1b moved the stage-1 common mode by 12 mV, and it had returned to its operating point 4 us later. These two runs were made on an earlier sizing of the schematic and have not been repeated on this one or on the extracted block. No row holds the sign of the common-mode loops.

Open-loop rows
~~~~~~~~~~~~~~

The ``ota_loop`` bench (``xschem/tb/ota_loop.sch``) holds the OTA to the open-loop floors and ceilings that the sizing code writes into the ``[floors]`` table of ``design/chopamp.toml`` (see ``doc/sizing.rst``). ``python3 -m tutbrick.blocks.ota_loop`` writes it from the block's own parts, and ``tests/test_ota_loop.py`` fails when the committed file differs from what the generator writes.

The bench places ``ota`` in the block's feedback network, with both choppers held in phase 1 by static sources on ``ph1``, ``ph1b``, ``ph2`` and ``ph2b``. The ``ladder`` cell joins rin_a and rin_b from ``vcm``, where both inputs of the block sit, to the summing nodes sa and sb, and rf_a and rf_b from the opposite outputs, as in the block. The input chopper joins sa and sb to fa and fb, and the output chopper joins o1a and o1b to g2a and g2b. The outputs carry 2 pF between them, and cm1o is joined to cm1i and cm2o to cm2i. Every element of the OTA, the choppers and the ladder is a kit device.

An OTA with more than 80 dB of gain has no defined operating point with its loop open, since its own offset drives the outputs to a rail. The bench therefore closes the loop at DC and opens it for the gain measurement, in the usual way with a large inductor and a large capacitor.

.. list-table::
   :header-rows: 1

   * - Element
     - Between
     - Value
     - At DC
     - At 0.1 Hz
   * - ``Lfb_a``, ``Lfb_b``
     - fa and ga, fb and gb
     - 1 GH
     - a short, so the block's loop sets the operating point
     - 6.3e8 Ohm, which opens the loop
   * - ``Cdrive_a``, ``Cdrive_b``
     - ga and gb and the sources ``Vdrive_a`` and ``Vdrive_b`` (0.5 V AC in opposite phase)
     - 1 F
     - open
     - 1.6 Ohm, so the gates follow the sources

The operating point is then the block's own in phase 1, offsets included, and one AC point at 0.1 Hz gives the DC gains. Each output is loaded by Rf and Rin in series, which is what the block's loop sees when it is cut at the gates. The bench prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``a0_db``
     - gain from ga - gb to outp - outn at 0.1 Hz
   * - ``a1_db``
     - gain from ga - gb to o1a - o1b at 0.1 Hz
   * - ``a2_db``
     - gain from g2a - g2b to outp - outn at 0.1 Hz
   * - ``vos1_mv``
     - stage-1 offset, the value of ga - gb that zeroes o1a - o1b: (ga - gb) - (o1a - o1b) / a1 at the operating point, with the signed gain a1
   * - ``vos2_mv``
     - stage-2 offset, the value of g2a - g2b that zeroes outp - outn: (g2a - g2b) - (outp - outn) / a2, with the signed gain a2
   * - ``vos2_term_uv``
     - the stage-2 term at the block's input, 1.1 x vos2 / \|a1\|, with the sign of vos2
   * - ``vout_mv``
     - outp - outn at the operating point, about 11 times the input offset

The stage-2 term keeps its sign so that the ``3sigma`` statistic, which signoff takes as the mean plus and minus three standard deviations, describes a distribution about zero. Its magnitude would have a mean of 0.8 sigma and a spread of 0.6 sigma, and the statistic would read about 2.6 sigma. The two offsets are linearised at the operating point, where o1a - o1b and outp - outn are a few millivolts. For sample 16 of the run at tt, which read the largest stage-2 offset (-9.679 mV), a copy of its deck with g2a and g2b driven by sources at that offset about their common mode read 4 uV at the output in place of 7.06 mV, and a copy with ga and gb driven at the stage-1 offset of -0.652 mV read 0.9 uV on o1a - o1b, so both definitions hold to better than 0.01 %.

The rows hold the figures to the ``[floors]`` entries of the same meaning, and ``tests/test_sizing.py`` fails when a limit differs from its entry. signoff runs the samples of a row at the typical corner alone, so the offset rows hold at tt and their twins at tt with 1.6 V at -40 C and 125 C. The gain rows hold at the three corners, and their twins at every corner with 1.6 V at -40 C and 125 C.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Points
   * - ``ota_a0``, ``ota_a0_crossings``
     - ``a0_db``
     - at least 67 dB
     - the corners, and the six crossing points
   * - ``ota_a1``, ``ota_a1_crossings``
     - ``a1_db``
     - at least 46.7 dB
     - the corners, and the six crossing points
   * - ``ota_vos1``, ``ota_vos1_crossings``
     - ``vos1_mv``
     - -4.13 mV to 4.13 mV at 3 sigma of 30 samples
     - tt, and tt at 1.6 V, -40 C and 125 C
   * - ``ota_vos2_term``, ``ota_vos2_term_crossings``
     - ``vos2_term_uv``
     - -80 uV to 80 uV at 3 sigma of 30 samples
     - tt, and tt at 1.6 V, -40 C and 125 C

The spec check of ``signoff run signoff/chopamp.toml`` holds these rows on the extracted ``ota`` (with the extracted chopper and ladder around it), and read the worst figures below. The offset row misses its ceiling on the extracted netlist by 0.5 % at tt and by 2 % at tt, 1.6 V, -40 C, and stands in ``signoff/pending`` with those figures. Thirty samples estimate the standard deviation only to about 13 %, and the extracted run need not draw the same samples as the schematic run. The input pair or the load must gain area before the row holds with margin. A trial run of the sizing code outside CI, with the load held to 75 % of the ceiling in place of 85 %, asked for 28 load fingers in place of 8 and predicted 3.09 mV in place of 3.35 mV, because the input pair's share of the variance dominates, so the next attempt enlarges the input pair.

.. list-table:: Open-loop rows on the extracted OTA
   :header-rows: 1

   * - Row
     - Worst figure
     - Point
   * - ``ota_a0``
     - 79.61 dB
     - ss_hot
   * - ``ota_a0_crossings``
     - 73.52 dB
     - ff, 1.6 V, 125 C
   * - ``ota_a1``
     - 60.29 dB
     - ss_hot
   * - ``ota_a1_crossings``
     - 55.89 dB
     - ff, 1.6 V, 125 C
   * - ``ota_vos1``
     - -4.151 mV, missed (mean -0.12 mV, 3 sigma 4.03 mV)
     - tt, 30 samples
   * - ``ota_vos1_crossings``
     - -4.213 mV, missed
     - tt, 1.6 V, -40 C, 30 samples
   * - ``ota_vos2_term``
     - 12.41 uV
     - tt, 30 samples
   * - ``ota_vos2_term_crossings``
     - 17.72 uV
     - tt, 1.6 V, 125 C, 30 samples

Before the OTA was drawn, ``signoff sim signoff/chopamp.toml ota_loop --schematic`` read the gains below on the schematic, and ``signoff sim signoff/chopamp.toml ota_loop --schematic --samples 30`` the offsets. The offsets at the corners without samples read below 1e-9 mV, since the schematic is symmetric.

.. list-table:: Open-loop gains, schematic
   :header-rows: 1

   * - Point
     - a0_db
     - a1_db
     - a2_db
   * - tt (1.8 V, 27 C)
     - 82.74
     - 62.33
     - 20.40
   * - ss_hot (ss, 1.6 V, 125 C)
     - 79.32
     - 60.07
     - 19.26
   * - ff_cold (ff, 1.95 V, -40 C)
     - 83.30
     - 62.71
     - 20.58
   * - ss, 1.6 V, -40 C
     - 83.15
     - 61.42
     - 21.73
   * - ff, 1.6 V, 125 C
     - 73.61
     - 56.03
     - 17.58
   * - tt, 1.6 V, -40 C
     - 83.25
     - 62.23
     - 21.02
   * - tt, 1.6 V, 125 C
     - 77.69
     - 59.14
     - 18.55
   * - ff, 1.6 V, -40 C
     - 82.12
     - 62.14
     - 19.98

.. list-table:: Offsets over 30 samples, schematic
   :header-rows: 1

   * - Point
     - vos1_mv, mean and sigma
     - vos1_mv at 3 sigma
     - vos2_mv, sigma
     - vos2_term_uv at 3 sigma
   * - tt (1.8 V, 27 C)
     - +0.007, 1.258
     - -3.77 to +3.78
     - 4.26
     - -12.1 to +9.9
   * - tt, 1.6 V, -40 C
     - +0.015, 1.273
     - -3.81 to +3.84
     - 4.34
     - -12.6 to +10.3
   * - tt, 1.6 V, 125 C
     - +0.011, 1.275
     - -3.81 to +3.84
     - 4.18
     - -17.2 to +14.1

The lowest A0, 73.6 dB at ff, 1.6 V, 125 C, is 6.6 dB above its floor, and the lowest A1, 56.0 dB at the same point, 9.3 dB above its floor. The largest stage-1 offset, 3.84 mV at tt, 1.6 V, 125 C, is 7 % inside its ceiling of 4.13 mV, and the largest stage-2 term, 17.2 uV there, uses about a fifth of its 80 uV share. Each sample set has the same seeds at the three points, so the three offset rows are not independent draws. Thirty samples estimate a standard deviation only to about 13 %, so the stage-1 offset row has little margin. A run of ``signoff sim signoff/chopamp.toml ota_loop --schematic --corner tt --samples 300`` read a sigma of 1.18 mV and a 3-sigma range of -3.51 mV to +3.59 mV at tt (-3.57 mV to +3.65 mV at 1.6 V, 125 C), and a stage-2 term of -12.0 uV to +12.3 uV (-17.0 uV to +17.5 uV at 1.6 V, 125 C). That run took 169 s on two cores.

A0 was checked against two other benches at tt. The ``gain`` bench's closed-loop gain of 19.9928 dB is 10 / (1 + 11 / A0) with A0 = 82.45 dB, and the ``stability`` bench's differential loop gain T0 of 61.91 dB plus 20 x log10(11) = 20.83 dB for the feedback factor gives 82.74 dB. The first agrees with the 82.74 dB of ``ota_loop`` within 0.3 dB, which is about the resolution of the printed gain, and the second exactly. The ``a0_db`` of the ``stability`` bench (86.1 dB at tt) is not this figure. It is taken with the loop closed, where the current in Rf follows the injected signal rather than the output, so it reads the gain with the outputs unloaded by Rf. A copy of the ``ota_loop`` deck at tt with 1 GH between each output and its Rf, which takes Rf off the outputs at 0.1 Hz, read 86.12 dB. The ``a1_db`` of the two benches agrees (62.3 dB).

The bench takes about 0.3 s a run. Its nine points without samples took 2.3 s on two cores, and with the 90 samples of the offset rows 18.7 s.
