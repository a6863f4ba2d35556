Layout check
============

The layout check proves properties that DRC and LVS do not: that matched devices share one centroid and stand in the listed ratio of area, and that guard rings are closed around the devices they protect. It reads the GDS of one cell with KLayout's Python module, flattens it, and traces the nets from the labels through diffusion, tap, poly, licon, li, mcon, metal 1, via, metal 2, via2, metal 3, via3, the MIM top plate (capm) and metal 4. It never reads the generator's data, so a layout drawn by hand is checked in the same way.

Three rules of the tracing matter when you read a report:

* Diffusion conducts only as source and drain. The check cuts it at every gate, so the two sides of a channel are two nets.
* A resistor body is a device, not a wire. The check cuts out of the poly every region under the poly resistor marker (66/13), which Magic writes for res_high_po and the other poly resistors, so each head belongs to the net of its terminal and the two ends of a resistor are two nets. A poly strap drawn around the body, outside the marker, joins the two ends, as it would on the wafer. The markers rpm (86/20) and urpm (79/20) cover the heads as well, so they are not read.
* A via3 cut over capm joins the top plate to metal 4 and nothing else. A via3 cut away from capm joins metal 3 to metal 4. A top plate is therefore never traced onto the metal 3 plate beneath it.

What it checks comes from ``design/layout_check.toml``:

.. code-block:: toml

   [[group]]
   cell = "input_pair"
   name = "input_pair"
   nets = ["ga", "gb"]

   [[group]]
   cell = "mirror"
   name = "mirror_branches"
   kind = "channel"
   nets = ["iref", "out1", "out2"]
   ratio = [1, 2, 2]

   [[ring]]
   cell = "input_pair"
   name = "input_pair_ring"
   net = "vss"
   kind = "ptap"
   encloses = ["ga", "gb"]

Groups
------

A group names a cell, a name unique within the cell, and at least two members. A member stands for one device, made of the regions that the group's ``kind`` finds for it. You name the members either by nets (``nets``) or by the terminals of their transistors (``gate`` or ``gates`` with ``drain`` or ``drains``), never both in one group.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Default
   * - ``cell``, ``name``
     - text
     - required
   * - ``nets``
     - list of at least two net labels
     - required, unless the group is named by terminals
   * - ``gate`` or ``gates``
     - one gate net for every member, or a list with one gate net per member
     - required in a group named by terminals
   * - ``drain`` or ``drains``
     - one drain net for every member, or a list with one drain net per member
     - required in a group named by terminals
   * - ``kind``
     - ``gate``, ``channel``, ``resistor``, ``mim`` or ``mirrored``
     - ``gate``, or ``channel`` in a group named by terminals
   * - ``ratio``
     - list of positive whole numbers, one per member
     - all ones
   * - ``miss``
     - the reason, as non-empty text
     - none

.. list-table::
   :header-rows: 1

   * - Kind
     - Device region of a net
     - Label the net by
   * - ``gate``
     - poly of the net over diffusion (65/20)
     - the gate net, for example ``ga``
   * - ``channel``
     - every gate region (poly over diffusion) that touches a source or drain of the net
     - a drain or source node, for example ``iref_x`` or ``out1``
   * - ``resistor``
     - the resistor bodies (poly under 66/13) reached from the net, as described below
     - either end of a series group, for example ``rf_a_p``
   * - ``mim``
     - the MIM top plate (capm, 89/44) of the net
     - the metal 4 net of the top plates, for example ``ca``
   * - ``mirrored``
     - poly of the net over diffusion, as for ``gate``, held as the mirror image of the other member
     - the gate net, for example ``o1a``

A ``channel`` net counts every channel beside it, whatever its gate. A dummy that shares a diffusion strip with the net is counted, and an internal node of a cascode counts the mirror device below it and the cascode device above it together. Label the output instead of the internal node when you want the cascode devices alone, or name the devices by their terminals as described below.

A ``resistor`` region is found by a walk. From the listed net the check takes every body with a head on that net, crosses each body to the net on its other head, and goes on from there, but only through nets that carry no label. A label at either end of a series group therefore finds the whole group, and the walk stops at the label of the other end. Where one group ends and the next begins, label the node between them, or the walk runs on into the next group. The region includes the 80 nm by which Magic grows 66/13 into each head. A series group must be joined through its links, because a unit cut off from its group is not reached and shows up as a difference in area.

Groups named by terminals
-------------------------

