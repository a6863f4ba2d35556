The chopamp block
=================

``chopamp`` is an inverting, fully differential amplifier with a resistive gain of ten around a two-stage Miller OTA, chopped at 625 kHz. The input chopper sits between the summing nodes and the OTA gates. The output chopper sits between the first and the second stage, so the second stage and its Miller capacitor filter the chopping ripple (thesis section 2.2.3). Rf returns from the opposite output (outn to sa, outp to sb), which keeps the loop negative in both phases. The block gain (outp - outn)/(inp - inn) is +10.

The input pair, the guard rings, the bias mirror (``mirror``), the gain ladder (``ladder``) and the Miller capacitors (``mimcap``) are drawn in this release as cells of their own, at provisional sizes. The block itself, every other part, every testbench and every specification row stand in ``signoff/pending`` with their reasons.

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

The duty-cycle range follows from the offset budget. The two internal phases follow ``clk``, so a duty error d moves their widths apart by 2d of the period, and each 1 % of the period between them leaves about 12 uV of residual offset. A clock at 45 % duty would leave about 120 uV and break the offset limit on its own, so you must drive ``clk`` from a source that holds 49.5 % to 50.5 %.

Gain network
------------

Rin and Rf of both sides are one ladder of 10 kOhm res_high_po units (``ladder``): rin_a and rin_b of one unit, and rf_a and rf_b of ten units in series. The ratio Rf/Rin then depends only on the matching of units. rf_a and rf_b alternate on both halves of the row and share one centroid exactly, which the layout check proves. rin_a and rin_b cannot share a centroid, because a group of one unit has its centroid at that unit's centre, so they sit side by side at the centre of the row, 1.62 um apart. The layout check lists that pair as a known miss with this reason. The planted fault ``shortened_rf_segment`` straps the two heads of one rf_a unit in metal 1. ``signoff extract`` on a copy with the patch applied read rf_a as 381.15 um of res_high_po against 423.5 um in the schematic, so the strap shorts exactly one of the ten units. The fault stays open until the gain bench can catch it.

Testbenches
-----------

The testbenches will live in ``xschem/tb/`` and run on the extracted netlist at every corner. Two rules come from the second review of the plan (``doc/design_review.rst``, S1 and S2):

* The gain bench measures phase 2 from a step. With clk high it steps the differential input, takes the phase-2 gain as the output change over the input change, and reports as ``gain_db`` the phase value farthest from 20 dB. A phase whose switches never close then holds its phase-1 output and reads a gain near zero, instead of the 20 dB that a static input would show.
* The chop bench drives ``clk`` at 49.5 % duty, the edge of the port's range, so that the offset row includes the clock's share.
