# ------------------------------------------------------------------------------
# TAP.tcl    well and substrate ties, two sites
# ------------------------------------------------------------------------------

# no pSD band: the ntap sits in the P zone
set width [frame TAP 2 0]
set h [expr {$cut / 2.0}]
set x [expr {$width / 2.0}]
set tie_half 0.18

# substrate tie, kept 0.34 below the well edge for pSD.b to the neighbours' band
set ptap_top 0.93
rect psd [expr {$x - $tie_half}] $n_zone_bottom [expr {$x + $tie_half}] $ptap_top
set top [cut_column psc $x 0.36 2]
rect metal1 [expr {$x - $h}] 0 [expr {$x + $h}] 0.36

# well tie
set ntap_bottom 1.64
rect nsd [expr {$x - $tie_half}] $ntap_bottom [expr {$x + $tie_half}] $p_zone_top
set bottom [expr {$ntap_bottom + $cut_activ}]
set top [cut_column nsc $x $bottom 3]
rect metal1 [expr {$x - $h}] $top [expr {$x + $h}] $row_height

rail_pins $width 1
finish TAP
