Primitives
==========

Each primitive is a Python class in ``tutbrick/primitives/``. You give it its parameters, it checks them against the kit's limits and the limits of its own routing, and it paints its geometry as a list of rectangles on Magic layers. From that list it writes three views: a Magic Tcl script that paints the layout, an xschem symbol, and an xschem schematic of the kit's device symbols. Every written view carries a banner that names its generator. Lengths are given in whole nanometres on the 5 nm grid.

The rules the primitives draw to are named constants in ``tutbrick/tech.py``, each with the name of its rule. ``tests/test_tech.py`` reads the kit's KLayout deck and Magic technology file and checks every constant against them.

Names and refused parameters
----------------------------

Every primitive takes a ``name``, which becomes the name of its Magic cell, its xschem symbol and its subcircuit. That name, a net that you give (the guard ring's ``net``) and every group name must be 1 to 64 ASCII letters, digits and underscores, not starting with a digit, so ``rä``, ``r-a`` and ``9a`` are refused. LVS compares names without case, so two group names of one primitive that differ only in case, such as ``ra`` and ``RA``, are refused as well. A list parameter (the ladder's ``groups`` and ``twins``, the MIM array's ``groups`` and the mirror's ``ratios``) must not be empty.

A refused parameter raises ``ParameterError``. The message names the parameter, quotes the value as you gave it and states the legal form or range. A length is quoted in whole nanometres exactly as given, so ``w=10**30`` is reported as ``w = 1000000000000000000000000000000 nm is out of range``, followed by the legal range in micrometres. A value of the wrong type is quoted with its type, for example ``w = 1e+30 (float)``. ``tests/test_names.py`` holds a case just past each of these limits for every primitive that takes the parameter, and a legal case just inside it.

Pin records
-----------

Every pin that a primitive draws carries a port label on one shape, and you read it as a ``Pin`` record (``tutbrick.primitives.base.Pin``) with the pin's ``name``, its Magic ``layer`` and its ``rect`` in the primitive's own coordinates. ``pin(name)`` returns the record of one pin, and ``pin_records()`` returns the records of every drawn pin in the order of ``pins``. A name that the primitive does not have raises ``PinError`` with the list of its pins. So does a pin that has no shape of its own, such as the bulk pin ``b`` of a pair or of a single MOSFET, whose net the guard ring carries.

.. code-block:: python

   from tutbrick.primitives.tgate import TGate

   switch = TGate(name="my_switch_tg", w_n=1000, w_p=2000, fingers=2)
   print(switch.pin("g"))   # Pin(name='g', layer='metal1', rect=Rect(x0=200, y0=620, x1=1710, y1=1360))
   print([pin.name for pin in switch.pin_records()])   # ['a', 'b', 'g', 'gb', 'vdd', 'vss']

The code that builds cells from primitives is in ``tutbrick/blocks/``: ``assembly.py`` holds the ``Cell`` record, the rings around primitives and ``alone(name, primitive)`` for a primitive on its own, ``chopper.py`` the chopper row, and ``rows.py`` the routed rows of logic gates and the clock generator's row. It finds pins and tracks from the pin records. The chopper row, for example, takes the height of its metal-2 tracks from the transmission gate's ``a`` pin and its clock slots from the ``g`` and ``gb`` straps, and a logic row takes its track levels from the gates' pin columns. Shapes that are not pins stay attributes of the primitive: the dummy ties (``ties``) that a ring runs out to, and the transmission gate's metal-1 ``strips`` and device spans (``nfet_y``, ``pfet_y``) that the chopper lands its outputs on. ``tutbrick/cells.py`` lists the signed-off cells and picks their sizes.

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
     - a ``Rect`` or ``(x0, y0, x1, y1)`` in nm, each corner within 10 mm of the origin, at least 0.54 um on each side, at most 2001.23 um wide and 303.8 um high
   * - ``width``
     - ring width
     - 0.41 um to 5 um
   * - ``net``
     - net name
     - ASCII letters, digits and underscores, not starting with a digit, other than ``gnd`` in any case, which ngspice joins to its ground even as a subcircuit's port

A ring is drawn 0.6 um clear of the primitive inside it, so the box is held to the largest that a legal primitive needs with that gap on both sides. The widest is a pair row at the 2 mm row limit, which is 2000.03 um wide with its bus ends. The tallest is a MIM array of eight rows of 30 um units, 302.6 um high. It was found by drawing every legal list of group counts (5416 lists) with 30 um units, once outside CI. A larger box is refused, and so is a box with a corner more than 10 mm from the origin. Magic printed "Box out of bounds" and wrote an empty top cell for a ring at 1e30 nm, and wrote an empty file near 2^31 nm. ``make`` and ``python3 -m tutbrick draw`` also fail on a GDS whose top cell is missing or draws nothing, since both draw each layout with ``python3 -m tutbrick layout``, which checks it.

A ring of any legal width is drawn on the grid. Where the width leaves an odd number of grid steps beside the contacts, the contacts sit half a grid step nearer the outer edge (``ptap_ring`` is drawn 0.415 um wide to hold this case).

Pair and ring cells
-------------------

``pair_in_ring`` in ``tutbrick/blocks/assembly.py`` places a pair inside its ring with a 0.6 um gap, and ties the dummy gate pads to the ring in metal 1. The ring's kind must tie the devices' bulk, ``ptap`` around nfets and ``ntap`` around pfets, and ``pair_in_ring`` and ``mirror_in_ring`` refuse the other kind, which would put nfets in an N-well or leave pfets without one. ``device_in_ring`` places a single MOSFET in a ring in the same way (see Single MOSFET below). Every cell that ``all_cells()`` in ``tutbrick/cells.py`` returns is drawn by ``make``, listed in ``signoff/chopamp.toml``, and signed off on its own.

Pair example
------------

