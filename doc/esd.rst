===================================
ESD Structures, NORMAL and POLY_STI
===================================

The first four diode structures of the MOS-bounded diode paper are redrawn
for SG13G2: the STI-bounded reference (NORMAL) and the poly/STI-bounded family
(POLY_STI), each as an N type (N+ cathode in the substrate) and a P type (P+
anode in NWell). This document was first written as their plan and read for
failing cases before they were drawn. The review's findings are rows E1 to
E12 of section 8 of the design review, and this revision carries them.


1. Structures
=============

Each structure is one junction strip, a closed ring that forms the second
terminal, and for POLY_STI one dummy gate along each long side of the strip.
The ends of the strip stay bounded by STI, because a gate must be a rectangle
(Gat.f) and the paper's closed poly ring cannot be drawn. The ports and the
devices of each hand schematic are given in the following table.

============  ==========================  =====================  =====  ==========================================
Cell          Junction                    Second terminal        Ports  Hand schematic
============  ==========================  =====================  =====  ==========================================
DN_NORMAL     N+ strip in the substrate   P+ substrate ring      A K    ``dantenna`` (A, K)
DP_NORMAL     P+ strip in NWell           N+ well ring in NWell  A K    ``dpantenna`` (A, K)
DN_POLY_STI   N+ strip between two gates  P+ substrate ring      A K G  ``dantenna``, two ``sg13_lv_nmos`` with
                                                                        D = S = K, gate G, body A
DP_POLY_STI   P+ strip between two gates  N+ well ring in NWell  A K G  ``dpantenna``, two ``sg13_lv_pmos`` with
                                                                        D = S = A, gate G, body K
============  ==========================  =====================  =====  ==========================================

The junction is the diffusion of the cathode N+ (N types) or the anode P+ (P
types), that is Activ less GatPoly, on the side of each gate that faces the
strip. Its drawn perimeter is 2(L + W), with L the strip length and W the
strip width between the gate edges (POLY_STI) or the Activ edges (NORMAL). In
POLY_STI the two long sides (2L) are bounded by the gates and the two short
sides (2W) by STI. All four structures share the numbers below.

=========================  ================  ====================================
Parameter                  Value             Reason
=========================  ================  ====================================
L x W                      48.74 x 1.26 um   2(L + W) = 100 um, W as the kit's
                                             pad diodes
Ring space and width       1.00, 0.50 um     room for the gate contact ends
Gate on Activ, on STI      0.13, 0.18 um     Gat.a, Gat.c of the extra rules
Gate end cap               0.50 um           holds the poly contact (0.37 um
                                             at least, Cnt.e, Cnt.a, Cnt.d)
Marker setback             0.30 um           keeps each MOS terminal (kit fact 2)
=========================  ================  ====================================

The drawn sizes are 51.74 x 4.26 um (DN_NORMAL), 52.22 x 4.74 um
(DP_NORMAL), 51.74 x 4.52 um (DN_POLY_STI) and 52.22 x 5.00 um
(DP_POLY_STI).


2. Parameter Files
==================

``esd/CELL.tcl`` sets the numbers of one structure, and ``esd/draw.tcl`` reads
it through ``esd/params.tcl`` and writes ``CELL.mag``. No other file holds
them. ``tclsh esd/params.tcl FILE`` prints every value with the hand
perimeter and area, or the first fault with its line.

==================  ==========================================================
Parameter           Meaning and limit
==================  ==========================================================
``kind``            ``n`` or ``p``, as the cell name's ``DN_`` or ``DP_``
``family``          ``normal`` or ``poly_sti``, as the rest of the name
``fingers``         strips, 1, because each strip is one marked region
``length``          strip length L, um
``width``           strip width W, um. The marked part (W less two setbacks
                    in POLY_STI) must hold a contact column of 0.30 um
``ring_space``      ring Activ to strip Activ, at least 0.33 um (pSD.i and
                    pSD.j, with the 0.03 um that Magic trims pSD)
``ring_width``      ring Activ width, at least 0.30 um
``marker_setback``  marker to each gate, at least 0.30 um
``gate_on_activ``   gate on the strip's Activ, at least 0.13 um
``gate_on_sti``     gate beyond the Activ edge, at least 0.18 um (Gat.c)
``gate_endcap``     gate past each strip end, at least 0.18 um
==================  ==========================================================

