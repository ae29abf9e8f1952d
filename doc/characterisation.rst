========================
crest7 Characterisation
========================

The crest7 Liberty, Verilog and leakage figures come from the project's own
ngspice runs on the netlist that ``signoff extract signoff/crest7.toml CELL``
writes to ``build/extracted/CELL.spice``. This is the netlist that signoff's
arcs check simulates again, so both read the same devices and wiring
capacitance.


1. Corners
==========

The corners are those of the locked specification. Each deck loads the PDK's
``cornerMOSlv.lib`` section and runs beside a copy of the PDK's ngspice
``.spiceinit``.

=====================  ===========  =====  =====  =========================
Liberty                Section      VDD    Temp   File
=====================  ===========  =====  =====  =========================
crest7_tt_1p20V_25C    ``mos_tt``   1.20   25     build/lib/crest7_tt_1p20V_25C.lib
crest7_ss_1p08V_125C   ``mos_ss``   1.08   125    build/lib/crest7_ss_1p08V_125C.lib
=====================  ===========  =====  =====  =========================


2. Cells and Arcs
=================

``char/cells.tcl`` describes each cell once: its inputs, outputs, Boolean
function, arcs with their sense, index grids and the grid point of its pin
capacitance run and Verilog delays. TIEL has a function and leakage but no
arc. TAP is written as a physical cell (``dont_touch``, ``dont_use``,
``is_physical_only``) with its area and supply pins only. The characteriser
takes its cells from this table alone, so the TAP_INV_X1 array of the
sign-off configuration is never characterised.

======  ===========  ===========  =====================================
Cell    Function     Arc          Leakage states (``when``)
======  ===========  ===========  =====================================
INV_X1  Y = !A       A to Y, neg  ``A&!Y``, ``!A&Y``
BUF_X2  X = A        A to X, pos  ``A&X``, ``!A&!X``
TIEL    Y = 0        none         one state, no ``when``
TAP     none         none         none
======  ===========  ===========  =====================================


3. Measurements
===============

One deck is written for each cell, corner and kind of measurement, in its own
folder under ``build/char/CELL/CORNER/KIND/``. Each runs as one ngspice
process with one thread (``set num_threads=1``). The runs of a table are
looped inside the deck with ``alterparam`` and ``reset``, and every result is
printed as ``name = value``. make runs the decks in parallel with the job
count it was given.

- **Input edge.** Every timing and capacitance deck is driven by one stated
  driver, described in section 4.
- **Delay and transition.** 50% of the input to 50% of the output, and the
  output's 20 to 80% (or 80 to 20%) time, with an ideal capacitor as the load.
  Every (slew, load) point of both output edges is simulated, none is
  interpolated. One transient holds a rising and a falling input edge, each
  followed by a settling time of 0.3 ns, twice the input edge and 40 ns per pF
  of load. The largest step is the larger of the input edge and an estimate of
  the output edge (5 ps and 4 ns per pF), over 200, and never more than 5 ps,
  because a buffer's output edge stays fast under a slow input edge. The decks
  run at ``reltol=1e-4``. A run fails where the output stands more than 0.1%
  of VDD from its rail at the end of either window.
- **Internal power.** Each output edge is given the energy of its own window,
  defined in section 5. It is labelled by the output edge from the arc's
  sense and written in pJ (V x pF). A value that is not positive fails the run.
- **Pin capacitance.** Charge drawn from the input source over the rising
  edge's window, and charge returned over the falling edge's window, each
  divided by VDD, at the cell's stated grid point. These are
  ``rise_capacitance`` and ``fall_capacitance``, and ``capacitance`` is their
  mean. A value that is not positive fails the run. This charge includes what
  the cell couples back to its input after its output switches, so the figure
  is larger than the load that the pin puts on its driver's 50% delay, and
  OpenSTA therefore times paths slow at tt and ss, a listed miss
  (``plan:check:path_timing``).
- **Leakage.** An operating point for every input state, with gmin at
  1e-15. The figure is the static power drawn from VDD and from each input
  source, so gate tunnelling counts. ``cell_leakage_power`` is the mean over
  the states.

