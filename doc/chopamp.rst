The chopamp block
=================

``chopamp`` is an inverting, fully differential amplifier with a resistive gain of ten around a two-stage Miller OTA, chopped at 625 kHz. The input chopper sits between the summing nodes and the OTA gates. The output chopper sits between the first and the second stage, so the second stage and its Miller capacitor filter the chopping ripple (thesis section 2.2.3). Rf returns from the opposite output (outn to sa, outp to sb), which keeps the loop negative in both phases. The block gain (outp - outn)/(inp - inn) is +10.

Only the input pair and the guard rings are drawn in this release. Every other part, every testbench and every specification row stands in ``signoff/pending`` with its reason.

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

Testbenches
-----------

The testbenches will live in ``xschem/tb/`` and run on the extracted netlist at every corner. Two rules come from the second review of the plan (``doc/design_review.rst``, S1 and S2):

* The gain bench measures phase 2 from a step. With clk high it steps the differential input, takes the phase-2 gain as the output change over the input change, and reports as ``gain_db`` the phase value farthest from 20 dB. A phase whose switches never close then holds its phase-1 output and reads a gain near zero, instead of the 20 dB that a static input would show.
* The chop bench drives ``clk`` at 49.5 % duty, the edge of the port's range, so that the offset row includes the clock's share.