A net names too much when other devices share it. The channels beside the drains pa and pb of the OTA's stage-1 load, for example, also include the pfet cascodes above the load. A member named by terminals is the set of channels whose gate poly is on the gate net and whose source or drain touches the drain net, so you can name the load halves alone:

.. code-block:: toml

   [[group]]
   cell = "ota"
   name = "ota_load_halves"
   gate = "cm1i"
   drains = ["pa", "pb"]

The singular key gives one net for every member and the plural key one net for each member, in the order of the members. At least one of the two must be a list, and two lists must be of the same length, so ``gates = ["o1a", "o1b"]`` with ``drain = "cs"`` names two sense devices that share a drain. The check does not tell source from drain, so you can name a member by its source as well. The report names each member as gate/drain, for example ``centroid ota_load_halves cm1i/pa~cm1i/pb offset 0.000 nm ok``. A group named by terminals takes kind ``channel``, the default, or ``mirrored``.

Mirrored groups
---------------

Some pairs are drawn as mirror images of each other instead of about one centroid, for example the OTA's cascodes, one on each side of the axis. A group of kind ``mirrored`` holds exactly two members, and it passes only when the region of the second member is exactly the image of the first, mirrored about the vertical line x = 0 of the cell. The OTA and the block are drawn about that line. A pair that is mirrored about a line of its own, away from x = 0, fails. Named by terminals, a member is its channels, and named by a net, the net's gate region. The report gives the offset from the mirrored first member to the second, and the area that the two do not share:

.. code-block:: text

   mirror ota_pcascodes vcp/o1a~vcp/o1b offset 0.000 nm unmatched 0.0000 um2 ok

There is no tolerance, so one finger moved by one database unit fails, and the order of the two members does not change the figures or the verdict. A mirrored group takes no ``ratio``, and its offset is not counted in the worst centroid offset.

Centroids and ratio
-------------------

The area and the first moments of every device region are summed as integers in database units. Two devices pass only when their centroids coincide exactly in x and in y. There is no tolerance, so a single finger, resistor or plate moved by one database unit fails. The report gives the offset in nm and names the group with the worst offset.

The areas must also stand exactly in the listed ``ratio``. Without ``ratio`` every net must have the same area, so a group of unequal devices fails until you list its ratio. The report prints each net's area in um2 and a line such as ``ratio mirror_branches iref:out1:out2 listed 1:2:2 drawn 1.0000:2.0000:2.0000 ok``, where the drawn ratio is scaled to the first listed number.

Listed misses
-------------

A group that is known to fail can carry ``miss = "reason"``. The check still prints each of its failures, then ``group NAME listed miss: reason``. When every failure of the cell belongs to listed misses, the report ends with ``LAYOUT CHECK MISS`` and exits with 0, so the known miss stays visible without stopping ``make``. A failure outside the listed groups still fails the cell. A group listed as a miss that passes fails, because its entry is out of date, and you must remove the ``miss`` key. A ``miss`` that is empty, blank or not text is refused as a garbled list. A miss never turns an error into a pass.

Guard rings
-----------

The ring's net is traced from its label. On each of tap, li and metal 1 the net must form a closed loop whose inside holds every device region of the nets in ``encloses``. A name there stands for everything the four kinds find on that net: its gates, the channels beside it, its resistor bodies and its MIM top plates. The report names what it found for each, for example ``ring ladder_ring encloses rf_a_p: 4 resistors``. A strap of the ring's own net across the inside is allowed. A ``ptap`` ring must lie outside N-well under psdm, and an ``ntap`` ring inside N-well under nsdm.

What it does not prove
----------------------

The check compares drawn areas and centroids. It does not compare widths, lengths, finger counts, resistor head contacts or the wiring resistance and capacitance between devices. Two devices with the same area and centroid but different shapes pass. It does not check that the devices of a group are of one flavour or one model, and it does not replace DRC or LVS. Only poly resistor bodies are cut out of the tracing, so a diffusion resistor (65/13) still joins the nets at its two ends. The parasitic symmetry check below covers wiring capacitance for the pairs.

Running it
----------

``make`` runs the check on every listed cell and writes ``build/check/CELL.txt``. You can run it on one cell:

.. code-block:: sh

   python3 -m tutbrick.check.layout --gds build/gds/input_pair.gds --cell input_pair \
       --list design/layout_check.toml --out build/check/input_pair.txt