Every value must be a plain decimal on the 0.005 um grid, and 2(L + W) must
be 100 um within 0.01 um. The drawing script also refuses an end cap too
short for the poly contact.


3. Drawing
==========

The strip is painted as ``ndiode`` or ``pdiode`` where the marker lies, and
as ``ndiff`` or ``pdiff`` in the 0.30 um strips between the marker and each
gate, so that one marked region gives exactly one diode instance. In NORMAL
the marker covers the whole strip. A column of 143 contacts on a 0.34 um
pitch runs along the strip centre under one Metal1 strap, which carries the
junction's label.

The N types' ring is ``psd`` and the P types' ring is ``nsd`` inside an NWell
that reaches 0.24 um past it (NW.e). Each ring has one row of contacts and a
closed Metal1 ring. ``ntap`` and ``ptap`` are not used, because Magic writes
nBuLay over an ``ntap`` well. Each gate is one poly rectangle with a poly
contact on STI at one end, and Metal1 joins both contacts to G. No structure
carries a mask hint, and pSD is left to Magic's GDS output. Each cell carries
a ``FIXED_BBOX`` on its outer ring (N types) or its NWell (P types). Magic
grows pSD 0.03 um past that box on the N types, which the die must allow for.


4. Extraction and Schematics
============================

The schematics were written by hand from the paper's cross-sections and the
architecture's table 4. A trial extraction was read first, and it differs
from a junction-sized schematic in the ways below.

- The diode instance covers the marked region only. In POLY_STI that is
  48.74 x 0.66 um (32.17 um2, model perimeter 98.8 um), not the 61.41 um2
  junction, because the two 0.30 um unmarked strips belong to the MOS. The
  kit's diode is sized by its marked region (kit fact 1), so the schematic
  sizes the diode the same way. With the junction's size, LVS fails on area.
- Each gate extracts as ``sg13_lv_nmos`` or ``sg13_lv_pmos`` of W = 48.74 um
  and L = 0.13 um, the gate's part on Activ, with D = S = K and body A (N
  type) or D = S = A and body K (P type), as the table expects. Magic warns
  that each device is missing one terminal and connects it to the
  diffusion's node.
- Magic gives each MOS drain the whole strip's area and perimeter (30.71 um2
  and 50 um) and the first MOS a source area equal to the K strap's Metal1
  (12.62 um2, 97.6 um), and the second none. The junction area is therefore
  counted again in the MOS, about 1.7 times in all, which adds about 9 fF at
  0 V to the pad capacitance of the extracted netlist. The kit's extraction
  has no diffusion resistance class, and signoff simulates this netlist as
  extracted.
- In NORMAL the diode is one ``dantenna`` or ``dpantenna`` of the whole
  strip, and Magic swaps l and w against the kit's CDL, which LVS does not
  count because it compares diodes by area.
- The P types' NWell to substrate junction is in no device of the kit's
  extraction, so its current and capacitance, which flow from K to the
  substrate, are not modelled.

signoff's drc, lvs and pex pass for all four, with the kit's extra rules.


5. Junction Measure
===================

``scripts/junction.py`` reads each built GDS with KLayout. It takes the
single top cell, which must be named as the structure, forms the N+ (Activ
not under pSD) and P+ (Activ under pSD) diffusions less GatPoly, and keeps
the one polygon of the junction's type that overlaps the diode marker. It
refuses a structure whose marker is not one polygon, reaches outside the
junction or lies under 0.30 um from a gate. Each edge of the junction is
classed as bounded by a gate, by STI or by other diffusion. It runs as the
``junction`` bench of ``signoff/esd.toml``, whose perimeter rows signoff
judges. The figures of ``$PYTHON_EXE scripts/junction.py`` on the four GDS
files of ``make`` are given below, in um and um2.

============  =========  =====  =====  =====  ================  ===========
Cell          Perimeter  Area   STI    Gate   Marked perimeter  Marked area
============  =========  =====  =====  =====  ================  ===========
DN_NORMAL     100.000    61.41  100.0  0      100.000           61.41
DP_NORMAL     100.000    61.41  100.0  0      100.000           61.41
DN_POLY_STI   100.000    61.41  2.52   97.48  98.800            32.17
DP_POLY_STI   100.000    61.41  2.52   97.48  98.800            32.17
============  =========  =====  =====  =====  ================  ===========

The perimeter and area of each structure equal the hand calculation from its
parameter file within 0.001 um (test ``junction_layouts``).
