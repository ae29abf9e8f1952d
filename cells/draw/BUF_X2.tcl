# ------------------------------------------------------------------------------
# BUF_X2.tcl    buffer, one input finger and two output fingers, five sites
# ------------------------------------------------------------------------------
#
# Columns from left: n1 drain, A gate, shared source, two output gates around X,
# outer source. n1 climbs the left column and crosses the P zone under the
# shared source contact to reach the output gates, so that the A contact can
# sit alone in the gap between the zones.

set width [frame BUF_X2 5]
set h [expr {$cut / 2.0}]
set pad [expr {$h + $cut_poly}]
set m1_space 0.18

# columns
set x_n1     0.33
set x_a_gate [expr {$x_n1 + $h + $cut_gate}]
set a_x      [expr {$x_n1 + $h + $m1_space + $h}]
set n1_x     [expr {$a_x + 2 * $pad + $gate_space_min}]
set x_g2     [expr {$n1_x + $pad - $gate_n}]
set x_source [expr {($x_a_gate + $gate_p + $x_g2) / 2.0}]
set x_out    [expr {$x_g2 + $gate_p + $cut_gate + $h}]
set x_g3     [expr {$x_out + $h + $cut_gate}]
set x_outer  [expr {$x_g3 + $gate_p + $cut_gate + $h}]
set left     [expr {$x_n1 - $h - $cut_activ}]
set right    [expr {$x_outer + $h + $cut_activ}]

# diffusion and gates
rect ndiff $left $n_zone_bottom $right $n_zone_top
rect pdiff $left $p_zone_bottom $right $p_zone_top
set gate_bottom [expr {$n_zone_bottom - $gate_endcap}]
set gate_top    [expr {$p_zone_top + $gate_endcap}]
foreach x [list $x_a_gate $x_g2 $x_g3] {
    gate $x $gate_bottom $gate_top
}

# source and drain contacts
set n_cut   0.37
set p_cut   1.66
set n1_wire_bottom 1.90
set n1_wire_top    2.10
set p_top [cut_column pdc $x_n1 $p_cut 3]
foreach x [list $x_n1 $x_source $x_out $x_outer] {
    cut_column ndc $x $n_cut 2
}
foreach x [list $x_out $x_outer] {
    cut_column pdc $x $p_cut 3
}

# shared source: one P cut above the n1 wire
set shared_cut [expr {$n1_wire_top + $m1_space + $m1_endcap}]
set shared_top [cut_column pdc $x_source $shared_cut 1]

# rail straps
foreach x [list $x_source $x_outer] {
    rect metal1 [expr {$x - $h}] 0 [expr {$x + $h}] $n_cut
}
rect metal1 [expr {$x_source - $h}] $shared_top [expr {$x_source + $h}] $row_height
rect metal1 [expr {$x_outer - $h}] $p_top [expr {$x_outer + $h}] $row_height

# n1: left column, wire across the P zone, down to the output gate contact
set n1_y 1.36
rect metal1 [expr {$x_n1 - $h}] [expr {$n_cut - $m1_endcap}] [expr {$x_n1 + $h}] [expr {$p_top + $m1_endcap}]
rect metal1 [expr {$x_n1 - $h}] $n1_wire_bottom [expr {$n1_x + $h}] $n1_wire_top
rect metal1 [expr {$n1_x - $h}] [expr {$n1_y - $h - $m1_endcap}] [expr {$n1_x + $h}] $n1_wire_top
poly_contact $n1_x $n1_y
rect poly [expr {$n1_x - $pad}] [expr {$n1_y - $pad}] [expr {$x_g3 + $gate_p}] [expr {$n1_y + $pad}]

# output
set x_left  [expr {$x_out - $h}]
set x_right [expr {$x_out + $h + 0.08}]
rect metal1 $x_left [expr {$n_cut - $m1_endcap}] $x_right [expr {$p_top + $m1_endcap}]
# a stub between the outer source straps, over the 1.68 um routing column and
# the 1.26 um track, so that Via1 lands on the grid in every flip
set stub_bottom 1.10
set stub_top    1.42
set stub_right  1.79
rect metal1 $x_right $stub_bottom $stub_right $stub_top

# input
set a_y 1.23
poly_contact $a_x $a_y
rect poly $x_a_gate [expr {$a_y - $pad}] [expr {$a_x + $pad}] [expr {$a_y + $pad}]
set a_right [expr {$a_x + $h + 0.14}]
set a_bottom [expr {$a_y - $h - $m1_endcap}]
set a_top [expr {$a_y + $h + $m1_endcap + 0.10}]
rect metal1 [expr {$a_x - $h}] $a_bottom $a_right $a_top

pin A 1 [expr {$a_x - $h}] $a_bottom $a_right $a_top signal input
pin X 2 $x_left [expr {$n_cut - $m1_endcap}] $x_right [expr {$p_top + $m1_endcap}] signal output
pin X 2 $x_right $stub_bottom $stub_right $stub_top signal output
rail_pins $width 3
finish BUF_X2
