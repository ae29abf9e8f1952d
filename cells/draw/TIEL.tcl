# ------------------------------------------------------------------------------
# TIEL.tcl    tie-low, four sites
# ------------------------------------------------------------------------------
#
# A diode-connected NMOS holds lo near VSS, the PMOS it gates holds hi at VDD,
# and hi turns on the output NMOS. No gate is tied to a rail. The devices are
# narrow because the cell only holds a level, and a narrower output gate
# tunnels less.

set width [frame TIEL 4]
set h [expr {$cut / 2.0}]
set pad [expr {$h + $cut_poly}]
set m1_space 0.18

# columns
set x_y      0.30
set hi_x     [expr {$x_y + $h + 0.02 + $m1_space + $h}]
set x_hi     [expr {$hi_x - $pad}]
set x_source [expr {$x_hi + $gate_n + $cut_gate + $h}]
set x_lo     [expr {$x_source + $h + $cut_gate}]
set x_drain  [expr {$x_lo + $gate_p + $cut_gate + $h}]
set n_left   [expr {$x_y - $h - $cut_activ}]
set p_left   [expr {$x_source - $h - $cut_activ}]
set right    [expr {$x_drain + $h + $cut_activ}]

# diffusion: N 0.42 wide, P 0.50 wide
set n_cut     0.37
set n_top     [expr {$n_zone_bottom + 0.42}]
set p_bottom  [expr {$p_zone_top - 0.50}]
rect ndiff $n_left $n_zone_bottom $right $n_top
rect pdiff $p_left $p_bottom $right $p_zone_top

# gates: hi over N only, lo over both
set hi_y 1.23
gate $x_hi [expr {$n_zone_bottom - $gate_endcap}] [expr {$hi_y + $pad}]
gate $x_lo [expr {$n_zone_bottom - $gate_endcap}] [expr {$p_zone_top + $gate_endcap}]

# contacts
foreach x [list $x_y $x_source $x_drain] {
    cut_column ndc $x $n_cut 1
}
set p_cut [expr {$p_bottom + $cut_activ + 0.09}]
set p_top [cut_column pdc $x_source $p_cut 1]
cut_column pdc $x_drain $p_cut 1

# rail straps
rect metal1 [expr {$x_source - $h}] 0 [expr {$x_source + $h}] $n_cut
rect metal1 [expr {$x_source - $h}] $p_top [expr {$x_source + $h}] $row_height

# lo: drain column up to a contact on the lo gate pad
set lo_y $hi_y
poly_contact $x_drain $lo_y
rect poly $x_lo [expr {$lo_y - $pad}] [expr {$x_drain + $pad}] [expr {$lo_y + $pad}]
rect metal1 [expr {$x_drain - $h}] [expr {$n_cut - $m1_endcap}] [expr {$x_drain + $h}] [expr {$lo_y + $h + $m1_endcap}]

# hi: PMOS drain, wire below the shared source contact, down to the hi gate pad
set hi_wire_bottom 1.61
set hi_wire_top    1.85
poly_contact $hi_x $hi_y
rect metal1 [expr {$x_drain - $h}] $hi_wire_bottom [expr {$x_drain + $h}] [expr {$p_top + $m1_endcap}]
rect metal1 [expr {$hi_x - $h}] $hi_wire_bottom [expr {$x_drain + $h}] $hi_wire_top
rect metal1 [expr {$hi_x - $h}] [expr {$hi_y - $h - $m1_endcap}] [expr {$hi_x + $h}] $hi_wire_top

# output
set y_left  [expr {$x_y - $h - 0.03}]
set y_right [expr {$x_y + $h + 0.02}]
set y_top   2.55
rect metal1 $y_left [expr {$n_cut - $m1_endcap}] $y_right $y_top

pin Y 1 $y_left [expr {$n_cut - $m1_endcap}] $y_right $y_top signal output
rail_pins $width 2
finish TIEL