Before a deck is written, the extracted netlist is read. The deck writer stops
unless the subcircuit is the cell's, its ports are those of the table, and
every MOS body sits on VDD or VSS, because the row cells are tapless and a
floating well still simulates. make runs ngspice with ``PDK=ihp-sg13g2``,
which the PDK's ``.spiceinit`` needs for its model paths.


4. Driver
=========

The input edge of every timing and capacitance deck is the output of INV_X1
driving four INV_X1, itself driven by an INV_X1 of fanout four from a 0.1 ns
ramp. This is the edge that a crest7 cell sees from another crest7 cell in a
block, and it was chosen before the PDK comparison of section 11 was run. The
driver deck runs at each corner on the extracted INV_X1
(``build/char/driver/CORNER/``), and its rising and falling edges are sampled
at 0, 5, 10, 20, 30, ..., 80, 90, 95 and 100% of the swing. The end points
are taken at 0.5% and 99.5%, because the tail never reaches the rail. The
times are scaled so that the 20 to 80% time equals the index slew, and the
deck's input is that edge as a piecewise-linear source.

The Liberty carries both edges as ``normalized_driver_waveform`` groups named
``crest7_driver:rise`` and ``crest7_driver:fall``, with one row for every slew
of any table. Every input pin names them in ``driver_waveform_rise`` and
``driver_waveform_fall``, so signoff's arcs check drives its own runs with the
same edges. At tt the edge spans 2.28 (rise) and 2.22 (fall) times its 20 to
80% time from end to end.


5. Energy of an Edge
====================

The internal energy of an output edge is the mean of the charge that VDD
delivers and the charge that VSS takes back over the edge's window, less the
charge that flows into or out of the load, times VDD, less the static power
over the window::

    E = VDD / 2 x (Q(VDD) + Q(VSS) - |Q(load)|) - P(static) x T

A charge that an edge stores on the cell's inner nodes is returned on the
other edge, so this split gives each edge half of it, and the rise and fall
tables come out nearly equal, as in the PDK's Liberty.
The short-circuit charge of an edge passes through both supplies and is given
to that edge in full. The load's energy, C x VDD x VDD / 2 on each edge,
is left to the switching power of the tool that reads the Liberty. The load
current is subtracted point by point before the integral, because at large
loads the cell's own share is under 1% of the supply's charge. The static
power is the mean of the VDD and VSS currents over a stretch before the
window ends, times VDD. The sum of both edges is the energy from the supplies
less leakage and the load's C x VDD x VDD, the figure that signoff's arcs
check compares.

The characteriser of release 1 gave each output edge all the charge drawn from VDD
in its window. INV_X1's rise_power then held about 2.3 times the PDK's figure,
and its fall_power was negative over most of the table, because the input's
coupling pushes charge back into VDD while the output falls. With the present
split no entry is negative.


6. Index Grids
==============

Each grid has 8 points, denser at the low end where the tables bend. The load
range covers the PDK neighbour's ``max_capacitance``, and the slew range the
PDK's ``max_transition`` of 2.5 ns.

======  =========================================================  ============================================
Cell    Input slew, ns (index_1)                                   Load, pF (index_2)
======  =========================================================  ============================================
INV_X1  0.005 0.012 0.03 0.07 0.16 0.4 1.0 2.5                      0.0005 0.0015 0.004 0.01 0.025 0.06 0.15 0.3
BUF_X2  0.005 0.012 0.03 0.07 0.16 0.4 1.0 2.5                      0.001 0.003 0.008 0.02 0.05 0.12 0.3 0.6
======  =========================================================  ============================================


7. Liberty
==========

``char/char.tcl`` assembles each corner's Liberty from the results. The PDK's
conventions are kept: ns, pF, pW, uA and V, 50% delay thresholds, 20/80% slew
thresholds with ``slew_derate_from_library : 1``, ``pg_pin`` for VDD and VSS,
and the area from the layout's prBoundary. Every number is printed with five
significant digits, so that a rebuild on another machine lands within the 1%
that signoff's rebuilt check allows. ``max_capacitance`` is the last load of
the grid.

