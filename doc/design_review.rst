Design review
=============

The plan of the chopamp block was reviewed before any design work. The first review (R1 to R12) worked concrete cases through the plan at the worst corners and recomputed its budgets. The second review (S1 and S2) read the plan and the specification again, without simulation. A later review of the floorplan and the gain network (F1 to F4) measured the built chopper at the crossings and read the ladder and the floorplan, and a review of the telescopic first stage (F5 to F9) probed it in a schematic of its own. Every case below held, and the fix is part of the plan or of ``doc/chopamp.rst``. Where the part is not built yet, the last column names the planned test.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Stage 1 and stage 2 each invert, so with Rf returned to the same side the loop gain is about +A/11 in both phases and the block latches to a rail.
     - Rf returns from the opposite output (outn to sa, outp to sb). The gain stays +10.
     - the ``loop_sign_dm`` rows, which read the differential loop negative at DC in both static phases at every corner and crossing on the extracted block (``stability`` bench on ``chopamp_loops``), and the gain row (19.950 dB to 19.969 dB)
   * - R2
     - serious
     - A pfet_01v8 split load holds the stage-1 output near 0.36 V at ss, 1.6 V, -40 C, which leaves the input pair about 60 mV and the tail nothing.
     - The load is pfet_01v8_lvt, which puts the stage-1 output near 0.8 V there. The sizing code checks every branch's headroom at every corner and crossing.
     - the sizing code's headroom table, the ``ota_a1`` rows on the extracted OTA and the block's rows at the crossings
   * - R3
     - serious
     - An LVT stage 2 driven from a regular-Vt load runs at gm/Id near 3 /V, puts the second pole near 8 MHz against 4 pF per half circuit, and draws about 800 uA at ff_cold.
     - Stage 2 has the load's flavour and length, so its current is a width ratio. The second pole is placed against 4 pF per half circuit.
     - the ``stability_dm`` and ``bandwidth`` rows on the extracted block (at least 46.5 degrees and 7.64 MHz at every corner and crossing); the ``supply_current`` rows (``chop`` bench, at most 340.2 uA at every corner and crossing)
   * - R4
     - serious
     - With ph2 stuck low, the open phase acts as a linear track-and-hold whose products miss the harmonic bins, so the thd row would not catch the planted fault.
     - The fault holds ph2 low and ph2b high and is caught by the gain row, whose phase-2 figure comes from a transient.
     - the ``one_sided_chopper`` fault, which ``spec:gain`` catches in ``signoff run`` (phase 2 reads -60 dB on the extracted block)
   * - R5
     - serious
     - The input switch's 6.5 kOhm (ss_hot) to 19 kOhm (ss, 1.6 V, -40 C) in series with the OTA input capacitance moves the feedback pole to 10 to 16 MHz and takes 25 to 45 degrees at the crossover.
     - The sizing code includes Ron at every corner and about 2.2 times the Rf capacitance at the summing node, and sizes the input switches from noise, injection and this pole together.
     - the ``chopper_ron`` row, which holds every chopper switch to at most 3 kOhm at every corner on the extracted netlist (``ron`` bench, reasoning in ``doc/chopamp.rst``), and the ``stability_dm`` and ``bandwidth`` rows on the extracted block at every corner and crossing
   * - R6
     - serious
     - The stage-2 offset is never chopped and reaches the input as 1.1 x Vos2 / A1. With A1 near 40 dB and 13.9 mV um for pfet_01v8_lvt, its 3 sigma alone is 100 to 200 uV.
     - The offset budget is the root sum of the stage-2, clock-asymmetry and injection terms. The sizing code sets floors on A1 and on the stage-2 area, and cascodes the stage-1 load where A1 falls short.
     - the ``offset`` row over 30 mismatch samples at 49.5 % duty (``chop`` bench, 3 sigma bounds -40.0 uV and +37.6 uV at tt), the ``ota_vos2_term`` rows (12.4 uV at tt) and the sizing code's offset table
   * - R7
     - serious
     - The CI budget left out the fault copies, the supply row's corner transients and the 60 mismatch ac runs, and with 500 us fft records sign-off alone came to about 60 minutes on 2 cores.
     - Every run is counted. The fft short form settles for 10 chopping periods and records two signal periods. One chop and one fft run are timed on 2 cores before the record lengths are fixed.
     - the CI run time on 2 cores; the chop and fft timings are open with ``chopamp:spec:offset`` and ``chopamp:spec:thd``
   * - R8
     - minor
     - A cascoded tail has no room at ss, 1.6 V, -40 C, where the tail node sits near 0.2 V to 0.3 V.
     - The tail is one wide device whose saturation voltage stays below 0.1 V there, and the CMFB pair at vcm gets the same check.
     - the sizing code's headroom table (``doc/sizing.rst``)
   * - R9
     - minor
     - A centroid tolerance of one grid step passes a pair whose single finger moved by one grid step, since its centroid moves by only 5/N nm.
     - Centroids are compared exactly, as integer area moments in database units.
     - ``tests/test_layout_check.py``: ``test_finger_moved_one_grid_fails``, ``test_finger_moved_one_dbu_fails``, ``test_device_moved_one_dbu_fails``, ``test_offset_matches_hand_calculation``; ``make check`` on ``input_pair`` and ``pfet_pair``
   * - R10
     - minor
     - A guard-ring check that reads only the GDS cannot tell a broken ring from no ring.
     - The check reads the expected rings and their enclosed devices from ``design/layout_check.toml``, and a listed ring that is missing or open fails.
     - ``tests/test_layout_check.py``: ``test_ring_gap_fails``, ``test_ring_missing_fails``, ``test_ring_beside_devices_fails``; the ``broken_guard_ring`` fault in ``signoff run``
   * - R11
     - minor
     - The chop bench has zero input, so there is no measured gain to refer its offset through.
     - The offset is referred through the nominal gain of ten, which the gain row holds within 2.3 %.
     - the ``chop`` bench, which refers the mean output through the nominal gain of ten, and ``tests/test_chopped_reference.py``, where a linear stand-in with a known offset reads the hand value of 44.0 uV
   * - R12
     - minor
     - Ladder units of 1.41 um by 43 um mismatch by about 0.5 %, which limits the unchopped CMRR to about 60 dB in the worst of 30 samples against the 80 dB stretch row.
     - The sizing code reports the predicted CMRR and makes the ladder's unit size a stated trade-off.
     - the sizing report's predicted CMRR (64.3 dB at tt); planned: the cmrr stretch row, whose bench is not written
   * - S1
     - serious
     - With the one-sided fault planted, clk low and +5 mV at the input, the output settles at 50 mV. When clk goes high, ph1 opens and nothing closes, so g2a and g2b float and Cc holds the output. The input has not changed, so the phase-2 gain still reads about 20 dB and the row passes. A real phase 2 that fails to close at a corner would pass the same way.
     - The gain bench steps the differential input after clk goes high, takes the phase-2 gain as the output change over the input change, and reports as gain_db the phase value farthest from 20 dB (``doc/chopamp.rst``).
     - the gain bench (``xschem/tb/gain.sch``), which read -60 dB in phase 2 under the ``one_sided_chopper`` patch on a stand-in schematic of the block and on the extracted block, where ``signoff run`` shows the fault caught by ``spec:gain``
   * - S2
     - serious
     - The port table asked only for 50 % duty, and the phases follow clk. A 45 % clock gives phases that differ by 10 % of the period, which leaves 1.1 x Vos1 x 0.1 = 0.11 x Vos1 of offset at the input (F2), about 1 mV for a stage-1 offset of 9 mV, and alone breaks the 100 uV limit. The chop bench drove an exact 50 % clock, so the offset row never saw this term.
     - The clk port is specified at 49.5 % to 50.5 % duty (``doc/chopamp.rst``), which keeps the phases within 1 % of the period, and the chop bench drives clk at 49.5 %.
     - the ``clkgen_balance`` row, which holds the phase widths of ``clkgen`` within 0.1 % of the period for an exact 50 % clock at every corner (``phases`` bench); the ``offset`` row, whose ``chop`` bench drives ``clk`` at 49.5 % duty
   * - F1
     - serious
     - ``chopper_ron`` was held only at tt, ss_hot and ff_cold. At ss, 1.6 V, -40 C the built switch read 6.89 kOhm and 7.40 kOhm in two runs on the extracted chopper, against the 3 kOhm row, because the nfet is below threshold at mid-rail there and the on-resistance rises as the temperature falls.
     - The row is held at the crossings too (``at`` temperatures and supply), and the switch is resized for 3 kOhm at ss, 1.6 V, -40 C, with the phases rows rechecked under the heavier gate load at the same points.
     - the ``chopper_ron`` row at every corner and at the ``at`` points of the crossings (``ron`` bench), and the ``clkgen_gap``, ``clkgen_gap_max`` and ``clkgen_balance`` rows at the same points (``phases`` bench), with the figures in ``doc/chopamp.rst``
   * - F2
     - serious
     - The clock-asymmetry term was taken as 12 uV for each 1 % of the period between the phase widths. The closed loop settles each phase to plus or minus 11 x Vos1, so the term is 1.1 x Vos1 x (T1 - T2)/T, or 0.011 x Vos1 at 49.5 % duty, and a 9 mV stage-1 offset alone gives about 100 uV.
     - ``doc/chopamp.rst`` gives the term and the stage-1 offset ceiling that the 49.5 % edge implies (9.1 mV at 3 sigma at the limit, 4.5 mV within the 50 uV target). The sizing code sets that ceiling.
     - the sizing code's offset table (``build/sizing/report.txt``, ``doc/sizing.rst``), which sets the ceiling at 4.13 mV from the 50 uV target with the clock generator's 0.1 % included, and predicts Vos1 of 3.3 mV to 3.5 mV and a clock term of 40 uV to 43 uV at every point; the ``offset`` row over 30 mismatch samples at 49.5 % duty, which read a 3 sigma of 38.8 uV at tt (``doc/chopamp.rst``, Chopped benches)
   * - F3
     - minor
     - With every ladder group drawn as its own mirror image, rf_a takes the outer columns on both halves, so sa and outp do not mirror sb and outn, and the symmetry check would fail on the ladder's end nets.
     - The exact centroid is kept. The symmetry check will list those nets of the extracted block as a known miss with this reason.
     - the layout check on ``ladder``, which proves that rin_a, rin_b, rf_a and rf_b share one centroid exactly (``make check``); the symmetry check on the extracted block, where sa, sb, inp and inn are part of a listed miss with this reason
   * - F4
     - minor
     - A phase bundle that stays on the axis must cross ga, gb, o1a and o1b, which the first floorplan forbade.
     - The bundle may cross the centre of the pair and the load at mirrored points, each line beside its complement. A crossing is a few hundredths of a femtofarad.
     - the symmetry check on the extracted ``chopamp``, a listed miss: the phase lines are routed as single nets, not as mirrored pairs, and couple unequally into the two sides (ga-ph1 0.42 fF against gb-ph1 1.10 fF, ``doc/chopamp.rst``, Block layout)
   * - F5
     - serious
     - A split stage-1 load with cross-coupled halves gave A1 near 30 dB, A0 near 54 dB against the 67 dB floor, a gain of 19.81 dB and a residual offset near 580 uV in a schematic probe at tt with 30 mismatch samples.
     - The first stage is a telescopic cascode, and a stage-1 CMFB holds its common mode at the gate voltage of stage-2 replicas. Its pfet cascode margin is printed at every point.
     - the sizing code's headroom and offset tables (``doc/sizing.rst``); the rows ``ota_a1`` and ``ota_a0`` on the extracted OTA (A1 at least 55.9 dB and the loaded A0 at least 73.5 dB at the corners and crossings, in ``signoff run``); the gain, bandwidth, noise and stability rows on the extracted block; the row ``ota_vos1``, missed on the extracted OTA and pending; planned: the offset row
   * - F6
     - serious
     - The stage-1 output sits at VDD minus the stage-2 source-gate voltage, which is smallest at ff, 1.6 V, 125 C. With a stage 2 at W/L 80 the pfet load stack ran out of room there, and A1 fell to 38 dB and A0 to 61 dB.
     - ff, 1.6 V, 125 C is a sizing point, and the sizing code picks the stage-2 width from the worst stack margin and the worst phase margin at the points that bound them. It chose W/L 12 (four fingers of 3.0 um at 1 um).
     - the sizing code's headroom table (worst stack margin 1.33 at the bounding points); the ``*_crossings`` rows at ff, 1.6 V, 125 C, where the ``ota_loop`` bench read A1 55.9 dB and the loaded A0 73.5 dB on the extracted OTA
   * - F7
     - serious
     - A plain cascoded mirror cannot bias the telescopic stage. The pfet cascode gets about 0.1 V against a 0.27 V saturation voltage at tt, and a vss-referred nfet cascode gate sits near 1.56 V at ss, 1.6 V, -40 C, where it must lie between 1.1 V and 1.3 V.
     - The pfet cascode gate comes from a low-voltage replica of the load stack (a triode copy of the load under a diode copy of the cascode), and the nfet cascode gate sits a fixed resistor drop above ``vcm``. Both margins are printed at every point.
     - the sizing code's headroom table, which puts the nfet cascode gate at 1.06 V to 1.21 V over the seven points and the pfet cascode margin at 1.33 or more with the common-mode error taken off
   * - F8
     - minor
     - The replica's mismatch and the stage-1 CMFB's offset move the stage-1 common mode by about 20 mV to 35 mV at 3 sigma, and the stage-2 current by about 14 %.
     - The sizing code puts the 3 sigma common-mode error into the headroom table (the cascode margins with the error taken off) and prints the stage-2 current shift it gives.
     - the sizing code's node table: 22.2 mV to 22.5 mV at 3 sigma at every point, and a stage-2 current shift of 9.1 % to 13.1 %
   * - F9
     - minor
     - The tail node at ss, 1.6 V, -40 C is near 0.2 V, not 0.3 V, which leaves 75 mV to 135 mV for the tail.
     - The tail is sized for a saturation voltage below 0.1 V at that crossing, and its margin is printed at every point.
     - the sizing code's headroom table (tail node 0.19 V and tail margin 2.1 at ss, 1.6 V, -40 C)