.. list-table::
   :header-rows: 1

   * - Exit code
     - Meaning
   * - 0
     - every listed check passed (``LAYOUT CHECK PASS``), or every failure belongs to a group listed as a miss (``LAYOUT CHECK MISS``)
   * - 1
     - a check failed (``LAYOUT CHECK FAIL``), for example ``ring input_pair_ring met1 open FAIL``
   * - 2
     - the check could not run (``LAYOUT CHECK ERROR``): a missing or unreadable GDS, a missing cell, a missing or garbled list, a cell with nothing listed, a listed net or terminal without a label, a listed net on which its kind finds nothing, such as a resistor net without 66/13 or a MIM net without capm, or a gate and drain that share no channel

Two listed nets that trace to one net fail, and so does a label found on two unconnected pieces, because either would hide a short or an open. Two members of one group that find a common device region fail as well (``shared ends rb~rt 1.4560 um2 FAIL``), because the group would otherwise match a device with itself. This happens, for example, when a ``resistor`` group names both ends of one resistor, or when the walk from two nets runs through an unlabelled node to the same bodies.

Parasitic symmetry
------------------

A second check reads the netlist that ``signoff extract`` writes for a pair and compares the wiring capacitance of its two halves, because an imbalance between ``ga`` and ``gb``, or between ``da`` and ``db``, turns chopper clock charge into offset. ``design/symmetry.toml`` names the mirrored nets of each cell. Every capacitance between two nets is compared with the capacitance between their mirror images (for example ga to vss with gb to vss, and da to gb with db to ga), and a couple passes when the two differ by no more than 2 % of the larger or 0.05 fF, whichever is larger. The report names the couple that comes nearest to its allowed difference.

``make test`` extracts each listed pair and runs the check before ``signoff run``. You can run it on one cell once it is extracted:

.. code-block:: sh

   signoff extract signoff/chopamp.toml input_pair
   python3 -m tutbrick.check.symmetry --netlist build/extracted/input_pair.spice --cell input_pair \
       --list design/symmetry.toml

It exits with 0, 1 or 2 in the same way as the layout check, and ends with ``SYMMETRY CHECK PASS``, ``FAIL`` or ``ERROR``.

Where ``signoff/chopamp.toml`` asks for wire resistance (``parasitics = "rc"``), Magic splits each net into pieces named ``NET__*`` joined by resistors. The check folds every piece into its net, adds the capacitors of the pieces, and leaves out a capacitor between two pieces of one net.

A cell that is known to fail can carry ``miss = "reason"`` in its entry. The check then still compares every couple and prints each failure, but ends with ``SYMMETRY CHECK MISS`` and exits with 0, so the known miss stays visible without stopping ``make test``. A cell listed as a miss whose couples all pass fails, because its entry is out of date, and you must remove the ``miss`` key.

``make symmetry`` reported these worst couples for the pairs of this release (``build/check/CELL.symmetry.txt``, Magic extraction, capacitance only, and for ``chopper`` with wire resistance):

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst couple
     - Mismatch
     - Share of the allowed difference
   * - input_pair
     - da-gb ~ db-ga (1.573 fF, 1.602 fF)
     - 1.84 %
     - 59 %
   * - pfet_pair
     - da-ga ~ db-gb (2.198 fF, 2.166 fF)
     - 1.46 %
     - 64 %
   * - pair_nfet_min
     - da-gb ~ db-ga (0.276 fF, 0.269 fF)
     - 2.77 %
     - 15 %
   * - pair_pfet_min
     - ga-vdd ~ gb-vdd (0.971 fF, 0.926 fF)
     - 4.71 %
     - 92 %
   * - pair_abba_wmax
     - ga-vss ~ gb-vss (7.227 fF, 7.171 fF)
     - 0.78 %
     - 39 %
   * - pair_quad_wmax
     - da-gb ~ db-ga (2.308 fF, 2.388 fF)
     - 3.34 %
     - 160 %, listed as a miss
   * - pair_odd_grid
     - da-gb ~ db-ga (0.764 fF, 0.774 fF)
     - 1.25 %
     - 19 %
   * - chopper
     - oa-vss ~ ob-vss (0.092 fF, 0.012 fF)
     - 79.88 %
     - 172 %, listed as a miss
   * - clkgen
     - clk-vdd ~ clkb-vdd (1.464 fF, 1.319 fF)
     - 9.87 %
     - 289 %, listed as a miss

Three cells are listed as misses. ``pair_quad_wmax``'s drain-to-gate couples differ by 3.34 %, against 1.84 % for the same couple of ``input_pair``, so the quad's drain wiring is not the mirror image of itself under an exchange of A and B, and the difference grows with the finger width. The cause has not been traced to a shape yet.

