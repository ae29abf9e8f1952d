# ------------------------------------------------------------------------------
# dp_normal.tcl    P type STI-bounded strip, L + W = 50 um
# ------------------------------------------------------------------------------

set kind            p
set family          normal
set length          40.00
set width           10.00
set fingers         1
set ring_space      1.50
set ring_width      0.80
