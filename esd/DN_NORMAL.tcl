# ------------------------------------------------------------------------------
# DN_NORMAL.tcl    STI-bounded N+ diode in the substrate
# ------------------------------------------------------------------------------

set kind        n
set family      normal
set fingers     1

# junction strip, um
set length      48.74
set width       1.26

# P+ substrate ring, um
set ring_space  1.00
set ring_width  0.50