.. code-block:: python

   from tutbrick.primitives.diffpair import DiffPair
   from tutbrick.blocks.assembly import pair_in_ring

   pair = DiffPair(name="my_pair_dp", flavour="nfet_01v8_lvt", w=5000, l=1000,
                   fingers=24, pattern="quad")
   cell = pair_in_ring("my_pair", pair, "ptap")
   print(cell.schematic())

To draw such a cell to a GDS, an xschem symbol and a netlist, you give it to ``tutbrick.draw(cell, folder)``, or return it from a function of your own and run ``python3 -m tutbrick draw MODULE:FUNCTION --out DIR``. The quick start in the README shows both.

Single MOSFET
-------------

``Mosfet`` draws one nfet or pfet of one or more fingers in a single row. The contact strips alternate source and drain from the left, source first, so an even finger count has the source at both ends. Every gate runs down to one poly bar below the row, which carries a contact, li and a metal-1 strap along its length. Where the gates span less than 0.36 um, the bar is drawn 0.36 um long, so that the strap meets the metal-1 minimum area. A metal-1 strip rises from every contact to a via1 on its net's metal-2 track. Both tracks run over the row, the drain track lower and the source track above it.

The device has no tap and no well of its own. It is meant to sit inside a guard ring, which ties its bulk and, for a pfet, holds the N-well it sits in.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
     - Where
   * - ``d``
     - drain
     - metal-2 track over the row, from 10 nm above its lower edge
   * - ``g``
     - gate
     - metal-1 strap on the bar below the row
   * - ``s``
     - source
     - metal-2 track above the drain track
   * - ``b``
     - bulk
     - none (the guard ring around the device ties it)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``flavour``
     - device
     - ``nfet_01v8`` (default), ``nfet_01v8_lvt``, ``pfet_01v8``, ``pfet_01v8_lvt``
   * - ``w``
     - width of one finger
     - 0.42 um to 27.65 um (latch-up, see below)
   * - ``l``
     - gate length
     - the flavour's minimum (the default), 0.15 um or 0.35 um for ``pfet_01v8_lvt``, to 100 um
   * - ``fingers``
     - finger count
     - 1 to 400

A refused parameter raises ``ParameterError`` with the parameter's name, the value as you gave it and its legal range. ``name`` must be a cell name of letters, digits and underscores. Two limits depend on more than one parameter:

* The row must be at most 2 mm long, for the same reason as the pair's rows.
* The finger width is limited by latch-up. The device's only taps are the ring that ``device_in_ring`` draws 0.6 um outside it. The row is reached from both long sides of the ring, across the gate bar, whose outer edge is 0.61 um below the row, and across the 0.13 um gate endcaps above, which gives 27.65 um in a ring of the smallest width (``w_max()``). A wider ring sets its contacts further out, so ``device_in_ring`` refuses a ``ring_width`` for which the finger is wider than ``w_max(ring_width)``, and names the widest ring that the device allows. A finger of 27.65 um allows only the narrowest ring, 0.41 um. ``ring_width`` itself must lie between 0.41 um and 5 um.

The schematic holds one device ``M1`` with W the total width and nf the finger count. LVS merges the drawn fingers into it.

Twelve devices were drawn in their rings and run once outside CI through ``signoff run --only drc,lvs,pex``, and all twelve passed. They were 24 fingers of 1 um at the widest finger, an nfet and a pfet in rings 0.41 um wide and an nfet of 27.64 um in a ring 0.415 um wide, the smallest ``nfet_01v8_lvt``, ``pfet_01v8`` and ``pfet_01v8_lvt`` devices, and six random legal sets at seed 20261221 (all four flavours, 10 to 33 fingers, l from 1.245 um to 9.795 um). The same 24 fingers at 27.65 um in a ring 0.415 um wide, 5 nm past that ring's reach, failed LU.2 as an nfet and LU.3 as a pfet in ``signoff run --only drc``, at the height where both long sides are equally far.

Device cells
~~~~~~~~~~~~

``device_in_ring(name, device, ring_width=410)`` places a MOSFET inside a guard ring of its polarity with a 0.6 um gap: a ``ptap`` ring on ``vss`` around an nfet, and an ``ntap`` ring on ``vdd`` around a pfet. The bulk pin ``b`` joins the ring's net, so the cell's pins are ``d``, ``g``, ``s`` and the ring's net, and LVS holds the ring as the device's bulk connection.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Ring
   * - ``ptap_ring``
     - ``nfet_01v8``, one finger of 0.42 um x 0.15 um, the smallest legal device
     - ``ptap`` on ``vss``, 0.415 um wide (an odd number of grid steps)
   * - ``ntap_ring``
     - ``pfet_01v8_lvt``, three fingers of 1 um x 0.35 um
     - ``ntap`` on ``vdd``, 0.41 um wide

Both cells pass DRC, LVS and PEX in ``signoff run signoff/chopamp.toml --only drc,lvs,pex``, and the layout check finds each ring closed on tap, li and metal 1 around the device's gate and channels.

Example
~~~~~~~

.. code-block:: python

   from tutbrick.primitives.mosfet import Mosfet
   from tutbrick.blocks.assembly import device_in_ring

   tail = Mosfet(name="my_tail_fet", flavour="nfet_01v8", w=5000, l=1000, fingers=4)
   cell = device_in_ring("my_tail", tail)
   print(cell.pins)         # ('d', 'g', 's', 'vss')
   print(tail.devices())    # [('M1', 'nfet_01v8', 'd', 'g', 's', 'b', 20000, 1000, 4)]

Cascoded current mirror
-----------------------

``Mirror`` draws a cascoded current mirror with one reference branch and one or more output branches. Each branch is a mirror device in series with its cascode device, and the branches are sized in whole units by ``ratios``. For example, ``ratios=(1, 2, 4)`` gives the reference one unit, ``out1`` two units and ``out2`` four units.

