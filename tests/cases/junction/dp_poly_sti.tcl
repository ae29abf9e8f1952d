# ------------------------------------------------------------------------------
# dp_poly_sti.tcl    P type strip between two dummy gates
# ------------------------------------------------------------------------------

set kind            p
set family          poly_sti
set length          45.50
set width           4.50
set fingers         1
set gate_on_activ   0.20
set gate_on_sti     0.25
set gate_endcap     0.30
set marker_setback  0.30
set ring_space      2.50
set ring_width      0.60
