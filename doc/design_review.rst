==================
Design Review Table
==================

The plan of crest-bound was read for three kinds of failure before any cell
was drawn: ordinary operation, limits and errors, and budgets. Later rows come
from drawing the first cells, from a second reading of the plan, and from the
review of the template change. Each row gives the failing case, its severity,
the fix or the reason for none, and the test or run that covers it. A row whose
part is not built yet names the part that will cover it, and that part stands
in ``signoff/pending``.


1. Review of the Plan
=====================

The rows of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - INV_X1 over a flipped INV_X1 with N Activ at 0.22 um puts the poly end
       caps 0.08 um apart across VSS (Gat.b 0.18). Ties under the rails break
       Act.b, pSD.j and NW.e against a flipped neighbour.
     - high
     - Activ at least 0.27 um from the row edge, zones 0.27 to 0.96 and 1.58
       to 2.67 um, N plus P at most 1.78 um. TAP draws its ties inside the cell
       with Metal1 straps to the rails.
     - ``signoff run signoff/crest7.toml``, abutment: 36 side-by-side
       junctions in 10 rows with every flip, no violation. The template check
       holds each cell to the margin and zones (``make test``).
   * - R2
     - Gates on multiples of 0.48 um need 3.36 to 3.84 um for BUF_X2 against
       2.40 um for ``sg13g2_buf_2``, because the contacted pitch is 0.51 um.
     - high
     - Contacted gate pitch at least 0.51 um and uncontacted 0.31 um. Only
       cell widths sit on sites.
     - ``signoff run signoff/crest7.toml``, goals: INV_X1 4.2336, BUF_X2
       7.056, TIEL 5.6448 and TAP 2.8224 um2, each at its locked bound.
   * - R3
     - The diode model gives about 90 pA per ``dantenna`` whatever its size,
       and ngspice's default gmin adds 3.6 pA per instance, so DN_NORMAL
       figures compare instance counts.
     - high
     - One marked region per structure, gmin 1e-18 with its floor printed,
       instance count printed, the model's limits stated in every datasheet.
     - ESD leakage bench and its gmin test (pending).
   * - R4
     - DN_POLY_POLY as a ``.mag`` can land on pSD.j or pSD.i, because Magic
       grows pSD from the painted types.
     - high
     - L = 0.36 um with the anode painted as ``pdiff``. The fault retypes that
       strip as a tap.
     - DN_POLY_POLY with its pSD edge check and the ``psd_pulled`` fault
       (pending).
   * - R5
     - DN_POLY_STI extracts a MOS with one diffusion (D = S = K) that a
       diode-only schematic lacks. Gat.c needs 0.18 um of gate over STI.
     - high
     - One MOS per gate over the junction in the schematic. Gate at least
       0.13 um on Activ and 0.18 um on STI in the parameter file.
     - signoff lvs of both POLY_STI cells and the parameter check (pending).
   * - R6
     - A structure on ``sg13g2_IOPadAnalog`` sits beside the pad's own clamps
       and 116 um diodes, so none of its figures can be measured.
     - high
     - Each structure on a bare bond pad beside an unloaded reference pad.
     - Die LVS showing each pad net holds its structure alone (pending).
   * - R7
     - The cost of the coupled gate taken as coupled against tied is near
       zero at DC, while the bounding MOS costs about 2 nA at 25 C.
     - medium
     - DN_NMOS and DP_PMOS with gates at the rails beside NORMAL, POLY_POLY
       and DCNDiode at the same pad voltage, channel current printed apart.
     - Standby cost bench with its W x Ioff hand check (pending).
   * - R8
     - Through 50 ohm the bounding MOS draws about 25 mA at 1 V against at
       most 13 mA from the source, so the peak is the source's.
     - medium
     - Runs at 50 and 10 ohm, peak pad voltage and current printed beside
       the gate peak.
     - Gate-coupled bench with its coupling ratio hand check (pending).
   * - R9
     - With the marker set back, the model sees less area and perimeter than
       drawn, and it has one kind of perimeter.
     - medium
     - Drawn and extracted area and perimeter printed per structure.
     - Junction measurement tests (pending).
   * - R10
     - Views written in place make the rebuilt check compare each file with
       itself.
     - medium
     - make writes under ``build/``, and ``make views`` alone refreshes the
       committed copies.
     - ``signoff run signoff/crest7.toml``, rebuilt: the four cell LEFs and
       ``crest7_site.lef`` equal the built ones. The Liberty fault follows
       with the Liberty.


2. Found While Drawing
======================

The rows below were found by the PDK's KLayout DRC deck on the first INV_X1,
placed over a flipped copy of itself.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the P zone ending 0.27 um below the VDD edge, Magic's pSD ends
       0.18 um above the P Activ, so two flipped rows leave pSD 0.18 um apart
       across the rail (pSD.b 0.31).
     - high
     - A full-width pSD band from the well edge to 2.97 um, drawn as a Magic
       PSD mask hint in every cell with a PMOS.
     - signoff abutment and drc; the template check's psd item and its cases
       ``psd_band_short`` and ``psd_cross_127``.
   * - D2
     - An NWell ending on the side edge fails NW.c at the row end for P
       Activ less than 0.31 um inside the edge, and BUF_X2 needs 0.18 um.
     - high
     - NWell 0.13 um past each side edge, P Activ at least 0.18 um inside it.
     - signoff drc; the template check's nwell item and its case
       ``nwell_overhang_012``.
   * - D3
     - Magic's ``ntap`` and ``ptap`` types write nBuLay over the whole NWell
       and a Substrate marker, which the NBL rules then fail.
     - high
     - TAP paints its ties as ``nsd`` and ``psd`` (well and substrate
       diffusion), which write plain Activ with pSD on the substrate tie.
     - signoff drc and abutment on TAP.