A unit is two fingers around one drain on a diffusion island of its own. The cascode's source is its branch's internal node, so no two branches may share a diffusion strip, and the mirror row is built the same way so that every unit in both rows sees the same surroundings. The mirror units lie in a lower row and the cascode units in an upper row. Each cascode unit sits directly above the mirror unit it is joined to, at one pitch for both rows. The order of the units is a palindrome, so every branch's gate area has its centroid at the middle of its row, exactly, in both rows.

A palindrome has room for only one branch with an odd number of units. When more than one ratio is odd, as in ``(1, 1)`` or ``(1, 3)``, every ratio step is drawn as two units, and the schematic and the finger counts double with it. ``step_units(ratios)`` tells you which case applies. A dummy island of ``dummies`` fingers closes each end of both rows at the same spacing as the units. Dummy gates and dummy diffusion are on the bulk pin ``b``, so the dummies are off.

The gate bar ``gm`` runs below the mirror row in poly, strapped with li and metal 1 along its length. The rail is a metal-2 bus over the mirror row. Between the rows, each unit has a metal-1 plate that joins its mirror drain to its two cascode sources, and one metal-2 track per branch joins the plates of that branch. The cascode gate bar ``gc`` runs above the cascode row in poly and li. It has a metal-1 strap only at its two ends, because every cascode drain crosses the bar in metal 1 on the way to its branch's metal-2 track above the row.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
     - Where
   * - ``iref``
     - drain of the reference cascode, where the reference current enters
     - metal-2 track above the cascode row
   * - ``out1`` to ``outN``
     - drain of each output cascode
     - metal-2 tracks above the cascode row
   * - ``gm``
     - mirror gates
     - metal 1 on the bar below the mirror row
   * - ``gc``
     - cascode gates
     - metal-1 strap at the right end of the bar above the cascode row
   * - ``rail``
     - mirror sources
     - metal-2 bus over the mirror row
   * - ``b``
     - bulk and dummies
     - metal 1 on the left dummy bar of the cascode row

Each branch's internal node (mirror drain and cascode source) carries a plain label, not a port, on one of its metal-1 plates: ``iref_x``, ``out1_x`` and so on. The layout check finds each branch's mirror and cascode devices together by these labels, and the cascodes alone by the outputs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``flavour``
     - device
     - ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8``, ``pfet_01v8_lvt``
   * - ``w_mirror``, ``w_cascode``
     - width of one finger
     - 0.42 um to 13.585 um (latch-up, see below)
   * - ``l_mirror``, ``l_cascode``
     - gate length
     - the flavour's minimum (0.15 um, or 0.35 um for ``pfet_01v8_lvt``) to 100 um
   * - ``ratios``
     - units of each branch, the reference first
     - a tuple of 2 to 8 ints (one reference and 1 to 7 outputs), each from 1 to 16
   * - ``dummies``
     - dummy fingers at each row end
     - 1 to 4

A refused parameter raises ``ParameterError`` with the parameter's name, the value as you gave it and its legal range. A bad entry of ``ratios`` is named by its index, for example ``ratios[1] = 2.0 (float)``. Two limits depend on more than one parameter:

* The row, dummies included, must be at most 2 mm long, for the same reason as the pair's rows. The unit pitch follows the longer of the two gate lengths, so many units with long gates are refused.
* The finger width is limited by latch-up. The mirror's only taps are the guard ring that ``mirror_in_ring`` draws 0.6 um outside it. Each row must be reached from its own side of the ring within 15 um (LU.2 for N diffusion, LU.3 for P diffusion), which gives 13.585 um for either row. A mirror drawn in its ring at this width passed Magic's DRC, and the same mirror 50 nm wider failed LU.2 as an nfet and LU.3 as a pfet.

The schematic holds one mirror device ``MM_<branch>`` and one cascode device ``MC_<branch>`` per branch, with W the total width and nf the finger count, and one device for the dummies of each row. LVS merges the drawn fingers into these.

Mirror cells
~~~~~~~~~~~~

``mirror_in_ring(name, mirror, kind)`` places a mirror inside a guard ring with a 0.6 um gap. The dummy bars are tied to the ring in metal 1, and the rail bus runs out in metal 2 to both sides of the ring, so ``rail`` and ``b`` both join the ring's net.

.. list-table::
   :header-rows: 1

   * - Cell
     - Mirror
     - Pins
   * - ``mirror``
     - the OTA's bias mirror at the size of the ``[ota.bias_mirror]`` table of ``design/chopamp.toml``, ``nfet_01v8`` in a ``ptap`` ring: ratios (2, 2, 1), so 10 uA into ``iref`` gives 10 uA at ``out1`` and 5 uA at ``out2``, mirror fingers 1 um x 2 um and cascode fingers 2 um x 0.5 um, two fingers a unit, one dummy at each row end
     - ``iref``, ``out1``, ``out2``, ``gm``, ``gc``, ``vss``
   * - ``mirror_min``
     - the smallest legal sizes, ``pfet_01v8`` in an ``ntap`` ring, 0.42 um / 0.15 um for both devices, ratios (1, 1), one dummy
     - ``iref``, ``out1``, ``gm``, ``gc``, ``vdd``

Both cells pass DRC, LVS and PEX in ``signoff run signoff/chopamp.toml``, which ``make test`` runs. A further 15 sets were drawn in their rings and run once outside CI through ``signoff run --only drc,lvs,pex``, and all 15 passed: 12 random legal sets at seed 20261221 (``nfet_01v8``, ``nfet_01v8_lvt`` and ``pfet_01v8_lvt``, 2 to 5 branches with ratios up to 8, l up to 10 um, 1 to 4 dummies), both widths at 13.585 um with 0.15 um gates and four dummies, a ``pfet_01v8_lvt`` mirror with ratios (3, 1, 4, 1, 5), and eight branches.

Example
~~~~~~~

.. code-block:: python

   from tutbrick.primitives.mirror import Mirror
   from tutbrick.blocks.assembly import mirror_in_ring

   bias = Mirror(name="my_mirror_cm", flavour="nfet_01v8", w_mirror=2200, l_mirror=2000,
                 w_cascode=900, l_cascode=1000, ratios=(1, 2, 4))
   cell = mirror_in_ring("my_mirror", bias, "ptap")
   print(bias.order)   # [2, 1, 2, 0, 2, 1, 2]
   print(cell.pins)    # ('iref', 'out1', 'out2', 'gm', 'gc', 'vss')