In ``chopper`` only ``oa`` climbs to metal 3 where the two outputs cross at the centre of the row, and that step adds 0.080 fF to the substrate. Every other couple of the chopper differs by 0.011 fF or less, and the outputs drive the OTA gates, about 0.6 pF, so the step unbalances them by about 0.01 %. In ``clkgen`` the feedback nets ``ph1b`` and ``ph2b`` cross the middle of the row, so they sit one track below and one above it (6.2 % on ph1b-vdd), and ``clk`` and ``clkb`` differ because the circuit has its input inverter on the phase 1 side only (up to 15.7 % on clk-ph1b). The phases bench measures what the layout's asymmetry does to the phases: their high times differ by 0.016 % of the period at worst, against the 0.1 % of ``clkgen_balance``.

The first quad layout (commit b29d3b0), whose two rows shared one A gate bar, gave gb 14.0 fF to vss against 4.4 fF on ga in ``signoff extract``. Each gate net now has one outer and one inner bar, and the check holds the layout to that. The planted fault ``flipped_quad_bars`` puts the old arrangement back in a copy, which keeps its centroid, and ``signoff run`` confirms that the symmetry check fails on it.

Hand check of the largest couple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The largest couple of ``chopamp``, outn to xota_cctb, was compared with a hand calculation from the drawn shapes. xota_cctb is the top plate of the Miller capacitor ``cb`` and outn is its bottom plate. The four MIM units are ``sky130_fd_pr__cap_mim_m3_1`` devices of their own in the netlist, so the couple holds only the parasitics between the two nets. Magic writes them as one capacitor, and ``extresist`` splits it into four lines of 16.448 fF. The areas and lengths were measured in ``build/gds/chopamp.gds`` with ``klayout.db``, on nets traced without conduction through resistor bodies. The coefficients are those of the ``ngspice()`` extract style in ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Metal 4 of xota_cctb over metal 3 of outn
     - 711.30 um2, of which 710.76 um2 lies inside the four capm plates
     - ``build/gds/chopamp.gds``
   * - Area term at 84.03 aF/um2
     - 59.77 fF
     - tech file line 5305, ``defaultoverlap allm4 metal4 allm3 metal3``
   * - Fringe terms at 70.52 aF/um (metal 4 edge over metal 3) and 42.64 aF/um (metal 3 edge under metal 4)
     - 3.45 fF and 0.41 fF
     - tech file lines 5306 and 5307
   * - Sidewall term in metal 4 at 94.0 aF/um, offset 0.57 um
     - 1.77 fF
     - tech file line 5273
   * - Sidewall term in metal 3 at 74.0 aF/um, offset 0.40 um
     - 0.31 fF
     - tech file line 5240
   * - Hand figure
     - 65.70 fF
     - sum of the four terms
   * - Extracted figure
     - 65.79 fF
     - symmetry check on ``build/extracted/chopamp.spice``, the same routing

Magic spreads the fringe of an edge over the 8 um side halo and gives metal at a distance d from the edge the share ``0.6366 * atan(1.68 * d)``, with d in um and 1.68 being 0.02 times the area value of 84.03. The 0.14 um of metal 3 beyond three sides of each plate therefore takes 15 % of the 70.52 aF/um, and the 0.425 um via2 tab on the fourth side takes 39 %. Most of the metal 4 sidewall is the xota_cctb track below the lower row of the array, which runs 29.0 um beside an outn wire at 1.10 um. The metal 3 sidewall comes from the top and bottom trunks of ``cb``, which run side by side for 3.2 um at 0.40 um.

Metal 4 over metal 3 inside the capm makes up 91 % of the couple. The tech file orders the capm plane after all the metals (``planeorder cap1 12``, line 4912), so Magic does not let capm shield metal 3 from metal 4, although the top plate lies between them in the process. The extracted netlist therefore carries about 60 fF on each Miller capacitor beyond its four units, which is about 4 % of their 1.46 pF. Both twins carry the same term, so the symmetry check is not affected by it.

The extracted figure is 1.001 times the hand figure, and it was made by ``signoff extract signoff/chopamp.toml chopamp`` followed by ``python3 -m tutbrick.check.symmetry --netlist build/extracted/chopamp.spice --cell chopamp --list design/symmetry.toml``. The shapes were measured on an earlier routing of the block, with the tail below the input pair. The present routing reads 65.72 fF for the couple in the symmetry check of ``make test``, 1.000 times the hand figure.
