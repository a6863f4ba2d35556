Sizing the chopamp block
========================

The sizing code turns the specification into the device sizes of ``chopamp``. It reads device tables that ngspice sweeps on the kit's models, sizes the OTA, the chopper switch and the gain ladder in a fixed order of steps, predicts every budgeted figure at every operating point, and writes the sizes and the predictions to ``design/chopamp.toml``. The schematics of ``ota`` and ``chopamp`` are built from that file (see ``doc/chopamp.rst``), so a change to the sizing reaches every view through one file.

This guide tells you how to run the code, what each step decides, what the model behind the predictions leaves out, and how well the predictions agree with simulation.

Running it
----------

The code runs in two stages, each a make target.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make lut``
     - runs ``python3 -m tutbrick.sizing.tables --out build/lut --jobs 2`` and writes the device and passives tables into ``build/lut/``. It makes 126 ngspice runs, one thread each; in `.ci/run` on two cores it took 115 s, and `build/lut/` then held 1.3 GB with the reader's caches
   * - ``make sizing``
     - runs ``python3 -m tutbrick.sizing.design --tables build/lut --out build/sizing/chopamp.toml --report build/sizing/report.txt``, which prints each step and the report, and takes about 40 s. ``make`` runs it as part of ``all``, after ``make lut``
   * - ``make resize``
     - copies ``build/sizing/chopamp.toml`` over the committed ``design/chopamp.toml``

The committed ``design/chopamp.toml`` must equal the file that ``make sizing`` writes. ``signoff run`` compares the two (the ``[[rebuilt]]`` entry of ``signoff/chopamp.toml``) and fails when they differ. After you change the sizing code or its targets, run ``make sizing``, read the report, run ``make resize`` and commit the new file with the code.

Do not run ``make lut`` or ``make sizing`` twice at once in one checkout, since both write ``build/lut/``.

``design/chopamp.toml`` is a generated file. Its first line names its generator. It holds one table for each device group of the OTA (``[ota.input_pair]`` and so on), the chopper switch (``[chopper]``), the ladder unit (``[ladder]``), the predicted figures at each point (``[predicted.tt]`` and so on) and the count of budget checks met, with every unmet check listed by name (``[budgets]``). Lengths are in nm, ``w`` is the width of one finger, and a pair's entry gives one side.

Operating points
----------------

The code predicts every figure at seven points. The three corners and the two crossings are the points where ``signoff run`` holds the rows. The crossings are the corners of the supply and temperature ranges that the three named corners do not reach, and the skewed processes sf and fs are added because the stage-1 output sits between an nfet and a pfet stack.

.. list-table::
   :header-rows: 1

   * - Point
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.6 V
     - 125 C
     - high
   * - ff_cold
     - ff
     - 1.95 V
     - -40 C
     - low
   * - ss_cold_low
     - ss
     - 1.6 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.6 V
     - 125 C
     - low
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical

``tutbrick/sizing/points.py`` writes each point's model lines in the order that ``signoff`` writes them, so a table and a sign-off run see the same models. A missing ``PDK_ROOT`` or a missing model file stops the tables with a message that names the file.

Device tables
-------------

Each device table holds one flavour at one gate length and one point, swept as a single 5 um finger over the gate-source voltage in 10 mV steps, the drain-source voltage in 25 mV steps and the source-bulk voltage at 0, 0.2, 0.4, 0.6, 0.8 and 1.0 V. The README lists the flavours, the lengths and the columns. ``tutbrick.sizing.lut`` reads a table, interpolates it (linearly in voltage and logarithmically in current), and finds the gate voltage for a given current or gm/Id by bisection. A missing, short or garbled table, or a request outside its grid, stops the code with the file's name.

The kit bins its transistor models by finger width, so a table holds for 5 um fingers. Other finger widths are scaled from it, which ``tests/test_sizing_tables.py`` shows to agree within 1 % for two 5 um fingers, while one 10 um finger has 13 % less output conductance per um than the table gives. That test case stays in as a listed miss (an expected failure). The block uses fingers from 1 um to 7 um, so its predictions carry that error.

The steps
---------

