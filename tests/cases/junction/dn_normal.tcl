# ------------------------------------------------------------------------------
# dn_normal.tcl    N type STI-bounded strip, L + W = 50 um
# ------------------------------------------------------------------------------

set kind            n
set family          normal
set length          42.37
set width           7.63
set fingers         1
set ring_space      1.20
set ring_width      0.60
