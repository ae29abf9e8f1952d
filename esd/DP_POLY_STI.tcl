# ------------------------------------------------------------------------------
# DP_POLY_STI.tcl    P+ diode in NWell bounded by two dummy PMOS gates
# ------------------------------------------------------------------------------

set kind            p
set family          poly_sti
set fingers         1

# junction strip between the gate edges, um
set length          48.74
set width           1.26
set marker_setback  0.30   ;# a marker on the gate edge drops that MOS terminal

# dummy gates, um
set gate_on_activ   0.13   ;# Gat.a2
set gate_on_sti     0.18   ;# Gat.c of the extra rules
set gate_endcap     0.50   ;# holds the poly contact, Cnt.e

# N+ well ring, um
set ring_space      1.00
set ring_width      0.50