The built files are written to ``build/lib/``. ``make views`` copies them to
``lib/``, which signoff reads in its ``[[corner]]`` entries and compares with
``build/lib/`` through ``[[rebuilt]]``.


8. Verilog
==========

``char/verilog.tcl`` writes ``build/verilog/crest7.v`` from the committed tt
Liberty in ``lib/``, with one module per cell. Each arc's ``specify`` delay
is the tt table value at the cell's stated grid point, named in the file's
banner, and the writer stops where that point is not on the grid. Because the
Verilog follows the committed Liberty, a fresh characterisation within the
rebuilt tolerance leaves it unchanged. ``make views`` copies it to
``verilog/``.

=======  ============  ===========
Cell     Input slew    Load
=======  ============  ===========
INV_X1   0.07 ns       0.01 pF
BUF_X2   0.07 ns       0.02 pF
=======  ============  ===========


9. Failures
===========

A missing or unreadable netlist, a cell with no output in ``char/cells.tcl``,
an ngspice run that fails or prints an error, and a measurement that is missing
or not a number each stop the build. The message names the cell, the corner
and the deck. ngspice often reports an error and exits 0, so each run goes
through ``scripts/run_step.sh``, which also reads its log.


10. Results
===========

The Liberty figures below are read from ``lib/`` as ``make views`` wrote it
after ``make -j6`` on the characteriser with the driver of section 4. The PDK
figures are the PDK's own Liberty of the same corner
(``sg13g2_stdcell_typ_1p20V_25C``, ``sg13g2_stdcell_slow_1p08V_125C``): its
``cell_leakage_power``, and its delay tables interpolated bilinearly at each
cell's stated grid point, because the PDK's grid has no such point. The PDK
figures come from the PDK's own characterisation, not from this
characteriser.

======  ======  ==============  ================  =====  ===================  ===================
Corner  Cell    Leakage, pW     PDK cell, pW      Ratio  Rise delay, ps       Fall delay, ps
                                                         (this / PDK)         (this / PDK)
======  ======  ==============  ================  =====  ===================  ===================
tt      INV_X1  48.83           inv_1, 63.00      0.77   77.7 / 65.3          74.0 / 60.8
tt      BUF_X2  146.5           buf_2, 181.5      0.81   113.1 / 110.1        111.8 / 110.8
tt      TIEL    17.27           tielo, 57.85      0.30
ss      INV_X1  282.0           inv_1, 306.5      0.92   103.7 / 90.8         97.5 / 85.6
ss      BUF_X2  846.0           buf_2, 882.3      0.96   158.4 / 158.8        160.0 / 158.9
ss      TIEL    3.965           tielo, 12.60      0.31
======  ======  ==============  ================  =====  ===================  ===================

INV_X1 and BUF_X2 are given at 0.07 ns and 0.01 pF or 0.02 pF. INV_X1 is
slower than the PDK cell because its PMOS is 0.14 um long and its devices are
narrower. The PDK's grid points lie far apart around this point (0.0186 and
0.0966 ns, 1 and 23.4 fF), and the interpolation between them puts the PDK
cell well below a direct run here, so the delay pairs in the table overstate
the difference. Both inverters are compared on one bench, with
one edge and load for both, in crest-bound Row Cells, section 2. The PDK's own
sg13g2_inv_1, characterised here with the same driver, has a median within 1%
of the PDK's tables (section 11).

The figures that signoff does not simulate again were compared once with a
second source, each in a test of ``make test``.

=================================  ==========================================  ============================================
Figure                             Second source                               Result
=================================  ==========================================  ============================================
Leakage at tt, 125 C               Off current of the extracted off device,    2755.75 pW against 2755.76 pW (A high),
                                   plus the gate current of the on device,     1231.56 pW both (A low), held to 0.5%
                                   from one-device runs                        (``tests/leakage_tests.py``)
Verilog ``specify`` delays         The tt Liberty at the banner's point, read  equal for INV_X1 and BUF_X2
                                   by a separate reader in Python              (``second_specify_from_liberty``)