Two points of the plan were checked in the first review and held. A short across one Rf unit of one side moves the gain by -0.45 dB to -0.47 dB, below 19.8 dB at every corner, and the chopper polarity is the same in both phases once R1 is fixed.

Review of the built project
---------------------------

A review of the project at commit 4467e30, on a clean clone with an empty HOME, found five faults in the build and its own checks (B1 to B5). Each was repaired, and the last column names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - B1
     - The six ROW/schematic rows of ``signoff/pending`` said that ``signoff run`` makes no ROW/schematic items. With ``layout = ""`` for ``chopamp`` in a copy of the config, ``signoff run --only spec`` made all six and each passed, so the 'tool:' reason was not true, and the own stand-in (``make schematic-rows``) repeated a check that signoff makes.
     - The block is drawn, so its rows run on the extracted netlist and the six rows went with the layout. The stand-in (``tutbrick/check/schematic_rows.py``, ``make schematic-rows`` and their tests) is removed.
     - the gain, bandwidth and noise rows and their crossing twins on the extracted ``chopamp`` in ``signoff run`` (``.ci/run``)
   * - B2
     - The layout check traced poly through the res_high_po bodies of Rz and of the output sense resistors, so it saw g2a joined to ccta, and outp to outn and cms, and the OTA's Miller capacitors, stage-2 pair, sinks and CMFB pair could not be listed.
     - Poly under the resistor marker (66/13) is a device, not a wire, so each head belongs to the net of its terminal. The ``resistor`` kind walks from a listed net through each body to the far head, and on through unlabelled nets only. The OTA's Miller capacitors, zero resistors, sense resistors, stage-2 pair, sinks and CMFB2 pair are listed, and each shares one centroid (offset 0.000 nm, ``make check``).
     - ``tests/test_layout_check.py``: a res_high_po between two labelled nets leaves two nets, and a poly strap across its body joins them; ``make check`` on ``ota`` and ``chopamp``
   * - B3
     - ``ota_load_halves`` was a listed miss with centroids 1.558 um apart, because the channels beside pa and pb also hold the pfet cascodes (gate vcp, 20 um2 a side at x = -4.05 um and +4.05 um). The cascodes and the CMFB1 sense devices are drawn as mirror images, not interleaved, and no kind of group could hold them.
     - A group can name its members by gate net and drain net, and the load halves (gate cm1i, drains pa and pb, 84 um2 each) share one centroid exactly. A ``mirrored`` kind holds two members as exact mirror images about the cell's axis and lists the pfet and nfet cascodes, which pass, and the CMFB1 sense devices, which stand as a listed miss, because they are drawn as mirror images about x = -13.31 um in a ring of their own beside the stage-2 pair, 26.62 um from the image about the axis.
     - ``tests/test_layout_check.py``: a device moved by one grid step fails the terminal and mirrored kinds in both orders of the members, and an unknown terminal net, or a gate and drain that share no channel, stops the check; ``make check`` on ``ota``
   * - B4
     - ``tutbrick`` had no ``__init__.py``, so it was a namespace package, and ``make``'s set-up skipped the install when any ``tutbrick`` was installed. After an editable install from a clone that was later deleted, a script run from outside the checkout failed with ``No module named 'tutbrick.geometry'``.
     - ``tutbrick`` and ``tutbrick.primitives`` are regular packages. ``make setup`` runs ``scripts/check_install.py``, which imports the package as a script run from elsewhere would and installs it again when it does not come from this checkout, with the reason printed.
     - ``tests/test_install.py``: a stand-in ``tutbrick`` of another tree first on the path (regular, namespace and broken) makes the check install, no package at all makes it install, and the tests import this checkout's modules
   * - B5
     - The phases and ron rows carried ``at = {temp = [-40, 27, 125], vdd = [1.6, 1.8, 1.95]}``, 27 runs of each bench where nine reach the corners and both crossings. The phases runs took most of the spec check.
     - The four clock and switch rows hold at the corners, and ``_crossings`` twins hold them at ``at = {temp = [-40, 125], vdd = 1.6}``, as the gain rows do. The worst figure of each row over the former 27 runs lies at one of the nine points kept (4.295 ns and 10.830 ns of gap at ff_cold and ss_hot, 0.0160 % of balance at ss_hot, 2.337 kOhm at ss, 1.6 V, -40 C, in the last run of ``.ci/run`` on the former table).
     - the four rows and their twins in ``signoff run`` (``.ci/run`` on commit 044ad57 took 1915 s on two cores with the spec check at 917 s, against 2385 s and 1361 s before)

