# ------------------------------------------------------------------------------
# DP_NORMAL.tcl    STI-bounded P+ diode in NWell
# ------------------------------------------------------------------------------

set kind        p
set family      normal
set fingers     1

# junction strip, um
set length      48.74
set width       1.26

# N+ well ring, um
set ring_space  1.00
set ring_width  0.50