Rise and fall not swapped          Schematic INV_X1 at tt, 0.07 ns, 0.3 pF,    ngspice 0.983 / 0.750 ns from a straight
                                   in a separate ngspice deck                  ramp, Liberty 0.989 / 0.763 ns
                                                                               (``second_rise_fall_not_swapped``)
Energy of each edge                One deck per output edge, from rest to      INV_X1 tt at 2.5 ns and 0.3 pF: rise
                                   rest, driven by the Liberty's own driver    2.574 / 2.574 fJ, fall 2.946 / 2.946 fJ,
                                   waveform, at the grid point where the two   where the edges differ by 13.5%, held
                                   edges differ most, in every corner          to 1.5% (``make check-energy``)
=================================  ==========================================  ============================================


11. PDK Cells Through This Characteriser
========================================

``signoff/kit_models.toml`` characterises the PDK's sg13g2_inv_1 and
sg13g2_buf_2 with this characteriser, on the netlists that
``signoff extract signoff/kit_models.toml CELL`` writes from the PDK's own
layouts, at the PDK's own index grids (``char/kit_cells.tcl``). signoff's
reference check compares the tables with the PDK's Liberty of each corner.
The signed medians below are (this - PDK) / PDK over the 98 points of the
delay tables and of the slew tables of each cell. They were taken by
``scripts/reference_median.py`` from signoff's ``models/reference.CORNER.csv``
of ``signoff run signoff/kit_models.toml``, once on the characteriser of
9971c3e with a straight ramp and once on the present one with the driver of
section 4.

======  ============  ======================  ======================
Corner  Cell          Delay, % (ramp / now)   Slew, % (ramp / now)
======  ============  ======================  ======================
tt      sg13g2_inv_1  -4.12 / -0.64           -3.76 / -0.75
tt      sg13g2_buf_2  -2.24 / -2.53           -1.29 / -1.17
ss      sg13g2_inv_1  -4.21 / -0.70           -2.07 / -0.38
ss      sg13g2_buf_2  -2.00 / -1.94           -0.80 / -0.70
======  ============  ======================  ======================

With the ramp, the error of sg13g2_inv_1's delay grew with input slew, from
-2.3% at 0.0186 ns to -7.1% at 0.174 ns (tt, median of each row). With the
driver every row lies between -0.1% and -0.9%. The buffer moves little,
because its first stage reshapes the input edge. The driver was not adjusted
to these figures.

The energy of each edge of sg13g2_inv_1 at tt, 0.0966 ns and 0.0234 pF is
given below beside the PDK's table and INV_X1 at its own grid point, in fJ.

===================================  ==============  ===============  =========
Cell and source                      Rise            Fall             Sum
===================================  ==============  ===============  =========
sg13g2_inv_1, PDK Liberty            1.711           1.753            3.464
sg13g2_inv_1, this characteriser     1.706           1.895            3.601
sg13g2_inv_1, release 1 split        3.923           -0.380           3.542
INV_X1 at 0.07 ns and 0.01 pF        1.677           1.709            3.386
PDK sg13g2_inv_1 at the same point   1.629           1.618            3.246
===================================  ==============  ===============  =========

The last row is interpolated bilinearly in the PDK's table.

The deck tolerances were tested on the whole tt timing decks of INV_X1 and
BUF_X2, with reltol and the largest step both ten times tighter
(``reltol=1e-5``, at most 0.5 ps). The largest movement of each kind of figure
is given below, over the rows from 0.005 to 1.0 ns.

======  ============  ============  ===============
Cell    Delay         Slew          Window charge
======  ============  ============  ===============
INV_X1  0.035%        0.230%        0.092%
BUF_X2  0.012%        0.590%        0.185%
======  ============  ============  ===============

At the 0.5 ps step the 2.5 ns row of both cells stopped with "timestep too
small" where the input edge ends (5.757 ns), at ``reltol=1e-4`` as well, so
that row was compared at ``reltol=1e-5`` with the decks' own step. It moved by
under 0.01%. With a largest step of 10 ps, BUF_X2's output slew at 1.0 ns and
1 fF had moved by 1.3%, which set the 5 ps bound. The test
``tolerance_one_point`` repeats the comparison at that point in every run of
``make test``.
