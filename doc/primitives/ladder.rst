Resistor chain and ladder
=========================

``chain`` in ``aracs/layout/resistor.py`` draws res_xhigh_po strips in series,
and ``ladder`` uses it for the tap ladder of ``design.LADDER``. The block's
ladder is 77 units of w 5.73 um and l 0.51 um from ``vss`` (joint 0) to
``ntop`` (joint 77), and the block chooses the units per row that give it the
least area. ``resistor`` draws the sense and cascode resistors with the same
chain.

The strip
---------

Each unit is one poly strip. Its body is covered by the poly_res marker, drawn
at exactly the l of the schematic, because Magic reads the body as the marker
less 0.08 um of contact surround at each end and adds 0.16 um back. At each end
the poly runs on by 2.08 um into a head, which carries slotted licons of 0.19 x
2.0 um at a spacing of 0.51 um (eight for a 5.73 um strip), an li pad and a met1
pad over mcons. An npc layer covers the poly. The strip width must be one of
0.35, 0.69, 1.41, 2.85 and 5.73 um, and the body must be at least 0.51 um long,
because Magic checks the body 0.16 um shorter against p+poly.1a. The ladder's l
is exactly that least length.

Placement
---------

The units stand side by side in rows of ``per_row``, and the chain folds back
and forth from row to row. ``per_row`` must be odd when the chain folds. Every
joint inside the chain is a met1 bridge between two heads, and each end of
the chain is a met1 pad. Strips and rows are 0.48 um apart (poly.9) unless
``strip_gap`` or ``row_gap`` asks for more.

With ``dummies`` each row gets one dummy strip at both ends, so that the end
units of a row see the same neighbours as the inner ones. With ``tie="vss"``
both heads of a dummy are bridged to the ring, or joined by a met1 strap on
``vss`` when there is no ring. With ``tie="neighbour"`` both heads are tied to
the nearer joint of the unit beside the dummy. A chain joint on ``vss`` next to
a ``vss`` dummy is bridged to it.

One psdm layer and one urpm layer cover the whole array, the urpm grown to its
least width of 1.27 um where the array is narrower. With ``ring`` a ptap guard
ring on ``vss`` is drawn 0.615 um outside the poly, which keeps it clear of the
resistor poly (poly.9), of the array's psdm (rpm.4, psd.2, psd.5a) and of its
urpm (rpm.3, rpm.6).

Parameters
----------

``chain`` returns ``(cell, pins, group)``. ``pins`` maps every net to its met1
boxes, and ``group`` is the matched-group record whose ``bbox`` is the box
around the poly.

==============  ==============================================================  ====  ===========================
Parameter       Meaning                                                         Unit  Default
==============  ==============================================================  ====  ===========================
``layout``      klayout.db layout to draw into                                  none  required
``name``        name of the chain's cell                                        none  required
``w``           strip width, one of 0.35, 0.69, 1.41, 2.85, 5.73                um    required
``l``           body length, at least 0.51                                      um    required
``joints``      net of every joint from the start to the end, one more than     none  required
                the units
``per_row``     units in a row, odd when the chain folds                        none  all units in one row
``dummies``     one dummy strip at both ends of every row                       none  True
``tie``         ``"vss"`` or ``"neighbour"``, how the dummies are tied          none  ``"vss"``
``ring``        ptap guard ring on ``vss``                                      none  True
``labels``      nets marked as ports on met1                                    none  none
``devices``     instance name of every unit                                     none  ``unit0``, ``unit1`` and on
``strip_gap``   space between strips                                            um    0.48
``row_gap``     space between rows                                              um    0.48
==============  ==============================================================  ====  ===========================

``ladder`` names joint k ``tap<k>``, joint 0 ``vss`` and the last joint
``ntop``, and it names the units ``rl0`` and on. By default joint 62, the tap
of the reset code, is named ``out``. Options it does not take are passed on to
``chain``.

==============  ==============================================================  ====  ===========================
Parameter       Meaning                                                         Unit  Default
==============  ==============================================================  ====  ===========================
``layout``      klayout.db layout to draw into                                  none  required
``name``        name of the ladder's cell                                       none  ``"ladder"``
``units``       units in the ladder                                             none  77
``per_row``     units in a row                                                  none  11
``tap_names``   joint index to net name, for joints inside the ladder           none  ``{62: "out"}``
``labels``      nets marked as ports on met1                                    none  ``vss``, ``ntop`` and the
                                                                                      named taps
``w``           strip width                                                     um    5.73
``l``           body length                                                     um    0.51
==============  ==============================================================  ====  ===========================

Example
-------

A 5-unit ladder with its joints on ports is drawn with:

.. code-block:: python

   layout = kdb.Layout()
   layout.dbu = tech.DBU
   nets = ["vss", "t1", "t2", "t3", "t4", "top"]
   cell, pins, group = chain(layout, "lad5", 5.73, 1.0, nets, labels=nets)

Test cell
---------

``ladder_test`` is a ladder of 9 res_xhigh_po units of w 5.73 um and l 0.51 um
in three rows of three, the unit of the block's ladder. Each row has a dummy at
both ends tied to the ring, and the cell holds 15 strips. The chain runs left to
right in the bottom row (``rl0`` to ``rl2``), right to left in the middle row
(``rl3`` to ``rl5``) and left to right again in the top row (``rl6`` to
``rl8``). Every joint is a port, from ``vss`` through ``tap1`` to ``tap8`` up
to ``ntop``. The ptap ring on ``vss`` measures 32.62 x 17.02 um.

The picture is made from the test cells that ``aracs.layout.primitives`` writes,
as the Pictures section of Layout primitives describes:

.. code-block:: sh

   klayout -zz -r aracs/layout/picture.py -rd gds=build/gds/ladder_test.gds -rd png=doc/primitives/ladder_test.png

.. image:: ladder_test.png
   :width: 600px
   :alt: ladder_test layout, three rows of five res_xhigh_po strips in a ptap ring

Sign-off result
---------------

These results come from ``signoff run signoff/primitives.toml`` on 2026-12-24 at 01:47 UTC, which
ended in SIGNOFF PASS, and from ``python -m aracs.rules`` on the same build at 01:48 UTC. DRC is the
kit's KLayout deck and Magic's full rules, LVS is Magic and Netgen, and the benches ran on the
extracted cell (Magic, wiring capacitance only) at the five corners tt, ff, ss, fs and sf and on 40
mismatch samples at tt.

============================  ================================================================
Check                         Result
============================  ================================================================
DRC                           no violation
LVS                           9 devices and 10 ports match
extraction                    25.78 fF of wiring capacitance
area                          567.66 um2
rule check                    pass: p+ ring closed around the ladder, a dummy strip at both ends of all three rows
ladder_tap_error              +0.0226% at tap 1 at all five corners, limit within 0.1%
ladder_tap_mc (not binding)   -6.15 to +6.07%, the mean plus and minus 3 sigma over 40 samples, bound 10%
============================  ================================================================

The ``ladder`` bench puts 1.2 V across the ladder and compares every tap with k/9 of the top. It
prints the error of largest size with its sign and the tap where it lies. LVS does not compare
resistor bodies, so this row is the check of the drawn unit lengths. The +0.0226% at tap 1 comes
from the strips' voltage dependence and is the same at every corner, because the sign-off corners
leave the resistors typical. The mismatch error is largest at tap 1, where one unit's error is not averaged with
others.
