Primitives
==========

Each primitive is a Python class in ``tutbrick/primitives/``. You give it its parameters, it checks them against the kit's limits and the limits of its own routing, and it paints its geometry as a list of rectangles on Magic layers. From that list it writes three views: a Magic Tcl script that paints the layout, an xschem symbol, and an xschem schematic of the kit's device symbols. Every written view carries a banner that names its generator. Lengths are given in whole nanometres on the 5 nm grid.

The rules the primitives draw to are named constants in ``tutbrick/tech.py``, each with the name of its rule. ``tests/test_tech.py`` reads the kit's KLayout deck and Magic technology file and checks every constant against them.

Differential pair
-----------------

``DiffPair`` draws two matched devices A and B with a common source in a common-centroid layout. Each unit is two fingers around one drain, so every finger of a side shares its source with its neighbours. You can choose between two orders:

* ``abba``: one row in the order ABBA, repeated.
* ``quad``: two rows, AB.. over BA.., each with its A gate bar below and its B gate bar above.

Dummy fingers close both ends of every row. Their diffusion is on the source and their gates are tied to the bulk pin ``b``, so they are off. The gate bars run above and below the rows in poly with a strap of li and metal 1. In the quad, each gate net has one outer and one inner bar, and the dummy pads lie outside the outer bars, so the two gates see the same wiring. A single row has its two dummy pads on opposite sides for the same reason. The drains and the source are collected by metal-2 buses over the fingers, and five metal-3 columns at the centre of the array carry ``ga``, ``da``, ``s``, ``db`` and ``gb``. Every net is labelled on its metal-3 column.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``flavour``
     - device
     - ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8``, ``pfet_01v8_lvt``
   * - ``w``
     - width of one finger
     - 1.5 um (three buses must fit over the finger) to 26.09 um for ``abba`` or 13.045 um for ``quad`` (latch-up, see below)
   * - ``l``
     - gate length
     - the flavour's minimum (0.15 um, or 0.35 um for ``pfet_01v8_lvt``) to 100 um
   * - ``fingers``
     - fingers per side
     - a multiple of 4 from 4 to 400
   * - ``dummies``
     - dummy fingers at each row end
     - 1 to 4
   * - ``pattern``
     - finger order
     - ``abba`` or ``quad``

A refused parameter raises ``ParameterError`` with the parameter's name, the value as you gave it and its legal range. Lengths must be ``int`` nanometres and counts must be ``int``, so ``5.0``, ``"8"`` or ``True`` are refused with their type named. Three limits depend on more than one parameter:

* The active row must be at least 2.085 um long, so that the five routing columns land on the gate bars. Only a quad of 4 fingers per side below l = 0.315 um is that short.
* The row, dummies included, must be at most 2 mm long. Magic's extraction overflowed its 8 MB stack on rows of 5.2 mm and more (it passed at 4.3 mm), so the limit keeps a wide margin.
* The finger width is limited by latch-up. The pair's only taps are the guard ring that ``pair_in_ring`` draws 0.6 um outside it, and Magic's full rules ask every point of N diffusion to lie within 15 um of a P tap contact (LU.2) and every point of P diffusion within 15 um of an N tap contact (LU.3). A single row is reached from above and below, and each quad row only from its outer side, which gives the two limits in the table. The cells ``pair_abba_wmax`` and ``pair_quad_wmax`` are drawn at these widths and pass DRC in ``signoff run``. You need more fingers, not wider ones, for a larger device.

A sweep of 30 legal sets drawn at seed 20261221 (all four flavours, both patterns, w up to the latch-up limit, l up to 10 um, 4 to 40 fingers, 1 to 4 dummies) was run once outside CI through ``signoff run --only drc,lvs``, and all 30 passed DRC and LVS.

The schematic holds one device per side (W is the total width, nf the finger count) and one device for all the dummies. LVS merges the drawn fingers into these.

Guard ring
----------

``GuardRing`` draws a closed ring of tap around a clear inner box, with licon, li, mcon and metal 1 along it. The contacts stop short of the corners. A ``ptap`` ring is P+ tap in the substrate and its net defaults to ``vss``. An ``ntap`` ring is N+ tap, and an N-well covers the ring and everything inside it, so a PMOS device placed inside sits in that well. The net defaults to ``vdd``. The ring is labelled on metal 1 at its lower left corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``kind``
     - tap type
     - ``ptap`` or ``ntap``
   * - ``inner``
     - clear box inside the ring
     - a ``Rect`` or ``(x0, y0, x1, y1)`` in nm, at least 0.54 um on each side
   * - ``width``
     - ring width
     - 0.41 um to 5 um
   * - ``net``
     - net name
     - letters, digits and underscores

A ring of any legal width is drawn on the grid. Where the width leaves an odd number of grid steps beside the contacts, the contacts sit half a grid step nearer the outer edge (``ptap_ring`` is drawn 0.415 um wide to hold this case).

Cells
-----

``tutbrick/cells.py`` places a pair inside its ring with a 0.6 um gap, and ties the dummy gate pads to the ring in metal 1. ``ring_alone(name, kind, width, height)`` draws a ring on its own around a box given in nm. Every cell that ``all_cells()`` returns is drawn by ``make``, listed in ``signoff/chopamp.toml``, and signed off on its own.

Example
-------

.. code-block:: python

   from tutbrick.primitives.diffpair import DiffPair
   from tutbrick.cells import pair_in_ring

   pair = DiffPair(name="my_pair_dp", flavour="nfet_01v8_lvt", w=5000, l=1000,
                   fingers=24, pattern="quad")
   cell = pair_in_ring("my_pair", pair, "ptap")
   print(cell.schematic())
