# ------------------------------------------------------------------------------
# INV_X1.tcl    inverter, one finger, three sites
# ------------------------------------------------------------------------------

set width [frame INV_X1 3]
set h [expr {$cut / 2.0}]

# columns
set x_source 0.40
set x_gate   [expr {$x_source + $h + $cut_gate}]
set x_drain  [expr {$x_gate + $gate_p + $cut_gate + $h}]
set left     [expr {$x_source - $h - $cut_activ}]
set right    [expr {$x_drain + $h + $cut_activ}]

# diffusion and gate
rect ndiff $left $n_zone_bottom $right $n_zone_top
rect pdiff $left $p_zone_bottom $right $p_zone_top
gate $x_gate [expr {$n_zone_bottom - $gate_endcap}] [expr {$p_zone_top + $gate_endcap}]

# source and drain contacts
set n_cut 0.37
set p_cut 1.66
cut_column ndc $x_source $n_cut 2
cut_column ndc $x_drain  $n_cut 2
set p_top [cut_column pdc $x_source $p_cut 3]
cut_column pdc $x_drain $p_cut 3

# rail straps
rect metal1 [expr {$x_source - $h}] 0 [expr {$x_source + $h}] $n_cut
rect metal1 [expr {$x_source - $h}] $p_top [expr {$x_source + $h}] $row_height

# output
set y_left   [expr {$x_drain - $h}]
set y_right  [expr {$x_drain + $h + 0.08}]
rect metal1 $y_left [expr {$n_cut - $m1_endcap}] $y_right [expr {$p_top + $m1_endcap}]
# a stub in the gap between the zones, over the 1.20 um routing column and the
# 1.26 um track, so that Via1 lands on the grid in every flip
set stub_bottom 1.10
set stub_top    1.42
set stub_right  1.31
rect metal1 $y_right $stub_bottom $stub_right $stub_top

# input, on a poly pad left of the gate
set a_x [expr {$x_gate + $gate_n - $h - $cut_poly}]
set a_y 1.23
poly_contact $a_x $a_y
set a_right [expr {$a_x + $h}]
rect metal1 0.20 [expr {$a_y - $h - $m1_endcap}] $a_right [expr {$a_y + $h + $m1_endcap}]

pin A 1 0.20 [expr {$a_y - $h - $m1_endcap}] $a_right [expr {$a_y + $h + $m1_endcap}] signal input
pin Y 2 $y_left [expr {$n_cut - $m1_endcap}] $y_right [expr {$p_top + $m1_endcap}] signal output
pin Y 2 $y_right $stub_bottom $stub_right $stub_top signal output
rail_pins $width 3
finish INV_X1