Survivors of the size sweep
---------------------------

A random size sweep of every primitive (seed 20261223) drew 64 legal parameter sets, each wrapped as a cell, through ``signoff run --only drc,lvs``, and tried 60 illegal sets. Five kinds of survivor were left (V1 to V5).

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - V1
     - ``Ladder(w=5730, l=1000, groups=(("ra", 4, 2), ("rb", 4, 2)), twins=(("ra", "rb"),), dummies=1)`` in its ring gave 5 markers of m1.3ab in KLayout and 46 of met1.3b in Magic. A head's metal 1 that reached a link on the third metal-2 track was at least 3 um tall, so it was wide metal, and the next head was 0.21 um away. One-string groups of 2, 2, 4, 4, 8 and 8 units failed the same way.
     - Above a head wider than 2.99 um, the rise to the track is a 2.99 um strip centred on the unit's via, so no metal 1 of the row is wide and the 0.21 um pitch holds. Ladders of narrower units are drawn as before, and the project's own cells are unchanged (their Magic scripts are byte-identical).
     - the cell ``ladder_wide`` (the failing set at 5.73 um), DRC clean in Magic and KLayout and LVS clean in ``signoff run``; ``tests/test_ladder.py``, which finds any metal 1 holding a square wider than 3 um and asks 0.28 um from it to other metal 1, on that set, on the one-string set at 5.73 um and on the set at 2.85 um; thirteen ladders of ``scripts/ladder_sweep.py`` (every legal width), clean in ``signoff run tests/cases/ladder_sweep.toml --only drc,lvs``, run once outside CI
   * - V2
     - A ``GuardRing`` with its inner box at x0 = 1e30 nm or y0 = -1e30 nm made Magic print "Box out of bounds" and write a GDS with an empty top cell, and at x0 = 2,147,483,650 nm Magic wrote an empty file with no error.
     - A box with a corner more than 10 mm from the origin is refused (Magic drew a ring correctly at 100 mm). ``make`` checks every GDS that Magic writes and fails on one whose top cell is missing or empty (``python3 -m tutbrick layout``).
     - ``tests/test_survivors.py``: rings at 1e30 nm, at -1e30 nm, at 2,147,483,650 nm and one grid step past the bound are refused, rings at the bound are drawn, and an empty top cell, a missing, empty or garbled file and a GDS without the cell each fail the check, as does the layout step on a Magic script that draws nothing
   * - V3
     - A ``Mosfet`` name of 300 characters was accepted, and writing its symbol then failed with "File name too long".
     - Every name (cell, net and group) is at most 64 characters.
     - ``tests/test_survivors.py``: 64 characters are accepted, 65 and 300 are refused, for a cell name and a ring's net
   * - V4
     - ``pair_in_ring`` accepted an nfet pair in an ntap ring, which put the nfets in an N-well (252 markers of diff/tap.9 in Magic).
     - ``pair_in_ring`` and ``mirror_in_ring`` refuse a ring kind that does not tie the devices' bulk, and name the kind that does.
     - ``tests/test_survivors.py``: an nfet pair in an ntap ring, a pfet pair in a ptap ring and both mirrors in the wrong ring are refused, and both pairs in their own rings are accepted
   * - V5
     - ``device_in_ring(..., ring_width=10**30)`` answered "w = 1000 nm of bad_fet is too wide for a ring ... legal: up to -1000000000000000013287555072.000 um", and ``ring_width=5005`` was refused as the ring's ``width``.
     - ``device_in_ring`` checks ``ring_width`` first against the ring's own range, 0.41 um to 5 um, and refuses a ring too wide for the device's finger by naming ``ring_width`` and the widest ring that the device allows.
     - ``tests/test_survivors.py`` and ``tests/test_mosfet.py``: ``ring_width`` of 1e30, -1e30 and one grid step past each end of its range, and one step past the widest ring of a wide device, are refused with ``ring_width`` named
