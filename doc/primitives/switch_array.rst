Ratioed switch array
====================

``switch_array`` in ``aracs/layout/switch_array.py`` draws the power switch MP1
and the sense unit MS as one array of equal units. A unit is two fingers of
pfet_01v8 (w 4 um, l 0.15 um, from ``design.SWITCH``), and the current ratio K
is the number of MP1 units. The block's array has 13 x 77 units, 1000 of MP1
and one of MS, which gives a K of 1000.

Placement
---------

The rows x columns units are placed in a grid with a ring of dummy units
around it. Every unit has its source (``vin``) at both ends, and neighbouring
units share a strip. The sense unit takes the centre of the grid and keeps its
own drain (net ``b``), and every other unit is MP1 with its drain on ``sw``.
MS is thus surrounded by MP1 units on every side and shares their centroid,
and a linear gradient across the array moves both alike. The dummy units have all
their terminals on ``vin``, and they give every active unit the same
neighbours as the units at the centre.

One N-well covers the rows and the q bus, and an n+ tap ring on ``vin`` is
placed 0.34 um outside them. When half the diffusion width reaches 13 um (the
15 um latch-up distance of LU.3 less a 2 um margin), n+ tap rows are added
between unit rows. The rows are then split into an odd number of runs of
nearly equal length that place the tap rows symmetric about the centre. Each
tap row is tied to ``vin`` through the vin stripes that cross it.

Routing
-------

Every row carries met2 tracks over its diffusion, with vias from each met1
strap to the track of its net. A unit row has a ``vin`` and a ``sw`` track, a
dummy row one ``vin`` track, and the sense row also a 1.0 um track for ``b`` and
a 0.4 um track for the Kelvin wire. The tracks keep 0.3 um inside the
diffusion and 0.2 um apart.

Met3 stripes at a pitch of about 3.3 um run across the rows, an odd number of
them with ``vin`` at both edges and ``sw`` between. They take via2s where they
cross a track of their net. The ``vin`` stripes end on a met3 spine above the
array and the ``sw`` stripes on one below. Each spine is sized for the bus
current at 6.8 mA per um of met3 width and is at least 1.0 um wide, and it
overhangs the ring by at least 0.5 um. The top dummy row and the ring's top
side are tied to the ``vin`` spine, and the bottom dummy row drops onto the
ring's bottom side through met2 stubs every 10 um.

The gate bars are doubled on met2 and run left to a 1.0 um met2 q bus, and
``q`` leaves the ring at the left from the middle unit row. ``b`` and the
Kelvin wire leave at the right on met2. The Kelvin wire starts on the drain
strap of the unit to the right of MS, a point of ``sw`` next to the sense
unit. These three met2 pins reach 1 um outside the ring.

Parameters
----------

``switch_array`` returns ``(cell, pins, group)``. ``pins`` maps ``vin`` and
``sw`` to their met3 spines, and ``q``, ``b`` and ``sw_kelvin`` to their met2
pins. ``group`` is the matched-group record of MP1 and MS, whose row orders are
written with ``D`` for a dummy, ``P`` for MP1 and ``S`` for MS.

===========  ========================================================  ====  ===============================
Parameter    Meaning                                                   Unit  Default
===========  ========================================================  ====  ===============================
``layout``   klayout.db layout to draw into                            none  required
``name``     name of the array's cell                                  none  required
``rows``     unit rows, odd                                            none  required
``columns``  unit columns, odd                                         none  required
``label``    label ``vin``, ``sw``, ``q`` and ``b`` as ports           none  False
``current``  bus current that sizes the met3 spines                    A     0.1 x (rows x columns - 1) / 1000
===========  ========================================================  ====  ===============================

The default current is the 100 mA full scale shared by the units in proportion,
so an array of fewer units gets narrower spines, down to 1.0 um.

Example
-------

The test array is placed in a block with:

.. code-block:: python

   cell, pins, group = switch_array(layout, "sw5", 5, 5)
   block.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))
   metal, kelvin = pins["sw_kelvin"][0]     # met2 box at the right edge

Test cell
---------

``switch_array_test`` is a 5 x 5 array, 24 units of MP1 and one of MS at the
centre, inside its ring of 24 dummy units. Each of its seven drawn rows is
seven units of two fingers. Its diffusion is narrow enough for the ring alone,
so it has no tap rows, and its 2.4 mA default current gives both spines the
least width of 1.0 um. The ports ``vin``, ``sw``, ``q`` and ``b`` are labelled.
The cell measures 11.54 x 35.94 um.

The picture is made from the test cells that ``aracs.layout.primitives`` writes,
as the Pictures section of Layout primitives describes:

.. code-block:: sh

   klayout -zz -r aracs/layout/picture.py -rd gds=build/gds/switch_array_test.gds -rd png=doc/primitives/switch_array_test.png

.. image:: switch_array_test.png
   :width: 400px
   :alt: switch_array_test layout, seven rows of seven units in an ntap ring with the vin spine above and the sw spine below

Sign-off result
---------------

These results come from ``signoff run signoff/primitives.toml`` on 2026-12-24 at 01:47 UTC, which
ended in SIGNOFF PASS, and from ``python -m aracs.rules`` on the same build at 01:48 UTC. DRC is the
kit's KLayout deck and Magic's full rules, LVS is Magic and Netgen, and the benches ran on the
extracted cell (Magic, wiring capacitance only) at the five corners tt, ff, ss, fs and sf and on 40
mismatch samples at tt.

==============================  ================================================================
Check                           Result
==============================  ================================================================
DRC                             no violation
LVS                             50 devices and 4 ports match
extraction                      130.9 fF of wiring capacitance
area                            414.51 um2
rule check                      pass: n+ ring closed around the array, a dummy unit at both ends of all seven rows
switch_ratio_error              -9.0e-11% (ss) to -4.7e-12% at the five corners, limit within 0.1%
switch_ratio_mc (not binding)   -3.33 to +3.51%, the mean plus and minus 3 sigma over 40 samples, bound 5%
==============================  ================================================================

The ``switch_array`` bench turns the array on with ``q`` at ground and holds ``sw`` and ``b`` 100 mV
under ``vin``, as at full scale. It prints the ratio of the two drain currents and its error against
the 24 units. The sense unit carries 98.9 uA at tt. The ratio's spread over the samples comes almost
wholly from the single sense unit.
