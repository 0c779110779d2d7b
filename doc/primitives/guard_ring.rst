Guard ring
==========

``guard_ring`` in ``aracs/layout/guard_ring.py`` draws a closed tap ring around
a box. The ring is contacted along all four sides, so that it holds the well or
the substrate at its net everywhere around the devices and collects the
carriers that they inject. The matched groups, the switch array and the
resistor chains draw their rings with it, and the block draws the rings of its
NMOS and pair areas.

Drawing
-------

An ``"n"`` ring is an n+ tap in an N-well that fills the whole ring, 0.18 um
beyond its outer edge (difftap.10). A PMOS group inside shares that well, and
the ring ties the well to the ring's net. A ``"p"`` ring is a p+ tap on the
substrate and draws no well.

The inner edge of the ring lies ``clearance`` outside the box, and the tap is
``width`` wide, by default 0.41 um (a licon with its tap enclosure of licon.7 on
both sides). You choose the clearance for what the box holds. The tap needs
0.27 um to diffusion inside it, and its implant needs 0.13 um to diffusion of
the other type.

The ring is drawn as four sides that abut at the corners, on every layer:

* tap, and nsdm or psdm over it 0.125 um beyond both of its edges
* licons on the centre line of every side, first along the bottom and top,
  then on the left and right sides between them
* an li loop that encloses every licon by li.5
* mcons on the same centre lines
* a met1 loop that encloses every mcon by m1.5 all round

The tap, its implant, the li and the met1 each form one closed loop. The generator stops
with an error when the box is empty, the clearance is negative, the width is
under 0.41 um, or the ring is too small to take a contact on every side.

Parameters
----------

``guard_ring`` returns ``(ring, pins)``. ``ring`` holds the boxes ``outer``,
``inner`` and ``well`` (``None`` for a ``"p"`` ring) in DBU, with ``kind`` and
``net``. ``pins`` maps the net to the four met1 sides.

=============  ========================================================  ====  ============
Parameter      Meaning                                                   Unit  Default
=============  ========================================================  ====  ============
``cell``       cell to draw into                                         none  required
``box``        box to enclose                                            DBU   required
``kind``       ``"n"`` for an ntap ring in an N-well, ``"p"`` for ptap   none  required
``net``        net of the ring                                           none  required
``clearance``  distance from the box to the ring's inner edge            um    0.0
``width``      tap width, at least 0.41                                  um    0.41
``label``      label the bottom met1 side as a port of ``net``           none  False
=============  ========================================================  ====  ============

Example
-------

A ptap ring 0.3 um clear of an nfet row, labelled ``vss``:

.. code-block:: python

   cell, pins = mos_row(layout, "n1", "nfet_01v8", 1.0, 0.15, ["g"], ["s", "d"])
   top = layout.create_cell("top")
   top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
   ring, ring_pins = guard_ring(top, top.bbox(), "p", "vss", clearance=0.3, label=True)

Test cells
----------

Two test cells show the two kinds of ring. Each holds one two-finger device of
w 2 um and l 0.15 um (``design.RING_TEST``), drawn as a matched group with a
dummy finger at each end that shares the source strip beside it. The ring is
placed 0.3 um outside the group, and its net is the device's body. The ports
``d``, ``g`` and ``s`` are labelled on their met3 spines and the ring's net on
its met1.

==================  ==========  =====================  ========
Cell                Device      Ring                   Body net
==================  ==========  =====================  ========
``ring_ntap_test``  pfet_01v8   ntap in its own nwell  ``b``
``ring_ptap_test``  nfet_01v8   ptap                   ``vss``
==================  ==========  =====================  ========

The pictures are made from the test cells that ``aracs.layout.primitives`` writes,
as the Pictures section of Layout primitives describes:

.. code-block:: sh

   klayout -zz -r aracs/layout/picture.py -rd gds=build/gds/ring_ntap_test.gds -rd png=doc/primitives/ring_ntap_test.png
   klayout -zz -r aracs/layout/picture.py -rd gds=build/gds/ring_ptap_test.gds -rd png=doc/primitives/ring_ptap_test.png

.. image:: ring_ntap_test.png
   :width: 300px
   :alt: ring_ntap_test layout, a two-finger pfet with two dummies in an ntap ring

.. image:: ring_ptap_test.png
   :width: 300px
   :alt: ring_ptap_test layout, a two-finger nfet with two dummies in a ptap ring

Sign-off result
---------------

These results come from ``signoff run signoff/primitives.toml`` on 2026-12-24 at 01:47 UTC, which
ended in SIGNOFF PASS, and from ``python -m aracs.rules`` on the same build at 01:48 UTC. DRC is the
kit's KLayout deck and Magic's full rules, LVS is Magic and Netgen, and the benches ran on the
extracted cell (Magic, wiring capacitance only) at the five corners tt, ff, ss, fs and sf and on 40
mismatch samples at tt.

==========  ===========================  ===========================
Check       ``ring_ntap_test``           ``ring_ptap_test``
==========  ===========================  ===========================
DRC         no violation                 no violation
LVS         2 devices and 4 ports match  2 devices and 4 ports match
extraction  8.07 fF                      4.37 fF
area        20.93 um2                    19.75 um2
rule check  pass, n+ ring closed         pass, p+ ring closed
==========  ===========================  ===========================

No bench measures the two ring cells, because a ring has no figure of its own beyond the device
that it holds. LVS matches each device's body to the ring's net, ``b`` or ``vss``.
