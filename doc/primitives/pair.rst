Matched pair
============

``matched_group`` in ``aracs/layout/pair.py`` draws MOS devices that share one
gate net as a matched group. The block draws the M1 pair, the load mirror and
its other matched MOS groups with it.

Placement
---------

The fingers of every device are taken in units of ``unit`` neighbouring
fingers, and the units are spread over the rows in a common-centroid order.
Every row holds the same share of every device. Two devices with an even share
per row follow ABBA, and the next row swaps A and B. Other shares make each
row a palindrome where they can, and otherwise row r is the mirror image of row
rows - 1 - r. Every device then has the same centroid, and a linear gradient
of threshold or oxide across the group moves all of them alike. You can give the
order of every row yourself with ``pattern``.

A unit of an even number of fingers has its source at both ends. An odd one
is turned so that it shares a strip with its neighbour. A row is split where
two neighbouring strips belong to different nets, and the segments are spaced
by difftap.3.

Every row ends in a dummy finger at each side, so that the outer fingers of
the devices see the same poly next to them as the inner ones. LVS drops a dummy,
because all its terminals are on one net. With ``dummy_gate`` that net is the
given one (the body net, which keeps the dummy's capacitance off the devices'
nets), and the dummy stands on a diffusion of its own where the end strip is
on another net. Without it the dummy takes the net of the strip next to it and
shares that strip.

The rows are stacked from the bottom up, every second one mirrored so that the
gate lines of two rows face each other. Each row gets one psdm or nsdm layer,
and an lvtn layer for an lvt model. With ``tap`` a body tap strip (n+ under a
pfet, p+ under an nfet) is placed after every second row, or after every row
when w + 1.5 um reaches the 15 um latch-up distance (LU.2, LU.3). A pfet group
gets one N-well over all rows unless an n ring's well already covers it.

Routing
-------

The active gate bars of a row are joined by one met1 line, which is doubled on
met2. Every strip net of a row has a met2 track over the diffusion, with vias
from each met1 strap of that net. One met3 spine per net, 0.5 um wide at a 0.9
um pitch, crosses all rows and collects the tracks of its net. The spines are
centred over the group unless ``spines`` places them, and tracks are stretched
out to a spine beyond the rows. Nets in ``local`` (the inner joints of a series
chain) stay on their shared strips and get neither track nor spine.

With ``ring`` a guard ring is drawn 0.3 um outside the group's bounding box. When
the ring's net has a spine, the spine is carried across the ring and dropped
onto its top and bottom sides. The group is flattened at the end, because Magic
reads a parent's well apart from the rows' diffusion.

Parameters
----------

``matched_group`` returns ``(cell, pins, info)``. ``pins`` maps every net to
its met3 spine, and the ring's net also to the ring's met1 sides. ``info``
holds the boxes of the group, its rows and its ring, and ``group_json(info)``
turns it into the matched-group record.

==============  ======================================================================  ====  ==========================
Parameter       Meaning                                                                 Unit  Default
==============  ======================================================================  ====  ==========================
``layout``      klayout.db layout to draw into                                          none  required
``name``        name of the group's cell                                                none  required
``model``       device model, with or without the ``sky130_fd_pr__`` prefix             none  required
``w``           finger width                                                            um    required
``l``           gate length                                                             um    required
``devices``     key to ``{"d": net, "g": net, "s": net, "fingers": n}``, one gate net   none  required
``rows``        number of rows                                                          none  1
``unit``        neighbouring fingers of one device in a unit                            none  2
``pattern``     unit order of every row, a list of lists of device keys                 none  common-centroid order
``gap``         diffusion between two gates, raised to the least that takes a licon     um    0.28
``ring``        ``(kind, net)`` of a guard ring, kind ``"n"`` or ``"p"``                none  no ring
``spines``      x of each net's met3 spine in the group's coordinates                   DBU   centred over the group
``tap``         body tap strips between the rows                                        none  False
``dummy_gate``  net of the dummies, on a diffusion of their own                         none  net of the end strip
``local``       nets that stay on their shared strips                                   none  none
==============  ======================================================================  ====  ==========================

Example
-------

The test pair is drawn with:

.. code-block:: python

   cell, pins, info = matched_group(
       layout, "pair_test", "pfet_01v8_lvt", 10.0, 1.2,
       {"a": {"d": "da", "g": "g", "s": "s", "fingers": 4},
        "b": {"d": "db", "g": "g", "s": "s", "fingers": 4}},
       rows=2, ring=("n", "s"))

Test cell
---------

``pair_test`` holds a 2 x 4 finger pair of pfet_01v8_lvt of w 10 um and l
1.2 um in two rows, the device of the M1 pair at a smaller finger count.
Devices ``ma`` and ``mb`` have their drains on ``da`` and ``db`` and share the
gate ``g`` and the source ``s``. With two fingers per unit each device has one
unit per row. The bottom row reads dummy, ``ma``, ``mb``, dummy and the top
row dummy, ``mb``, ``ma``, dummy. The dummies share the end strips. An ntap
ring on ``s`` encloses the group, and its N-well holds both rows, which
ties the devices' body to their source. The ports ``da``, ``db``, ``g`` and ``s`` are
labelled on their met3 spines.

The picture is made from the test cells that ``aracs.layout.primitives`` writes,
as the Pictures section of Layout primitives describes:

.. code-block:: sh

   klayout -zz -r aracs/layout/picture.py -rd gds=build/gds/pair_test.gds -rd png=doc/primitives/pair_test.png

.. image:: pair_test.png
   :width: 400px
   :alt: pair_test layout, two rows of four active fingers and two dummies in an ntap ring

Sign-off result
---------------

These results come from ``signoff run signoff/primitives.toml`` on 2026-12-24 at 01:47 UTC, which
ended in SIGNOFF PASS, and from ``python -m aracs.rules`` on the same build at 01:48 UTC. DRC is the
kit's KLayout deck and Magic's full rules, LVS is Magic and Netgen, and the benches ran on the
extracted cell (Magic, wiring capacitance only) at the five corners tt, ff, ss, fs and sf and on 40
mismatch samples at tt.

=============================  ================================================================
Check                          Result
=============================  ================================================================
DRC                            no violation
LVS                            8 devices and 4 ports match
extraction                     63.1 fF of wiring capacitance
area                           274.95 um2
rule check                     pass: n+ ring closed around the group, a dummy at both ends of both rows
pair_current_match             -3.2e-13% (fs) to 4.2e-14% at the five corners, limit within 0.1%
pair_offset_mc (not binding)   -7.36 to +5.94 mV, the mean plus and minus 3 sigma over 40 samples
=============================  ================================================================

The ``pair`` bench feeds the common source from a 2 uA tail with the gate at 0.4 V and both drains
at ground. It prints the current difference against the mean and the gate offset that it stands for,
the difference divided by g_m. g_m is read from a 1% step of the tail (18.0 uS per device at tt, so
g_m / I_D is 18 per volt). The corner row holds the drawn devices equal, because LVS lets sizes
differ by 1%. The mismatch row is printed only. Its bound of 5 mV scales the sensor pair's 0.52 mV
sigma at 450 um2 to the test pair's 48 um2 by the square root of the area (1.6 mV sigma). The 40
samples give about 2.2 mV, so the bound is missed, and the row gates nothing.