3. Second Review of the Plan
============================

The two cases of the second review held for the plan. Neither part is built
yet, so each rule is written into ``doc/design.rst`` section 3 and the part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Every block pin of the test die passes an ``sg13g2_io`` cell with its
       own diodes, and each structure sits on a pad wired to no row cell, so
       no structure protects the row.
     - high
     - At least one block input on a bare pad, guarded only by a DN_NMOS and
       DP_PMOS pair and wired to a row-cell gate, beside the stand-alone pads.
     - Die LVS of that pad net (pending as ``plan:die:protected_input``).
   * - S2
     - The leakage row of DN_NMOS can pass on the junction alone. At tt,
       25 C, 1.2 V, ``benches/review/run.sh`` gives 85 pA for the junction
       and 2.29 nA for 96 um of gate in 1 um fingers, so the junction meets
       the 1000 pA row while the pad misses it.
     - high
     - The figure is the total pad current with G held at A (N types) or K
       (P types). Channel and junction parts are printed as information.
     - ESD leakage bench (pending as ``plan:esd:leakage_bench``).
   * - S3
     - In the same run one 96 um finger leaks 15.0 nA, 6.5 times the 1 um
       fingers, because the model's off current per micron rises with finger
       width.
     - medium
     - The MOS-bounded structures state the finger width that extraction
       gives, and their study says which figure applies.
     - Structure study and leakage bench (pending as
       ``plan:esd:finger_width``).


4. Review of the Template Change
================================

The template change of section 2 and the rules of section 3 were read by one
reviewer who saw only the issues, the architecture, the locked specification
and ``doc/design.rst``. The findings and what was done with each are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A banded cell beside TAP, under a TAP beside a flipped banded cell,
       meets the other band corner to corner. With the band ending at
       2.97 um the bands touch over 0.06 um only (pSD.a 0.31).
     - high
     - Fixed. The band ends at 3.10 um, so the neck is 0.32 um. The PDK deck
       reported 24 pSD.a places on every such pair before and none after.
     - Signoff's abutment sample does not place this corner and passed the
       0.06 um neck, so ``scripts/corner_abutment.py`` stands in under
       ``make test`` (cells redrawn with the band at 3.09 um fail, at
       3.095 um pass), and the gap is a ``tool:`` row in
       ``signoff/pending``. The template check's case ``psd_band_short``
       holds the band top.
   * - C2
     - A one-site gap leaves 0.22 um between NWells (NW.b 0.62), and gaps
       meeting across the VDD edge leave a 0.27 um neck (NW.a 0.62).
     - high
     - Every gap is filled. FILL is built with the routed block.
     - Block DRC (``plan:cell:FILL``, ``plan:block:shift_chain``).
   * - C3
     - N Activ and the substrate tie had no stated side margin (Act.b 0.21,
       pSD.d 0.18).
     - low
     - Fixed. Activ at least 0.105 um, GatPoly and Metal1 at least 0.09 um,
       P+ Activ at least 0.18 um from a side edge.
     - Template check sides item with its cases (0.100 and 0.175 um fail,
       0.105 and 0.090 um pass).
   * - C4
     - The protected die input left its gate connection, pin level and
       guard rings open. A coupled gate sinks about 25 mA on every rising
       edge, and a 3.3 V level forward-biases DP_PMOS into VDD.
     - medium
     - Rule written: gates tied to the rails, 0 to 1.2 V only, guard rings
       as the layout rules ask.
     - Die transient and DRC (``plan:die:protected_input``).
   * - C5
     - The plan draws two gates of about 48 um, whose off current per
       micron lies between the 1 um and 96 um figures, so a hand check at
       1 um models another device.
     - medium
     - Rule written: the hand check takes Ioff at the extracted finger
       width, and the process specification's figure is quoted beside it.
     - Leakage bench (``plan:esd:finger_width``).
   * - C6
     - With G held at A, the 3.3 V rows put 3.3 V across the thin gate oxide.
     - low
     - Rule written: the note of the 3.3 V figures covers the gate oxide.
     - Structure datasheets (``plan:esd:datasheets``).
   * - C7
     - Magic lays mask hints after trimming pSD around N+ ties, so a hint over
       a tie turns it P+, and a hint in DN_POLY_POLY would hide its fault.
     - low
     - Fixed for the row: the band is the only hint, in cells with a PMOS and
       no N+ tie. No ESD layout carries a hint.
     - ``make test`` hints tests on every committed layout, with five refused
       cases.
   * - C8
     - A template-wide PMOS length would bind the clock buffers too.
     - low
     - Fixed. The lengths are defaults of the drawing scripts.
     - CLKBUF characterisation (``plan:cell:CLKBUF_X2``).
   * - C9
     - Latch-up rules LU.a and LU.b might not run by default.
     - low
     - Wrong for this deck. Its default run reported LU.a and LU.b on a lone
       INV_X1 before TAP was drawn.
     - signoff drc, which places each row cell between taps.
