Replica pedestal
================

The pedestal element R_p is a replica of the power switch: 72 single fingers of
pfet_01v8 (4 / 0.15 um, gate on ``q``) in 8 chains of 9, from node A (``sw``) to
the pedestal node ``sp``, with every N-well on ``sp``. R_p is therefore 9 / 4
R_u = 2.25 R_MS. M1B carries I_b through it, and at zero current A sits at
``vin``, so the replica and the sense unit MS see the same V_SG and the pedestal
is I_p = (2.25 - 1) I_b = 12.5 uA.

As the inductor current rises, A falls by MP1's V_SD (V_A), the replica's V_SG
falls with it and R_p grows. MS then runs at V_SD = V_A + V_p, further into
triode, where its incremental conductance is lower. In a square-law triode model
the two effects cancel exactly, so what is left comes from the short-channel
behaviour of the devices and must be read from device curves. The model
(``aracs/model/transfer.py``) finds V_A where K units carry i_L + I_b, takes
V_p(V_A) of the replica at I_b, and gives I_p = i_MS - i_L / K - I_b with MS at
V_SD = V_A + V_p.

The growth of I_p is read as two terms of the reading, both input-referred. The
gain term is the best-fit slope of K I_p against i_L over 10 to 100 mA (a part
of 2 V/A). The linearity term is the largest deviation of K I_p from that line
at the same points, in percent of the 100 mA full scale.

You run the study with ``python -m aracs.study.replica``. It writes this page and section ``replica`` of ``aracs/model/measured.json``, which ``python -m aracs.model`` reads. The figures below were made by ``python -m aracs.study.replica`` on 2026-12-23 15:26 UTC, and the 7 runs took 17 s. Each run keeps its deck, log and data in a folder of its own under the output folder.

Device curves
-------------

The device curves are ngspice tables at 27 C, not a fitted form. One switch unit
(2 fingers of 4 / 0.15 um, well on its source, V_SG = 1.2 V) is swept over 0 to
250 mV of V_SD in 5 mV steps. One replica chain of 9 fingers carries I_b / 8
with its top swept over the same drops below ``vin``, once with its wells on its
low end as drawn and once with each well on its own finger's source. The model
interpolates the tables with cubic splines and never extrapolates.

The table gives the model with a balanced pair. The column with the wells on the
sources shows what the wells on ``sp`` change. The last column is the gain term
of a drop held at its zero-current value, which is what a resistor pedestal
gives.

======  ==============  ==============  =============  =============  ========  =============  ==========================  ===================
Corner  R_p at 0 (ohm)  R_p rise (ohm)  I_p at 0 (uA)  I_p rise (uA)  Gain (%)  Linearity (%)  Gain, wells on sources (%)  Gain, fixed V_p (%)
======  ==============  ==============  =============  =============  ========  =============  ==========================  ===================
tt      2037            710             12.37          +0.028         +0.047    0.045          +0.164                      -5.61
ff      1724            402             12.40          -0.168         -0.153    0.031          -0.103                      -4.29
ss      2419            1388            12.32          +0.151         +0.173    0.059          +0.473                      -7.72
fs      1743            374             12.41          -0.145         -0.136    0.018          -0.093                      -4.02
sf      2515            1964            12.31          +0.689         +0.730    0.148          +1.245                      -8.90
======  ==============  ==============  =============  =============  ========  =============  ==========================  ===================

Schematic against the model
---------------------------

The static bench's sweep (``q`` low, ``sw`` loaded by 0 to 100 mA in 10 mA
steps, the ``.options`` and ``.nodeset`` of ``benches/static.sp``) runs on the
schematic at tt and sf, 27 C and 1.2 V. At each point R_p is the drop from
``sw`` to ``sp`` over I(M1B), with I(M1B) summed over its fingers, and I_p is
the current of M6 (its fingers summed) less i_L / K. A sweep fails when the
current of MS differs by more than 5 nA from that of M1A and M6 together, or
from what ``vin`` supplies beyond MP1's i_L + I_b.

The g1 driver balances the pair only to within its own input error, which R_x
turns into a drift of M1B's current from I_b over the range. The pair's offset
V_B - V_sp then moves MS along its curve, and the drift of M1B's current moves
V_p by its change times R_p. The model is therefore compared with both added to
the V_SD of MS. The rise of R_p from 0 to 100 mA must agree within 2% of the
schematic's rise, and the rise of I_p within 0.05 uA, which is 0.05% of full
scale input-referred.