``python3 -m tutbrick.sizing.design`` sizes the block in the steps below and prints one line for each. Flavours, lengths and the bias currents are fixed in ``fixed_design()``: 80 uA for the stage-1 tail and 60 uA for each stage-2 device, from the 400 uA design target. The targets that the steps aim for are tighter than the specification's limits: a residual offset of 50 uV, a closed-loop bandwidth of 8 MHz, a ratio of drain-source to saturation voltage of at least 1.2 for every device of the stacks at every point, 45 degrees of phase margin for every loop at every point and an open-loop gain A0 of at least 67 dB.

1. Ladder unit. A res_high_po unit of 1.41 um width gets the length that makes 10 kOhm at tt, from the passives table. The current unit is 1.41 um x 42.055 um.
2. Input pair. The clock term of the offset budget is 1.1 x (2 x 0.005 + 0.001) x Vos1 = 0.0121 x Vos1 (the clk port's 49.5 % edge and the ``clkgen_balance`` limit), so the 50 uV target caps the stage-1 offset Vos1 at 4.13 mV at 3 sigma. Half of its variance goes to the input pair, and the kit's mismatch coefficient of nfet_01v8_lvt (5.456 mV um per device) gives the pair's gate area: at least 62.8 um2, or 16 fingers of 5 um x 1 um a side, in steps of four fingers as the pair primitive takes them.
3. Tail. The fewest fingers in steps of four that keep the tail's saturation voltage below 0.1 V at ss, 1.6 V, -40 C, where the stack has least room. The tail's diode and the mirrors that copy it follow from its width.
4. Load. The fewest pfet load fingers in steps of four that bring Vos1 within 85 % of its ceiling, with the load's margin at least 1.25 times the floor at the four points that bound the stack (ss_hot, ff_cold and both crossings).
5. Stage 2. Four fingers at each finger width from 2 um to 6 um, scored by the worst stack margin and the worst differential phase margin at the bounding points, each over its floor. The best width wins, and the CMFB1 sense devices take one finger of it.
6. Cascode gate. The two shift resistors that lift the nfet cascode's gate above ``vcm`` get the length that puts the input pair's drain 0.18 V above its source at tt.
7. Miller capacitor and zero. Cc gives the 8 MHz bandwidth target from the input pair's gm at tt, in four square MIM units, and Rz is twice 1/gm2, which moves the zero into the left half-plane near gm2/Cc.
8. Chopper switch. The fewest nfet fingers whose predicted on-resistance at every point stays within 85 % of the 3 kOhm of the ``chopper_ron`` row, leaving the rest to the wiring. The pfet is fixed.

The offset and gain-accuracy budgets also set floors and ceilings on the OTA's open-loop figures, which the code prints in the report and writes into the ``[floors]`` table of ``design/chopamp.toml``. The ``ota_loop`` rows of ``signoff/chopamp.toml`` hold the OTA to them (``doc/chopamp.rst``, Open-loop rows), and ``tests/test_sizing.py`` fails when a row's limit differs from its entry.

.. list-table::
   :header-rows: 1

   * - Entry
     - Value
     - Set by
   * - ``a0_db``
     - at least 67 dB
     - the loop-gain error 11 / A0 below 0.5 % (``A0_FLOOR``)
   * - ``vos1_mv``
     - at most 4.13 mV at 3 sigma
     - the clock term 0.0121 x Vos1 within the 50 uV target (step 2), rounded down to 10 uV
   * - ``stage2_uv``
     - at most 80 uV at 3 sigma
     - the share of the 100 uV offset limit that the stage-2 term 1.1 x Vos2 / A1 may take (``STAGE2_SHARE``)
   * - ``a1_db``
     - at least 46.7 dB
     - 1.1 x Vos2 / A1 within the stage-2 share at the highest predicted Vos2 (15.73 mV at 3 sigma, at fs), rounded up to 0.1 dB

The stage-2 share is chosen so that the root sum of the clock term at its ceiling (50 uV), the share and the injection term stays within the offset row's 100 uV, and leaves 33 uV to injection, about five times its predicted worst of 6.0 uV at ss_hot, because no simulation has checked the injection term yet. The floors move with the sizes only through the predicted Vos2, and a change of the sizes that moves ``a1_db`` makes the test fail until you change the rows to match.

The lines below were printed by ``python3 -m tutbrick.sizing.design --tables build/lut`` on the tables of this release, and ``build/sizing/report.txt`` keeps them. At a finger of 6 um the stage-2 operating point does not settle, and the search goes on without it.

.. code-block:: text

   ladder unit 1.41 um x 42.05 um for 10 kOhm at tt
   stage-1 offset ceiling 4.13 mV (3 sigma) from the clock term 0.0121 x Vos1; input pair at least 62.8 um2, 16 fingers a side
   tail 8 fingers of 6.0 um: saturation voltage below 0.1 V at ss, 1.6 V, -40 C
   pfet load 8 fingers of 7.0 um x 1.5 um: Vos1 3.35 mV at 3 sigma, worst load margin 1.72
   stage 2 at 4 fingers of 2.0 um (W/L 8): worst stack margin 0.71, worst phase margin 46.8 deg
   stage 2 at 4 fingers of 2.5 um (W/L 10): worst stack margin 1.25, worst phase margin 48.6 deg
   stage 2 at 4 fingers of 3.0 um (W/L 12): worst stack margin 1.33, worst phase margin 50.1 deg
   stage 2 at 4 fingers of 3.5 um (W/L 14): worst stack margin 1.14, worst phase margin 51.3 deg
   stage 2 at 4 fingers of 4.0 um (W/L 16): worst stack margin 0.99, worst phase margin 52.3 deg
   stage 2 at 4 fingers of 4.5 um (W/L 18): worst stack margin 0.87, worst phase margin 53.2 deg
   stage 2 at 4 fingers of 5.0 um (W/L 20): worst stack margin 0.77, worst phase margin 54.0 deg
   stage 2 at 4 fingers of 5.5 um (W/L 22): worst stack margin 0.69, worst phase margin 54.7 deg
   stage 2 at W/L 24: no operating point: after 30 steps the iteration still moves by 0.021 mV a step
   stage 2 4 fingers of 3.0 um; CMFB1 diode 6 fingers for 30 uA of sense current
   cascode gate 277 mV above vcm: two 0.35 um units of 26.73 um at 5.0 uA
   Cc 1.45 pF (4 units of 13.3 um) for 8 MHz; Rz 6.74 kOhm (2 units of 13.26 um)
   chopper nfet 2 fingers of 3.75 um: worst Ron 2.44 kOhm, within 85% of the row

The model
---------

``tutbrick/sizing/evaluate.py`` predicts every figure at one point from the sizes and that point's tables.

* Operating point. It solves each branch in turn from the 10 uA reference: the bias mirror's currents, the tail and its copies, the stage-1 output common mode set by the CMFB1 sense devices, stage 2 at that gate voltage with its output at ``vcm``, the input pair and the nfet cascode with the input at ``vcm``, and the pfet cascode's bias from the low-voltage replica of the load stack. A node that two branches share is found by fixed-point iteration, and an iteration that does not settle in 30 steps stops the code.
* Headroom. For every device it prints the ratio of drain-source to saturation voltage. ``pcascode_cm`` and ``ncascode_cm`` repeat the two cascodes with the stage-1 common mode moved by its 3-sigma error, from the offset of the CMFB1 sense devices and the error of the replica (review finding F8). The replica's own load works in triode by design and is left out of the floor.
* Gains. A1 is gm of the input pair times the cascoded output resistance, A0 is A1 times stage 2's gain into its own load, Rf and the CMFB2 sense resistors, and the closed-loop gain is 10 / (1 + 11 / A0).
* Loops. The differential half circuit is a network of five nodes (summing node, gate behind the switch, stage-1 output, the Rz-Cc node and the output) with the ladder's and the devices' capacitance. The closed-loop response gives the bandwidth and peaking, and the loop cut at the Rf return gives the differential phase margin. The stage-1 common-mode loop runs from the stage-1 output through the sense devices, the mirror and the CMFB1 diode to the load gates, with the stage-1 output loaded by Cc in series with Rz. The output common-mode loop runs through the CMFB2 pair, its diode and mirror to the sinks.
* Noise at 100 kHz, referred to the input: the thermal noise of Rin, Rf, both switches of the input chopper and the input pair with its load (gamma = 2/3). Flicker noise is left out, since the chopper moves it to 625 kHz.
* Offset at 3 sigma: Vos1 from the input pair and the load, Vos2 from stage 2 and its sinks, with the kit's mismatch coefficients read from ``models_global.spice``. The residual is the root sum of squares of the stage-2 term 1.1 x Vos2 / A1, the clock term 0.0121 x Vos1 and the injection term, twice the chopping frequency times the switches' charge mismatch times Rf parallel Rin.
* Supply current: the reference and every bias, CMFB and signal branch, as DC currents.

``design.py`` then checks every budget at every point (the margins, A0, A1 against its floor, the gain, the bandwidth, the three phase margins, the noise, the residual offset, the root sum of the clock term at its ceiling, the stage-2 share and the injection term against the offset limit, the supply current and the on-resistance), 252 checks in all. A check that fails is printed as ``UNMET`` with its figure and its point, and is listed in ``[budgets]`` of the file. A figure that the model cannot compute at some point (a loop gain that never crosses one, say) counts as unmet. All 252 checks are met by the sizes of this release.

Predictions and simulation
--------------------------

The table compares the predictions in ``design/chopamp.toml`` with simulations of the schematics at tt and at the crossing ff, 1.6 V, 125 C (``ff_hot_low``), where the stage-1 gain is lowest. Each simulated figure comes from one of these runs:

* gain: ``signoff sim signoff/chopamp.toml gain --corner tt --schematic`` and ``signoff sim signoff/chopamp.toml gain --corner ff_cold --at temp=125 --at vdd=1.6 --schematic``. The gain error is 1 - 10^((gain_db - 20)/20), from the row's figure of 19.9928 dB and 19.9794 dB.
* bandwidth: the ``ac`` bench with the same options.
* noise: the ``noise`` bench with the same options.
* A1 and A0: the ``ota_loop`` bench with the same options, which prints the open-loop DC gain from the gates of the input pair to the stage-1 output (``a1_db``) and to the output (``a0_db``), with the outputs loaded by the feedback network as in the block.
* phase margins: the ``stability`` bench with the same options.
* supply current: ``idd_ua`` of the ``ac`` bench, the static current at the operating point.

.. list-table:: Predicted and simulated figures
   :header-rows: 1

   * - Figure
     - tt, predicted
     - tt, simulated
     - ff, 1.6 V, 125 C, predicted
     - ff, 1.6 V, 125 C, simulated
   * - A1
     - 62.0 dB
     - 62.3 dB
     - 55.4 dB
     - 56.0 dB
   * - A0
     - 82.2 dB
     - 82.7 dB
     - 73.2 dB
     - 73.6 dB
   * - gain error
     - 0.085 %
     - 0.083 %
     - 0.240 %
     - 0.237 %
   * - bandwidth
     - 10.59 MHz
     - 10.77 MHz
     - 10.00 MHz
     - 9.64 MHz
   * - phase margin, differential loop
     - 60.5 deg
     - 56.5 deg
     - 55.7 deg
     - 52.1 deg
   * - phase margin, stage-1 common mode
     - 100.6 deg
     - 111.4 deg
     - 93.3 deg
     - 106.3 deg
   * - phase margin, output common mode
     - 94.8 deg
     - 85.1 deg
     - 95.7 deg
     - 99.4 deg
   * - noise at 100 kHz
     - 20.7 nV/rtHz
     - 22.1 nV/rtHz
     - 23.3 nV/rtHz
     - 25.4 nV/rtHz
   * - supply current
     - 329 uA
     - 333.5 uA
     - 330 uA
     - 333.4 uA

Every prediction is within 14 % of its simulation. A0 is predicted 0.4 dB to 0.5 dB below the simulation. An earlier version of this table took A0 from the ``stability`` bench's ``a0_db`` (86.1 dB at tt and 76.9 dB at ff, 1.6 V, 125 C), which is the gain with the outputs unloaded by Rf and therefore 3.4 dB to 3.7 dB higher than the loaded open-loop gain that the model and the block's gain error use (``doc/chopamp.rst``, Open-loop rows). The differential margin is predicted 3.6 degrees to 4 degrees above the simulation, and that cause has not been isolated either. The noise is predicted 6 % to 8 % below the simulation. The model leaves out flicker noise, which the noise bench still sees at 100 kHz with the clock static: at tt it read 25.0 nV/rtHz at 10 kHz and 21.8 nV/rtHz at 1 MHz. The supply current is predicted about 1 % low.

The stage-1 common-mode margin was at first predicted at 63.8 degrees against 111.4 degrees simulated at tt. The model then loaded the stage-1 output with Cc alone, without the Rz in series, and so missed the zero at 1/(2 pi Rz Cc), about 16 MHz, which sits just below the loop's crossover. With Rz in series, the prediction is 100.6 degrees.

The offsets are compared at tt, where signoff runs mismatch samples, with the ``ota_loop`` bench on the schematic. The simulated figures below are three standard deviations over the samples of ``signoff sim signoff/chopamp.toml ota_loop --schematic --samples 30`` and of ``signoff sim signoff/chopamp.toml ota_loop --schematic --corner tt --samples 300``. The means were below 0.04 mV for Vos1 and near -1.3 mV for Vos2.

.. list-table:: Predicted and simulated offsets at tt, 3 sigma
   :header-rows: 1

   * - Figure
     - Predicted
     - 30 samples
     - 300 samples
   * - Vos1
     - 3.35 mV
     - 3.77 mV
     - 3.55 mV
   * - Vos2
     - 15.48 mV
     - 12.77 mV
     - 14.34 mV
   * - stage-2 term 1.1 x Vos2 / A1
     - 13.6 uV
     - 11.0 uV
     - 12.1 uV

Vos1 is predicted 6 % to 11 % below the simulation and Vos2 8 % to 21 % above it, and the larger run agrees better with both, so the model is well within a factor of two. The model counts only the input pair and the load for Vos1, and only the stage-2 devices and the sinks for Vos2. The 300-sample Vos1 of 3.55 mV is 14 % inside the ceiling of 4.13 mV, and the 30 samples of the row read 3.78 mV with the mean, 8 % inside, so the stage-1 offset has the least margin of the open-loop rows.

Limitations
-----------

* The tables hold for 5 um fingers, and other finger widths carry an error of up to about 13 % in output conductance (see Device tables).
* The differential phase margin is predicted at 60.5 degrees at tt, and the schematic reads 56.5 degrees, below the 60 degrees that the sizing aims for. The floor of 45 degrees (the ``stability_dm`` row) is met at every point.
* The stage-1 common-mode loop has no sign check in the model. In the ``stability`` bench it reads a negative sign at DC at ss_hot and at -40 C with 1.6 V, since the cut also opens a second common-mode path through Rf (``doc/chopamp.rst``, Stability).
* The offset prediction is a 3-sigma figure from the kit's mismatch coefficients. The ``ota_loop`` bench compares Vos1 and Vos2 with it on the schematic (see Predictions and simulation), and the chop bench holds the residual offset with chopping on the extracted block. It read a 3 sigma of 38.8 uV at tt against the root sum of 46.4 uV of the three terms (``doc/chopamp.rst``, Chopped benches). The injection term has no simulation of its own.
* The model holds no layout: wiring capacitance and resistance are fixed estimates (50 fF at each stage-1 output, 100 fF at each output).

Tests
-----

``tests/test_sizing.py`` tests the budget checks, the choice of the worst point and the readers. Each budget just past its limit is unmet and just inside is met; the worst point is picked right for unequal values in both orders, for the lowest and for the highest; a missing table, garbled passives and a specification without a needed row each fail. A two-pole loop's phase margin is compared with its hand value, and the linear solver with a known system. ``tests/test_sizing_tables.py`` tests the table reader and the sweeps, and compares each flavour's table with a direct operating point of the device in ngspice.
