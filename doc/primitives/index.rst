Layout primitives
=================

The layout of the current sensor is assembled from four primitives. Each one
is drawn by a Python generator in ``aracs/layout`` with klayout.db on the
SKY130 layers of ``aracs.layout.tech``, and the block generator
(``aracs.layout.csense``) places them. Every primitive also has a small test
cell of its own, so that you can check and view it apart from the block.

===============  ==============================================  ======================================  =========================
Primitive        Generator                                       Test cell                               Page
===============  ==============================================  ======================================  =========================
Matched group    ``aracs.layout.pair.matched_group``             ``pair_test``                           Matched pair
Switch array     ``aracs.layout.switch_array.switch_array``      ``switch_array_test``                   Ratioed switch array
Resistor ladder  ``aracs.layout.resistor.chain`` and ``ladder``  ``ladder_test``                         Resistor chain and ladder
Guard ring       ``aracs.layout.guard_ring.guard_ring``          ``ring_ntap_test``, ``ring_ptap_test``  Guard ring
===============  ==============================================  ======================================  =========================

All lengths that you pass to a generator are in um, and the pin boxes that it
returns are in database units of 1 nm. Every generator raises ``ValueError``
on arguments that it cannot draw.

Test cells
----------

You write the five test cells from the repository root with:

.. code-block:: sh

   .venv/bin/python -m aracs.layout.primitives build/gds

``make layout`` runs the same command. The folder is optional and defaults to
``build/gds``. For every test cell the command writes ``NAME.gds``, which holds
the cell and everything under it, and ``NAME.groups.json``, which records the
matched groups of the cell.

The JSON holds the cell name under ``cell`` and a list of groups under
``groups``. Boxes are ``[left, bottom, right, top]`` in um, in the coordinates
of the cell.

=================  ===================================================================
Field              Contents
=================  ===================================================================
``name``           name of the group
``devices``        device names of the group
``bbox``           box around the rows (the poly of the strips for a ladder)
``guard_ring``     outer box of the group's ring, or ``null`` without a ring
``rows``           one record per row, from the bottom up
``row``            index of the row
``order``          units of the row from left to right, dummies included
``dummy_left``     true when the row starts with a dummy
``dummy_right``    true when the row ends with a dummy
=================  ===================================================================

Rule check
----------

The rule check reads a GDS and its matched-group JSON and fails when a
matched group has no closed guard ring around it or a row lacks a dummy at
either end. It judges the drawn geometry, not the flags of the JSON. From the
JSON it takes only the group's name, its box and the box of each row. You run
it on one or more cells with:

.. code-block:: sh

   .venv/bin/python -m aracs.rules build/gds/pair_test.gds build/gds/pair_test.groups.json

``make rules`` runs it on the five test cells and on ``csense``, and ``make
test`` runs it in CI. The check flattens the cell and extracts its devices and
nets with klayout.db. A MOS finger is poly over diffusion and a resistor strip
is poly under the poly_res marker (66/13). Nets run through licon, li, mcon and
met1 up to met5. It then applies these rules to every group:

=====================  ==============================================================================
Rule                   The group fails when
=====================  ==============================================================================
dummy at each end      the first or the last device along a row has terminals on more than one net
dummy size             an end dummy differs from the device beside it by more than 1% in W or L
row holds devices      no device centre lies inside a row's box
closed ring            no contacted tap ring closes around the group's box and every device in it
ring type              the ring that closes is of the other type than the group's body needs
one body               the group holds devices both in an N-well and on the substrate
=====================  ==============================================================================

A dummy is a device whose terminals are all on one net, which is also what LVS
drops. A row is read along its longer side. The ring that a group needs
follows where its devices sit. Devices in an N-well need an n+ tap (tap under
nsdm, inside nwell), and devices on the substrate need a p+ tap (tap under
psdm, outside nwell). A ring closes when the merged tap of that type has a hole
that holds the whole group, and it counts only when a licon lands on it. A gap
of one database unit in the tap opens the ring.

The command prints a line for every cell and group and ends with ``RULES
PASS: N cells`` (exit 0) or ``RULES FAIL: N problems in M cells`` (exit 1).
Input that it cannot check ends with ``rules: cannot check:`` and ``RULES
FAIL`` (exit 2). This covers a missing or garbled GDS or JSON, a cell that the
GDS lacks, an empty group list, a group without rows, a box that is not four
finite numbers, and a cell with no device.

The check sees only the groups that the JSON lists. A generator that leaves a
group out of its JSON is not caught. In ``csense`` the tap selector's muxes and
inverters form no matched group and are not checked. It also does not judge the
li and met1 loops of a ring, only its tap and that the tap is contacted.

Pictures
--------

The picture on every page is rendered by ``aracs/layout/picture.py``, a KLayout
script that runs in batch mode with ``klayout -zz``. It reads one GDS file,
draws its top cell with the whole hierarchy, fits the cell into the picture
and writes a PNG. The script holds its own copy of the layer numbers, because
KLayout's embedded Python cannot import the ``aracs`` package.

The pictures come from the test cells that ``aracs.layout.primitives``
writes. You remake them from the repository root after a generator changes:

.. code-block:: sh

   .venv/bin/python -m aracs.layout.primitives build/gds
   for cell in pair_test switch_array_test ladder_test ring_ntap_test ring_ptap_test; do
       klayout -zz -r aracs/layout/picture.py -rd gds=build/gds/$cell.gds -rd png=doc/primitives/$cell.png
   done

The PNG files are generated, and they are kept in the repository beside these
pages. Commit them together with the generator change that moved them.

The script takes its arguments as ``-rd NAME=VALUE``:

==========  ========  ===========================================================
Argument    Default   Meaning
==========  ========  ===========================================================
``gds``     none      GDS file to draw
``png``     none      PNG file to write, its folder is created
``width``   800       width of the picture in pixels, from 16 to 8000
``cell``    none      cell to draw, needed when the file has several top cells
==========  ========  ===========================================================

The height follows the cell's aspect ratio, held between a quarter and twice
the width. A tall cell such as the switch array therefore leaves white space
at the sides. The script prints one line for the file and cell that it read
and one for the picture that it wrote. It stops with a message and a non-zero
exit status when ``gds`` or ``png`` is missing, when the file is absent, is not
a GDS file or cannot be read, when it has no top cell or several without
``cell``, or when the cell has no shapes on the drawn layers. The picture is a
palette PNG, because KLayout's own PNG is 24-bit and about three times larger
for a picture of a dozen colours.

The background is white and the layers are drawn from the bottom of this
table up, so that a later layer covers an earlier one. The implants (nsdm,
psdm), lvtn, npc and the pin shapes are not drawn. Port names are drawn in
black from the label layers of li and met1 to met3.

==========  ===========  ==============  ===================================
Layer       GDS          Colour          Fill
==========  ===========  ==============  ===================================
nwell       64/20        grey            sparse dots
diff        65/20        green           rising hatch
tap         65/44        dark green      cross hatch
poly        66/20        red             falling hatch
licon       66/44        black           outline
li          67/20        violet          sparse rising hatch
mcon        67/44        dark violet     outline
met1        68/20        blue            sparse falling hatch
via         68/44        dark blue       solid
met2        69/20        pink            sparse rising hatch
via2        69/44        maroon          solid
met3        70/20        orange          sparse cross hatch
poly_res    66/13        dark red        outline, 2 pixels
urpm        79/20        dark orange     outline, 2 pixels
==========  ===========  ==============  ===================================

``tests/test_picture.py`` runs the script on a small cell that it draws, and
on each of the failing inputs above.