Resistor ladder
---------------

``Ladder`` draws named groups of ``res_high_po`` units in one row. Every unit has the same width and body length, so the units match. A group is one string of units in series, or several equal strings in parallel, so that a group can hold an even number of units and still equal a single unit (two strings of two). You pair the groups as twins, and twins share a centroid.

Each unit is a body of P+ poly (Magic's ``xhrpoly``) between its own two contact heads (``xpolycontact``). Magic cuts the licon slots in the heads and writes the poly, POLYRES, RPM, NPC and PSDM layers. The bodies run vertically at the 0.21 um spacing that the kit allows between precision resistors. Every head is covered in li and metal 1, and no head is shared between units. A metal-1 strap that you draw across the two heads of one unit therefore shorts that unit and no other. The series links run on metal-2 tracks above and below the row, reached through metal 1 that rises from each head. Above a 5.73 um head that metal narrows to 2.99 um, centred on the unit. Metal 1 that rose at full width past the second track would be wide metal, which needs 0.28 um to the next head (met1.3b), and the heads stand only 0.21 um apart. In a group of several strings, one metal-2 track joins the first ends of all strings into the group's ``p`` end, and another joins their last ends into its ``m`` end. Each string keeps its own internal nodes.

The row is a mirror image about its centre. Twins with equal even counts alternate on both halves, so each group's centroid lies at the centre of the row, and every even group shares that centroid exactly, whatever its strings. The first pair in ``twins`` is innermost. A group's units are cut into strings from the left end of the row. With an even number of strings, the strings of the right half run from the row's end inward and mirror those of the left half. Each link takes the same track as its mirror image, so a ladder whose groups each have one string or an even number of strings is drawn as its own mirror image, wiring included. With an odd number of strings above one, the joins of a group's two ends are each other's mirror images and overlap, so they take two tracks and the wiring is not mirrored. Two separate equal bodies never share a centre, so a pair of twins of one unit each cannot share a centroid. Such a pair is placed side by side at the centre of the row, one pitch apart, and only one such pair is accepted. Dummy units close both ends of the row with both heads on the body pin ``b``, and LVS drops them as shorted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``w``
     - body width, which selects the model
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um (``sky130_fd_pr__res_high_po_0p35`` to ``_5p73``)
   * - ``l``
     - body length between the heads
     - 0.35 um to 100 um in 5 nm steps
   * - ``groups``
     - ``(name, count)`` or ``(name, count, strings)``, one for each group. Two items mean one string
     - names of ASCII letters, digits and underscores, each used once; counts of 1 or an even number from 2 to 128; strings from 1 to the group's count that divide it
   * - ``twins``
     - ``(name, name)`` pairs of groups
     - every group in exactly one pair, twins of equal count and equal strings, at most one pair of one unit each
   * - ``dummies``
     - dummy units at each row end
     - 1 to 4

The shortest body is 0.35 um, the minimum width of ``xhrpoly`` in Magic's rules. The kit's own minimum of 0.5 um applies to the model's L, which is 0.16 um longer than the body. An array holds at most 256 units, dummies included. The largest array that was tried, 256 units of 5.73 um by 100 um, passed DRC, LVS and PEX in a ``signoff run --only drc,lvs,pex`` of that one array, run once outside CI. ``ladder``, ``ladder_min`` and ``ladder_wide`` (that set at 5.73 um) pass DRC, LVS and PEX in ``signoff run signoff/chopamp.toml``, which ``make test`` runs. ``scripts/ladder_sweep.py`` draws thirteen ladders in their rings: the smallest failing set of the size sweep (two strings of four units a twin) and one string each of 2, 2, 4, 4, 8 and 8 units at every legal width, a set whose links take twelve metal-2 tracks a side at 0.35 um and at 5.73 um, and odd strings beside a pair of one unit at 5.73 um. All thirteen passed ``signoff run tests/cases/ladder_sweep.toml --only drc,lvs``, run once outside CI. Before the neck, the 5.73 um cells of that sweep failed m1.3ab in KLayout and met1.3b in Magic.

A refused parameter raises ``ParameterError`` with the parameter's name, the value as you gave it and its legal range. ``w`` and ``l`` must be ``int`` nanometres and counts and strings must be ``int``, so ``1410.0``, ``"2"`` or ``True`` are refused with their type named. A group of four units accepts 1, 2 or 4 strings, and a group of six accepts 1, 2, 3 or 6. Two group names that differ only in case are refused, and so is the group name ``dummy`` in any case, because the dummy units' devices are named ``R_dummy_1``, ``R_dummy_2`` and so on.

Magic extracts a unit's length as the body plus 0.16 um, which is the distance between the licon slots in the two heads. The schematic therefore gives every unit ``L = l + 0.16 um``. With ``L = l``, LVS of ``ladder_min`` fails on the size.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
   * - ``{group}_p``
     - first end of the group, on the metal 1 of the first string's first unit, upper head
   * - ``{group}_m``
     - last end of the group, on the metal 1 of the last string's last unit, free head
   * - ``b``
     - body: the substrate under the resistors, and the dummy heads

The schematic holds one device for each unit, with the series nodes named ``{group}_n1``, ``{group}_n2`` and so on, and one device for each dummy with all three pins on ``b``. In a group of several strings the nodes of string 1 are ``{group}_s1_n1``, ``{group}_s1_n2`` and so on, and the devices are numbered ``R_{group}_1`` to ``R_{group}_{count}`` string by string.

Sign-off's LVS merges series resistors and parallel devices before it compares sizes, so a matching LVS does not show how many units a group holds. ``signoff extract signoff/chopamp.toml ladder`` writes the extracted netlist (``build/extracted/ladder.spice``), which lists every unit as a ``res_high_po`` device of its own.

Ladder cells
~~~~~~~~~~~~

``ladder_in_ring(name, ladder)`` places a ladder in a ``ptap`` guard ring 0.6 um outside it, and ties the dummy heads to the ring in metal 1. The ring's net ``vss`` is the body, so the cell's pins are the group ends and ``vss``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Groups
     - Dummies
   * - ``ladder``
     - 1.41 um by 42.19 um, 10 kOhm at tt and 27 C
     - ``rin_a`` and ``rin_b`` of four units as two strings of two, ``rf_a`` and ``rf_b`` of ten units in series
     - 2 at each end
   * - ``ladder_min``
     - 0.35 um by 0.35 um
     - ``ra`` and ``rb`` of one unit
     - 1 at each end
   * - ``ladder_wide``
     - 5.73 um by 1 um
     - ``ra`` and ``rb`` of four units as two strings of two
     - 1 at each end

The row of ``ladder`` is two dummies, rf_a and rf_b alternating five times, then rin_a and rin_b alternating twice, and the mirror image of all that. The unit width of ``ladder`` is provisional until the sizing code sets it. Its body length comes from an ngspice operating point of the kit's model at tt and 27 C. ``tests/test_ladder.py`` compares that operating point with the value from the model's sheet and end resistance, and checks in ngspice that the four units of rin_a read the value of one unit.

Example
~~~~~~~

.. code-block:: python

   from tutbrick.primitives.ladder import Ladder
   from tutbrick.blocks.assembly import ladder_in_ring

   ladder = Ladder(name="my_ladder_units", w=1410, l=42190,
                   groups=(("rin_a", 4, 2), ("rin_b", 4, 2), ("rf_a", 10), ("rf_b", 10)),
                   twins=(("rin_a", "rin_b"), ("rf_a", "rf_b")), dummies=2)
   cell = ladder_in_ring("my_ladder", ladder)
   print(ladder.string_columns("rin_a"))   # [[12, 14], [19, 17]]
   print(cell.schematic())

MIM capacitor array
-------------------

``MimCap`` draws matched ``cap_mim_m3_1`` units of one size in named groups. Each unit is a capm rectangle on its own metal-3 bottom plate. The top plate is contacted over nearly its whole area through mimcc to a metal-4 plate of the same size. Groups come in twin pairs, in the order you give them: the first and second group are twins, the third and fourth, and so on.

The units form one full array, as square as the unit count allows. Array positions that are mirror images about the centre are given out in pairs and in turn, so the groups interleave. A group of two units or more always gets both positions of a pair, so its centroid is the centre of the array, and twins share it exactly. For two groups of four this is a checkerboard, AB over BA. Twins of one unit each cannot share a centroid, so they take the two positions of one pair and sit opposite each other about the centre.

Every unit has a stub in metal 4 from its top plate and a stub in metal 2 from a row of via2 cuts beside its capm. These stubs run into the channels between rows and then right, as tracks, to one metal-3 trunk per pin beside the array. The first twin of each pair takes its top plate up and its bottom plate down, and the second twin does the opposite. As a result, each channel carries a band of one twin's tracks next to a band of the other's, rather than alternating tracks. The MIM sits on field oxide and has no substrate device, so it needs no guard ring.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``w``
     - capm width of one unit, along x
     - 2 um to 30 um
   * - ``l``
     - capm length of one unit, along y
     - 2 um to 30 um
   * - ``groups``
     - group names and unit counts, in twin pairs
     - a dict, or ``(name, count)`` pairs, with 2 to 8 groups
   * - ``model``
     - device
     - ``cap_mim_m3_1``

Group names are 1 to 16 lower-case ASCII letters, digits and underscores, starting with a letter, and each name is used once. A count is 1, or an even number from 2 to 32. Twins have equal counts, and the array holds at most 64 units in all. The unit limits are those of the kit's device table for ``cap_mim_m3_1`` in Magic (``sky130A.tcl``), which lie inside the 1 um minimum width of capm.1. A refused parameter raises ``ParameterError``, which names the parameter, shows the value you gave (with its type if the type is wrong) and states the legal range. A model other than ``cap_mim_m3_1``, such as ``nokit_cap_mim``, is refused in the same way.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
     - Label
   * - ``GROUP_top``
     - top plates of the group (the kit symbol's c0, capm)
     - metal 4, on the track end over its trunk
   * - ``GROUP_bot``
     - bottom plates of the group (c1, metal 3)
     - metal 3, on its trunk

The schematic holds one ``cap_mim_m3_1`` instance per unit, with the top plate first and no ``m``. Magic reports w along x and l along y, as the schematic does. LVS compares the area of each MIM, so it would also accept w and l exchanged. The rules are constants in ``tutbrick/tech.py`` (capm.1, capm.2a, capm.2b, capm.3, capm.4, capm.8, capm.11, via3.1 to via3.5, m4.1 to m4.5ab). Every plate stays 1.34 um from any other capm (capm.11 in Magic's rules), which also keeps the 1.2 um between bottom plates (capm.2b).

Example
~~~~~~~

.. code-block:: python

   from tutbrick.primitives.mimcap import MimCap
   from tutbrick.blocks.assembly import alone

   caps = MimCap(name="my_caps_mc", w=11000, l=11000, groups={"ca": 4, "cb": 4})
   cell = alone("my_caps", caps)
   print(caps.plan)  # [['ca', 'cb', 'ca', 'cb'], ['cb', 'ca', 'cb', 'ca']]

Capacitor cells
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Capacitance per group at tt
   * - ``mimcap``
     - ``ca`` and ``cb``, four 13.33 um x 13.33 um units each, AB over BA, at the size of the ``[ota.cc]`` table of ``design/chopamp.toml``
     - 1.457 pF
   * - ``mimcap_min``
     - ``ca`` and ``cb``, one 2 um x 2 um unit each
     - 9.302 fF

For ``mimcap``, the capacitance is the model's tt value (camimc 2.00 fF/um², cpmimc 0.19 fF/um, m3_dw -0.025 um), 364.16 fF for each 13.33 um unit and 1456.63 fF for each group. ``tests/test_mimcap.py`` runs an AC analysis at 1 MHz in ngspice 45, in batch with one thread, on the kit's ``sky130.lib.spice`` section ``tt``, on the cell's units and on an 8 um x 20 um unit, and fails if ngspice is missing. Its run of 2026-12-23 read 1456.63 fF for ``ca`` and for ``cb``, the hand value. It holds each of the cell's groups to the hand value of four 13.33 um units within 2 %. The hand value of 249.24 fF a unit and the ngspice figure of 996.97 fF a group are for 11 um x 11 um units, not for the ``mimcap`` cell. An ngspice run of the same kind on one 2 um x 2 um unit gave 9.302 fF, which is also the hand value. That run is not part of the tests.

Both cells pass DRC, LVS and PEX in ``signoff run signoff/chopamp.toml``, which ``make test`` runs. The extracted netlist of ``mimcap`` (parasitics ``"c"``) holds 160 fF of wiring capacitance. About 45 fF of that lies between each group's top and bottom, because Magic counts the metal 4 over metal 3 across each capm and does not treat the capm as a shield between them. About 18 fF lies from each bottom to the substrate. Between the twins, the coupling is 10 fF from top to top and 8.4 fF from bottom to bottom.

Beyond the two cells, five more sets were signed off once with ``--only drc,lvs,pex`` and passed. They are not kept as cells, and no other sets were run through signoff:

* 3.005 um x 4 um units in groups of 2, 2, 1 and 1.
* Two 30 um units.
* 2 um x 9.995 um units in groups of 6, 6, 2 and 2.
* 64 units of 2 um.
* Eight single units of 2.5 um x 2 um.

The unit tests draw 60 random legal sets at a fixed seed. For each set, they check the grid, capm.3, capm.4, capm.8, capm.11 and the spacing between plates on the painted rectangles.

Transmission gate
-----------------

``TGate`` draws an nfet and a pfet in parallel between the two switched nodes ``a`` and ``b``. You drive the nfet gate with ``g`` and the pfet gate with ``gb``. The gate is drawn as a small tapped cell, so you can abut gates side by side into a row.

The ``vss`` rail runs in metal 1 along the bottom edge, over a P tap strip. The ``vdd`` rail runs in metal 1 along the top edge, over an N tap strip. Both rails are 0.48 um wide and reach both sides of the cell, and the N-well reaches both sides too, so abutted cells share their rails and their well. The nfet sits above the ``vss`` rail and the pfet below the ``vdd`` rail, each with its gate bar between the device and its rail. Metal-1 strips run from the nfet's contacts up to the pfet's contacts, alternately ``a`` and ``b``, so both devices share the metal of each switched node. Between the two devices, one metal-2 track joins the ``a`` strips and another joins the ``b`` strips.

The gate straps are metal-1 bars 0.74 um tall, which is room for two metal-2 tracks. A row of gates can therefore run two clock tracks over each strap, and each gate takes its phase through a via1 in one of the two slots. ``slots(switch, "g", track)`` and ``slots(switch, "gb", track)`` in ``tutbrick.blocks.chopper`` give the heights of these slots for tracks ``track`` high, the one nearer the rail first, from the straps' pin records.

When the two gate lengths differ, both devices use the same strip pitch, set by the longer gate, and the shorter gates sit centred between the strips.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``name``
     - cell name of the primitive
     - ASCII letters, digits and underscores, not starting with a digit
   * - ``flavour``
     - device pair, ``nfet_<flavour>`` and ``pfet_<flavour>``
     - ``01v8_lvt`` (default) or ``01v8``
   * - ``w_n``, ``w_p``
     - finger width of the nfet and of the pfet
     - 0.42 um to 13.825 um (latch-up, see below)
   * - ``l_n``
     - nfet gate length
     - 0.15 um to 100 um, default 0.15 um
   * - ``l_p``
     - pfet gate length
     - the flavour's minimum to 100 um: 0.35 um for ``01v8_lvt`` and 0.15 um for ``01v8``, which are also the defaults
   * - ``fingers``
     - fingers of each device, the same for both
     - 1 to 16

A refused parameter raises ``ParameterError``. The message names the parameter, shows the value as you gave it and states the legal range. Lengths must be ``int`` nanometres on the 5 nm grid, and ``fingers`` must be an ``int``, so ``1000.0``, ``"2"`` or ``True`` are refused with their type named. A flavour such as ``nokit`` is refused with the list of legal flavours.

The finger width is limited by latch-up. Each device is reached only from the tap contact under its own rail, across the gate strap, and Magic's full rules ask every point of N diffusion to lie within 15 um of a P tap contact (LU.2) and every point of P diffusion within 15 um of an N tap contact (LU.3). This gives 13.825 um for either device. A gate drawn with both devices at 13.825 um passed Magic's DRC, and the same gate 50 nm wider failed LU.2 for the nfet and LU.3 for the pfet. That check was run once outside CI.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
     - Label
   * - ``a``
     - first switched node
     - metal 2, on the lower track between the devices
   * - ``b``
     - second switched node
     - metal 2, on the upper track between the devices
   * - ``g``
     - nfet gate
     - metal 1, on the strap above the ``vss`` rail
   * - ``gb``
     - pfet gate
     - metal 1, on the strap below the ``vdd`` rail
   * - ``vdd``
     - pfet bulk, N tap and N-well
     - metal 1, on the top rail
   * - ``vss``
     - nfet bulk and P tap
     - metal 1, on the bottom rail

The schematic holds two devices, ``MN`` (drain ``a``, gate ``g``, source ``b``, bulk ``vss``) and ``MP`` (drain ``a``, gate ``gb``, source ``b``, bulk ``vdd``). W is the total width of all fingers and nf the finger count. A cell is 0.65 um plus one pitch (the longer gate plus 0.28 um) for each finger wide, and 3.74 um plus ``w_n`` plus ``w_p`` tall.

Transmission gate cells
~~~~~~~~~~~~~~~~~~~~~~~

``alone(name, switch)`` in ``tutbrick.blocks.assembly`` places a gate on its own, with its pins as the cell's pins. ``chopper_row(name, switch)`` in ``tutbrick.blocks.chopper`` draws four copies of one gate as the chopper.

.. list-table::
   :header-rows: 1

   * - Cell
     - Gate
     - Pins
   * - ``tgate``
     - a one-finger trial of the gate: ``01v8_lvt``, nfet 1 um / 0.15 um, pfet 2 um / 0.35 um. It is not the chopper's switch, which needs two fingers or more.
     - ``a``, ``b``, ``g``, ``gb``, ``vdd``, ``vss``
   * - ``tgate_min``
     - the smallest legal size: ``01v8``, both devices 0.42 um / 0.15 um, one finger
     - ``a``, ``b``, ``g``, ``gb``, ``vdd``, ``vss``
   * - ``chopper``
     - four gates of ``01v8_lvt``, nfet 3.75 um / 0.15 um and pfet 2.5 um / 0.35 um per finger, two fingers each, sized for the on-resistance row at ss, 1.6 V and -40 C (``doc/chopamp.rst``)
     - ``ia``, ``ib``, ``oa``, ``ob``, ``ph1``, ``ph1b``, ``ph2``, ``ph2b``, ``vdd``, ``vss``

In the chopper, S1 joins ``ia`` and ``oa`` and S2 joins ``ib`` and ``ob``, both closed by ``ph1`` at ``g`` and ``ph1b`` at ``gb``. S3 joins ``ia`` and ``ob`` and S4 joins ``ib`` and ``oa``, both closed by ``ph2`` and ``ph2b``. The gates abut in one row in the order S1 S3 S4 S2, and the right pair is the mirror image of the left pair. The ``a`` tracks of each half join into ``ia`` and ``ib``. The four clock tracks run in metal 2 across the whole row over the gate straps, ``ph1`` and ``ph1b`` in the slots nearer the rails. The outputs run in metal 2 on two tracks over the pfets, and they swap tracks at the centre of the row, where ``ob`` steps down in metal 2 and ``oa`` steps over it in metal 3. As a result, each output runs the same distance along the row and changes track once, and the two outputs are mirror images except for that crossing. The schematic instantiates the gate's symbol four times, without ``m``.

``chopper_row`` needs ``w_p`` of at least 1.02 um for the two output tracks, and at least two fingers, because the outputs land only on ``b`` strips clear of the crossing. It refuses other gates with ``ParameterError``.

``tgate``, ``tgate_min`` and ``chopper`` are listed in ``signoff/chopamp.toml``, so every ``signoff run`` holds them to DRC, LVS and PEX. Seven more sets were run once through the same checks outside CI, and all seven passed. They were both devices at 13.825 um (``01v8`` with one finger, ``01v8_lvt`` with four), 16 fingers with a 0.355 um pfet, a 1.005 um nfet longer than its pfet, a 20 um nfet, and choppers of ``01v8`` gates with four fingers and pfets of 1.02 um and of ``01v8_lvt`` gates with three fingers.

``design/symmetry.toml`` lists the chopper's twin nets, ``ia`` with ``ib`` and ``oa`` with ``ob``, for the symmetry check that ``make test`` runs on the extracted cell. In the extracted chopper, ``ia`` and ``ib`` match within 0.32 % against every other net. ``oa`` and ``ob`` match within 0.011 fF, except against ``vss``. ``oa`` has 0.092 fF to ``vss`` and ``ob`` has 0.012 fF, because only ``oa`` climbs to metal 3 at the crossing. The symmetry list keeps that couple as a known miss with this reason. Against the 0.6 pF of the OTA input that the outputs drive, 0.080 fF is about 0.01 %. An uncrossed layout, with ``oa`` and ``ob`` each on one track, was also extracted. Its coupling to ``vss`` differed by 0.007 fF only, but ``oa`` and ``ob`` differed by 0.10 fF against ``ph2b``, and ``ia``-``oa`` and ``ib``-``ob`` differed by 2.4 %.

Example
~~~~~~~

.. code-block:: python

   from tutbrick.primitives.tgate import TGate
   from tutbrick.blocks.assembly import alone

   switch = TGate(name="my_switch_tg", w_n=1000, w_p=2000, fingers=2)
   cell = alone("my_switch", switch)
   print(switch.l_n, switch.l_p)         # 150 350
   print(switch.width, switch.height)    # 1910 6740

Logic gates
-----------

``Logic`` draws an inverter or a two-input NAND as a cell that you can abut with other logic cells into a row. Each device is one finger of ``nfet_<flavour>`` or ``pfet_<flavour>``. The gates run vertically, so the gate length sets the cell's width, and a long-gate inverter makes a compact delay element.

Every cell has the same frame, whatever its sizes:

* The cell is 8.18 um high (``HEIGHT``), and its width is a whole number of 0.46 um pitches (``PITCH``).
* The vss rail is 0.56 um of metal 1 along the bottom edge, over a ptap strip that touches the edge. The vdd rail is 0.56 um of metal 1 along the top edge, over an ntap strip that stops 0.18 um short of the top and side edges.
* The n-well covers the cell's full width, from 3.08 um up to the top edge.
* Tap contacts sit on every inner pitch line of both strips, so each cell ties its own bulks and no row needs tap cells.

You can therefore place any cells side by side, either way round, and the rails and wells run through. You can also flip a row upside down so that it shares a rail with the row beside it. The nfet grows down from 2.7 um and the pfet up from 3.32 um, so a narrow device leaves its cell's frame as it is.

The pins ``a``, ``b`` and ``y`` are metal-1 columns that run from 0.7 um to 7.48 um, and each takes a via1 at any height. You can therefore run metal-2 tracks across the cell at any of 17 levels and drop onto any pin from the track you choose. In the NAND2 the two nfets are in series, ``a`` drives the nfet next to the output and ``b`` the nfet next to vss, and the two pfets are in parallel. The ``b`` column is on the left, ``y`` in the middle and ``a`` on the right.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
     - Where
   * - ``a``
     - input, the only one of the inverter
     - metal-1 column, on the left of the inverter and on the right of the NAND2
   * - ``b``
     - second input of the NAND2
     - metal-1 column on the left
   * - ``y``
     - output, the drains
     - metal-1 column over the drains
   * - ``vdd``
     - pfet sources and n-well
     - metal-1 rail along the top edge
   * - ``vss``
     - nfet sources and substrate
     - metal-1 rail along the bottom edge

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Legal values
   * - ``gate``
     - the logic function
     - ``inv`` (default) or ``nand2``
   * - ``flavour``
     - device family, giving ``nfet_<flavour>`` and ``pfet_<flavour>``
     - ``01v8`` (default) or ``01v8_lvt``
   * - ``w_n``
     - nfet width, one finger
     - 0.42 um to 2 um
   * - ``w_p``
     - pfet width, one finger
     - 0.42 um to 4 um
   * - ``l_n``
     - nfet gate length
     - 0.15 um (the default) to 8 um
   * - ``l_p``
     - pfet gate length
     - the pfet's minimum (the default), 0.15 um or 0.35 um for ``01v8_lvt``, to 8 um

All lengths are whole nanometres on the 5 nm grid. A refused parameter raises ``ParameterError`` with the parameter's name, the value as you gave it and its legal range, for example ``w_p = 4500 nm is out of range; legal: 0.420 um to 4.000 um in 5 nm steps in a cell 8.180 um high, one finger``. The widths are limited by the fixed cell height. The taps need no further limit, because every diffusion point lies within a few micrometres of a tap contact, far inside the 15 um of LU.2 and LU.3.

The schematic holds ``MN`` and ``MP`` for the inverter. For the NAND2 it holds ``MNA``, ``MNB``, ``MPA`` and ``MPB``, with the nfets joined at an internal node ``stack``.

Rows and cells
~~~~~~~~~~~~~~

``logic_row(placements)`` in ``tutbrick.blocks.rows`` abuts gates from left to right. Each placement is ``(instance, gate, nets, flipped)``, where ``nets`` maps the gate's pins to the row's nets and ``flipped`` mirrors the gate left for right. ``routed_row(name, pins, placements, pairs=())`` does the same and then joins each signal net on one metal-2 track, with a via1 onto each of its pin columns. A net takes the free track level nearest the middle of the cell. If you name twin nets in ``pairs``, each pair shares the middle level, or else sits on two levels at the same distance above and below it. A row that you draw as two mirrored halves then gets mirrored wiring too.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Pins
   * - ``logic_inv``
     - one inverter, ``01v8``, w_n 0.65 um, w_p 1.3 um, minimum gate lengths
     - ``a``, ``y``, ``vdd``, ``vss``
   * - ``logic_nand2``
     - one NAND2, ``01v8``, w_n 0.84 um, w_p 1 um, minimum gate lengths
     - ``a``, ``b``, ``y``, ``vdd``, ``vss``
   * - ``clkgen``
     - the non-overlapping clock generator, eleven gates in one routed row (see ``doc/chopamp.rst``)
     - ``clk``, ``ph1``, ``ph1b``, ``ph2``, ``ph2b``, ``vdd``, ``vss``

In ``clkgen`` the phase 1 half runs leftward from the input inverter and is mirrored, and the phase 2 half runs rightward. The two halves are mirror images about the input inverter, which the circuit has on the phase 1 side only. The twin nets of the two halves run on mirrored tracks. The feedback nets ``ph1b`` and ``ph2b`` cross the middle, so they sit one level below and one level above the middle level, and ``clkb`` and ``clk`` sit two levels out. The ports are labelled on their metal-2 tracks, and ``vdd`` and ``vss`` on the rails. Metal 3 is left free for the wiring above the cell. The gates and sizes are in ``CLKGEN_GATES`` in ``tutbrick/cells.py``, and the order of the row is in ``CLKGEN_ROW`` in ``tutbrick/blocks/rows.py``.

Three more rows hold the cell edges and the range of the primitive. They are ``logic_abutment`` from ``logic_abutment_cell()`` (an inverter, a NAND2 at 2 um / 4 um and a mirrored inverter with 8 um gates), ``logic_abutment_lvt`` from ``logic_abutment_lvt_cell()`` (two mirrored ``01v8_lvt`` gates beside a ``01v8`` inverter) and ``logic_corners`` from ``logic_corner_cell()`` (eight corners of the legal range, including unequal gate lengths and odd sizes such as 0.425 um and 0.195 um). All six cells are listed in ``signoff/chopamp.toml``, so every ``signoff run`` holds them to DRC, LVS and PEX. A stack of three of the trial rows, flipped to share the vss and vdd rails, passed DRC in a run outside CI.

Example
~~~~~~~

.. code-block:: python

   from tutbrick.primitives.logic import Logic
   from tutbrick.blocks.rows import routed_row

   inverter = Logic(name="my_inv_lg", gate="inv", w_n=650, w_p=1300)
   delay = Logic(name="my_delay_lg", gate="inv", w_n=420, w_p=420, l_n=2500, l_p=2500)
   print(inverter.width, delay.width)   # 1380 4140
   cell = routed_row("my_chain", ("in", "out", "vdd", "vss"), [
       ("x1", inverter, {"a": "in", "y": "mid", "vdd": "vdd", "vss": "vss"}, False),
       ("x2", delay, {"a": "mid", "y": "out", "vdd": "vdd", "vss": "vss"}, True),
   ])
   print(cell.shapes.bbox())   # Rect(x0=0, y0=0, x1=5520, y1=8180)
