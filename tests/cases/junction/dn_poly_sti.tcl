# ------------------------------------------------------------------------------
# dn_poly_sti.tcl    N type strip between two dummy gates
# ------------------------------------------------------------------------------

set kind            n
set family          poly_sti
set length          44.15
set width           5.85
set fingers         1
set gate_on_activ   0.13
set gate_on_sti     0.18
set gate_endcap     0.18
set marker_setback  0.30
set ring_space      2.00
set ring_width      0.60
