=========================
Row Cell Channel Length
=========================

The crest-bound row template allows one finger of at most 0.69 um NMOS and
1.09 um PMOS, built from the thin-oxide devices ``sg13_lv_nmos`` and
``sg13_lv_pmos``. With a single threshold in the open PDK, standby leakage can
only be traded through length, width and stacking. This note sets the drawn
gate length of the X1 and X2 cells at these widths.


1. Method
=========

An inverter of one NMOS finger (W = 0.69 um) and one PMOS finger
(W = 1.09 um) is simulated in ngspice 45 with the gate length swept from
0.13 um to 0.20 um, plus one mixed point (NMOS 0.13 um, PMOS 0.14 um). The
PDK's own ``sg13g2_inv_1`` netlist (N 0.74 um, P 1.12 um, L = 0.13 um) is
simulated in the same deck as the reference. The testbench is placed in
``benches/sizing/`` and contains ``sweep.inc`` (circuit and sweep),
``tt.cir`` and ``ss.cir`` (one deck per corner) and ``run.sh``.

The two corners are listed below.

======  ==================  ======  ===========
Corner  Model section       Supply  Temperature
======  ==================  ======  ===========
tt      ``mos_tt``          1.20 V  25 C
ss      ``mos_ss``          1.08 V  125 C
======  ==================  ======  ===========

Leakage is the power from an operating point with ``gmin`` set to 1e-18 and
the input held at 0 V (A = 0) or at the supply (A = 1). It is the supply
voltage times the VDD current, plus at A = 1 the power delivered by the input
source, because the gate tunnelling current of the on NMOS is drawn from the
driving cell. Delay is measured from 50% of the input to 50% of the output
with a 5 fF load and an input slew of 20 ps (20% to 80%, as in the PDK's
liberty files). The leakage ratio is the mean of both states divided by the
reference mean, and the delay ratio is the larger of the tpLH and tpHL
ratios.

The tables in section 2 were produced by::

    benches/sizing/run.sh

The script runs ``ngspice -b tt.cir`` and then ``ngspice -b ss.cir`` in a new
folder under ``/tmp``, one thread each, and prints the tables to standard
output.

The reference was checked against ``sg13g2_stdcell_typ_1p20V_25C.lib`` and
``sg13g2_stdcell_slow_1p08V_125C.lib`` before the sweep was read. The
following table compares the simulated ``sg13g2_inv_1`` with the liberty
leakage figures.

======  =====  ==============  ==============
Corner  State  This bench      Liberty
======  =====  ==============  ==============
tt      A = 0  40.7 pW         43.5 pW
tt      A = 1  79.5 pW         82.5 pW
tt      mean   60.1 pW         63.0 pW
ss      A = 0  133.0 pW        135.3 pW
ss      A = 1  475.4 pW        477.8 pW
ss      mean   304.2 pW        306.5 pW
======  =====  ==============  ==============

The first look counted the VDD current alone, which gives 54.1 pW at A = 1
(tt) and is far from the liberty figure of 82.5 pW. The missing 25 pW is the
NMOS gate tunnelling current through the input pin, and with it counted every
state agrees within 7%. The simulated reference delays (31.8 ps rise and
28.2 ps fall at tt) are also within 4% of the liberty tables interpolated at
18.6 ps slew and 5 fF.


2. Results
==========

The following table gives the tt results (1.20 V, 25 C). Leakage is in pW and
delay in ps.

=======  =======  =====  =====  =====  =====  =====  =====  =====
Ln (um)  Lp (um)  A = 0  A = 1  Mean   tpLH   tpHL   Delay  Leak
                                                     ratio  ratio
=======  =======  =====  =====  =====  =====  =====  =====  =====
0.13     0.13     38.4   76.2   57.3   32.0   29.3   1.040  0.954
0.14     0.14     42.0   68.5   55.2   34.9   29.5   1.097  0.919
0.15     0.15     46.6   66.7   56.6   37.5   29.7   1.180  0.942
0.16     0.16     51.9   67.8   59.8   40.0   29.9   1.258  0.995
0.18     0.18     63.8   74.2   69.0   44.5   30.6   1.401  1.149
0.20     0.20     76.9   83.2   80.1   48.8   31.6   1.537  1.332
0.13     0.14     39.4   62.3   50.8   34.8   29.5   1.095  0.846
inv_1    inv_1    40.7   79.5   60.1   31.8   28.2   1.000  1.000
=======  =======  =====  =====  =====  =====  =====  =====  =====

The following table gives the ss results (1.08 V, 125 C) in the same units.

=======  =======  =====  =====  =====  =====  =====  =====  =====
Ln (um)  Lp (um)  A = 0  A = 1  Mean   tpLH   tpHL   Delay  Leak
                                                     ratio  ratio
=======  =======  =====  =====  =====  =====  =====  =====  =====
0.13     0.13     121.2  462.6  291.9  46.0   43.1   1.047  0.960
0.14     0.14     161.3  445.2  303.2  49.9   43.5   1.094  0.997
0.15     0.15     211.4  432.2  321.8  53.6   43.9   1.176  1.058
0.16     0.16     269.8  421.5  345.7  57.2   44.5   1.255  1.136
0.18     0.18     404.7  404.2  404.4  64.0   45.9   1.402  1.330
0.20     0.20     554.4  390.2  472.3  70.6   47.7   1.547  1.553
0.13     0.14     121.5  444.0  282.7  49.8   43.4   1.091  0.930
inv_1    inv_1    133.0  475.4  304.2  45.6   41.2   1.000  1.000
=======  =======  =====  =====  =====  =====  =====  =====  =====

Longer gates do not lower the leakage as a whole. The A = 0 state, set by the
off NMOS and the gate tunnelling of the on PMOS, leaks more at every step in
L at both corners (38.4 pW to 76.9 pW at tt, 121 pW to 554 pW at ss). The
``sg13_lv_nmos`` model shows a reverse short-channel behaviour, in which the
off current grows with length, and tunnelling grows with gate area. Only the
A = 1 state, set by the off PMOS, improves with length, and at tt the growing
NMOS gate current cancels that gain beyond 0.15 um. Every length also slows
the rising edge, which is carried by the PMOS.


3. Choice
=========

The X1 and X2 cells use the following gate lengths.

======  ========
Device  L
======  ========
NMOS    0.13 um
PMOS    0.14 um
======  ========

A longer NMOS raises both leakage and delay, so it stays at the minimum. A
0.14 um PMOS cuts the A = 1 leakage, which dominates at both corners, and
gives 0.85 times the reference leakage at tt and 0.93 times at ss for at most
9.5% more delay (tpLH). A 0.15 um PMOS would cost about 18% in delay. X2 uses
two such fingers, and its ratios to ``sg13g2_inv_2`` are expected to follow
the X1 figures.

Note that the contacted gate pitch of 0.51 um in ``tech/template.tcl`` is
built on a 0.13 um gate (Gat.a 0.13, Cnt.f 0.11, Cnt.a 0.16). A 0.14 um PMOS
gate needs 0.52 um between contacted gates in the P zone.
