Replica pedestal
================

The pedestal element R_p is a replica of the power switch: 60 single fingers of
pfet_01v8 (4 / 0.15 um, gate on ``q``) in 6 chains of 10, from node A (``sw``)
to the pedestal node ``sp``, with every N-well on ``sp``. R_p is therefore 10 /
3 R_u = 3.33 R_MS. M1B's 84 fingers on ``sp`` draw their current through it and
its other 12 fingers draw theirs from A directly, so B settles V_pe under A, a
little less than the replica's drop V_p. At zero current A sits at ``vin``, so
the replica and the sense unit MS see the same V_SG, and the pedestal is I_p =
V_pe / R_MS - I_b.

As the inductor current rises, A falls by MP1's V_SD (V_A), the replica's V_SG
falls with it and R_p grows. MS then runs at V_SD = V_A + V_p, further into
triode, where its incremental conductance is lower. In a square-law triode model
the two effects cancel exactly, so what is left comes from the short-channel
behaviour of the devices and must be read from device curves. The model
(``aracs/model/transfer.py``) finds V_A where K units carry i_L + I_b, takes the
replica as a resistor of V_p(V_A) / I_b from its drop at I_b, divides M1B's
current between its fingers on sp and on A with an exponential law of slope I_b
/ g_m, and gives I_p = i_MS - i_L / K - I_b with MS at V_SD = V_A + V_pe.

The growth of I_p is read as two terms of the reading, both input-referred. The
gain term is the best-fit slope of K I_p against i_L over 10 to 100 mA (a part
of 2 V/A). The linearity term is the largest deviation of K I_p from that line
at the same points, in percent of the 100 mA full scale.

You run the study with ``python -m aracs.study.replica``. It writes this page and section ``replica`` of ``aracs/model/measured.json``, which ``python -m aracs.model`` reads. The figures below were made by ``python -m aracs.study.replica`` on 2026-12-24 17:02 UTC, and the 7 runs took 11 s. Each run keeps its deck, log and data in a folder of its own under the output folder.

Device curves
-------------

The device curves are ngspice tables at 27 C, not a fitted form. One switch unit
(2 fingers of 4 / 0.15 um, well on its source, V_SG = 1.2 V) is swept over 0 to
250 mV of V_SD in 5 mV steps. One replica chain of 10 fingers carries 8.128 uA /
6, the replica's share of I_b at zero current in the model at tt, with its top
swept over the same drops below ``vin``, once with its wells on its low end as
drawn and once with each well on its own finger's source. The model takes the
replica as a resistor of the table's drop over that current, interpolates the
tables with cubic splines and never extrapolates.

The table gives the model with no offset of the pair's own. The column with the
wells on the sources shows what the wells on ``sp`` change. The last column is
the gain term of a drop held at its zero-current value, which is what a resistor
pedestal gives.

======  ==============  ==============  =============  =============  ========  =============  ==========================  ===================
Corner  R_p at 0 (ohm)  R_p rise (ohm)  I_p at 0 (uA)  I_p rise (uA)  Gain (%)  Linearity (%)  Gain, wells on sources (%)  Gain, fixed V_p (%)
======  ==============  ==============  =============  =============  ========  =============  ==========================  ===================
tt      3031            1071            12.88          -0.806         -0.807    0.006          -0.698                      -5.75
ff      2562            603             13.30          -0.652         -0.646    0.011          -0.597                      -4.47
ss      3603            2115            12.38          -1.404         -1.416    0.083          -1.173                      -7.74
fs      2591            561             13.28          -0.600         -0.600    0.001          -0.556                      -4.18
sf      3750            3021            12.25          -1.469         -1.469    0.106          -1.071                      -8.88
======  ==============  ==============  =============  =============  ========  =============  ==========================  ===================

Schematic against the model
---------------------------

The static bench's sweep (``q`` low, ``sw`` loaded by 0 to 100 mA in 10 mA
steps, the ``.options`` and ``.nodeset`` of ``benches/static.sp``) runs on the
schematic at tt and sf, 27 C and 1.2 V. At each point R_p is the drop from
``sw`` to ``sp`` over the current of M1B's fingers on ``sp``, summed, and I_p is
the current of M6 (its fingers summed) less i_L / K. A sweep fails when the
current of MS differs by more than 5 nA from that of M1A and M6 together, or
from what ``vin`` supplies beyond MP1's i_L + I_b.

The g1 driver balances the pair only to within its own input error, which R_x
turns into a drift of M1B's current from I_b over the range, and the pair has a
small offset of its own. Both move B from where the model puts it. The model is
therefore compared with the schematic's V_A - V_B less its own V_pe added to the
V_SD of MS. The rise of R_p from 0 to 100 mA must agree within 2% of the
schematic's rise, and the rise of I_p within 0.05 uA, which is 0.05% of full
scale input-referred.