====  ==============  ======  =====  =============  ======  ====================  =====
Case  R_p rise (ohm)  Model   R_p    I_p rise (uA)  Model   Model, balanced pair  I_p
====  ==============  ======  =====  =============  ======  ====================  =====
tt    709.7           710.0   meets  -0.525         -0.522  +0.028                meets
sf    1961.7          1963.8  meets  +0.254         +0.265  +0.689                meets
====  ==============  ======  =====  =============  ======  ====================  =====

====  ==========================  =============  ==================
Case  Source                      Gain term (%)  Linearity term (%)
====  ==========================  =============  ==================
tt    schematic                   -0.458         0.065
tt    model with the pair offset  -0.455         0.065
tt    model, balanced pair        +0.047         0.045
sf    schematic                   +0.333         0.170
sf    model with the pair offset  +0.344         0.172
sf    model, balanced pair        +0.730         0.148
====  ==========================  =============  ==================

Gain of the reading
-------------------

The reading's gain is the best-fit slope of v_out against i_L over 10 to 100 mA,
as the static bench takes it. It is the output stage's transresistance (v_out
against i_M6, over K) times one plus the pedestal's gain term. The pedestal term
splits into the pair's offset drift (the model with the offset less the balanced
model) and the replica's own part (the balanced model).

At tt the reading's gain is 2.0007 V/A (+0.04%). The output stage gives 2.0099
V/A (+0.50%) and the pedestal -0.46%, of which the pair's offset drift
gives -0.50% and the replica +0.05%. At sf the reading's gain is 2.0166 V/A (+0.83%).
The output stage gives 2.0099 V/A (+0.50%) and the pedestal +0.33%, of which the
pair's offset drift gives -0.39% and the replica +0.73%.

====  ==========  ==============  ======================  =================  ===============  ===========
Case  Gain (V/A)  Gain error (%)  v_out / i_M6 / K (V/A)  Pedestal term (%)  Pair offset (%)  Replica (%)
====  ==========  ==============  ======================  =================  ===============  ===========
tt    2.0007      +0.04           2.0099                  -0.46              -0.50            +0.05
sf    2.0166      +0.83           2.0099                  +0.33              -0.39            +0.73
====  ==========  ==============  ======================  =================  ===============  ===========

Points at tt
------------

========  =============  =========  ==========  ========  ===============  ===============
i_L (mA)  MP1 V_SD (mV)  R_p (ohm)  R_p, model  I_p (uA)  I_p, model (uA)  V_B - V_sp (mV)
========  =============  =========  ==========  ========  ===============  ===============
0         0.01           2037.2     2037.2      12.444    12.443           -0.036
10        8.99           2084.0     2084.0      12.331    12.330           +0.042
20        18.18          2134.4     2134.4      12.240    12.240           +0.106
30        27.59          2188.9     2188.8      12.164    12.163           +0.164
40        37.25          2247.9     2247.9      12.098    12.098           +0.218
50        47.16          2312.2     2312.3      12.042    12.042           +0.271
60        57.35          2382.6     2382.6      11.996    11.996           +0.324
70        67.83          2459.9     2460.0      11.959    11.960           +0.376
80        78.64          2545.4     2545.5      11.934    11.935           +0.429
90        89.81          2640.5     2640.7      11.920    11.921           +0.483
100       101.36         2746.9     2747.2      11.919    11.921           +0.539
========  =============  =========  ==========  ========  ===============  ===============

Points at sf
------------

========  =============  =========  ==========  ========  ===============  ===============
i_L (mA)  MP1 V_SD (mV)  R_p (ohm)  R_p, model  I_p (uA)  I_p, model (uA)  V_B - V_sp (mV)
========  =============  =========  ==========  ========  ===============  ===============
0         0.01           2515.0     2514.9      12.250    12.249           +0.097
10        11.05          2606.7     2606.6      12.173    12.173           +0.179
20        22.48          2709.6     2709.5      12.121    12.120           +0.248
30        34.33          2825.8     2825.9      12.087    12.087           +0.314
40        46.66          2958.5     2958.6      12.070    12.071           +0.378
50        59.53          3111.6     3111.7      12.074    12.075           +0.442
60        72.99          3290.3     3290.7      12.098    12.100           +0.509
70        87.14          3502.4     3502.9      12.148    12.151           +0.578
80        102.09         3758.5     3759.3      12.228    12.232           +0.653
90        117.97         4074.8     4076.1      12.343    12.350           +0.735
100       134.96         4476.7     4478.7      12.504    12.514           +0.829
========  =============  =========  ==========  ========  ===============  ===============