====  ==============  ======  ======  =============  ======  ===========  =====
Case  R_p rise (ohm)  Model   R_p     I_p rise (uA)  Model   Model alone  I_p
====  ==============  ======  ======  =============  ======  ===========  =====
tt    1061.6          1071.1  meets   -1.533         -1.532  -0.806       meets
sf    2911.4          3020.7  MISSES  -2.428         -2.428  -1.469       meets
====  ==============  ======  ======  =============  ======  ===========  =====

====  ============================  =============  ==================
Case  Source                        Gain term (%)  Linearity term (%)
====  ============================  =============  ==================
tt    schematic                     -1.490         0.013
tt    model with the schematic's B  -1.490         0.013
tt    model alone                   -0.807         0.006
sf    schematic                     -2.399         0.146
sf    model with the schematic's B  -2.398         0.146
sf    model alone                   -1.469         0.106
====  ============================  =============  ==================

Gain of the reading
-------------------

The reading's gain is the best-fit slope of v_out against i_L over 10 to 100 mA,
as the static bench takes it. It is the output stage's transresistance (v_out
against i_M6, over K) times one plus the pedestal's gain term. The pedestal term
splits into the shift of B beyond the model (the model with the schematic's B
less the model alone) and the replica's part with M1B divided between sp and A
(the model alone).

At tt the reading's gain is 1.9980 V/A (-0.10%). The output stage gives 2.0282
V/A (+1.41%) and the pedestal -1.49%, of which the shift of B beyond the model
gives -0.68% and the replica -0.81%. At sf the reading's gain is 1.9796 V/A
(-1.02%). The output stage gives 2.0283 V/A (+1.41%) and the pedestal -2.40%, of
which the shift of B beyond the model gives -0.93% and the replica -1.47%.

====  ==========  ==============  ======================  =================  ==============  ===========
Case  Gain (V/A)  Gain error (%)  v_out / i_M6 / K (V/A)  Pedestal term (%)  Shift of B (%)  Replica (%)
====  ==========  ==============  ======================  =================  ==============  ===========
tt    1.9980      -0.10           2.0282                  -1.49              -0.68           -0.81
sf    1.9796      -1.02           2.0283                  -2.40              -0.93           -1.47
====  ==========  ==============  ======================  =================  ==============  ===========

Points at tt
------------

========  =============  =========  ==========  ========  ===============  ===============
i_L (mA)  MP1 V_SD (mV)  R_p (ohm)  R_p, model  I_p (uA)  I_p, model (uA)  V_B - V_sp (mV)
========  =============  =========  ==========  ========  ===============  ===============
0         0.01           3029.2     3030.6      12.336    12.335           +3.798
10        8.99           3099.1     3100.9      12.155    12.155           +3.973
20        18.18          3174.5     3176.6      11.993    11.993           +4.141
30        27.59          3255.9     3258.5      11.839    11.838           +4.311
40        37.25          3344.3     3347.4      11.689    11.688           +4.489
50        47.16          3440.5     3444.3      11.541    11.541           +4.676
60        57.35          3545.7     3550.4      11.395    11.395           +4.876
70        67.83          3661.4     3667.2      11.249    11.249           +5.091
80        78.64          3789.3     3796.4      11.102    11.102           +5.325
90        89.81          3931.5     3940.3      10.954    10.954           +5.581
100       101.36         4090.8     4101.7      10.803    10.803           +5.863
========  =============  =========  ==========  ========  ===============  ===============

Points at sf
------------

========  =============  =========  ==========  ========  ===============  ===============
i_L (mA)  MP1 V_SD (mV)  R_p (ohm)  R_p, model  I_p (uA)  I_p, model (uA)  V_B - V_sp (mV)
========  =============  =========  ==========  ========  ===============  ===============
0         0.01           3743.0     3749.6      11.374    11.373           +4.943
10        11.05          3880.2     3888.3      11.165    11.165           +5.221
20        22.48          4034.1     4044.2      10.967    10.966           +5.510
30        34.33          4207.9     4220.7      10.768    10.768           +5.824
40        46.66          4406.2     4422.6      10.566    10.565           +6.174
50        59.53          4634.7     4656.0      10.355    10.354           +6.568
60        72.99          4901.4     4929.6      10.131    10.131           +7.021
70        87.14          5217.0     5255.3      9.888     9.888            +7.550
80        102.09         5597.2     5650.5      9.618     9.618            +8.179
90        117.97         6064.7     6141.5      9.310     9.310            +8.944
100       134.96         6654.4     6770.3      8.946     8.946            +9.896
========  =============  =========  ==========  ========  ===============  ===============
