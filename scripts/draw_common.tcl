# ------------------------------------------------------------------------------
# draw_common.tcl    contact rules and primitives of the Magic drawings
# ------------------------------------------------------------------------------
#
# Sourced by cells/draw.tcl and esd/draw.tcl, each of which defines its own
# rect (the ESD script shifts every shape).

set cut        0.16   ;# Cnt.a
set cut_space  0.18   ;# Cnt.b
set cut_activ  0.07   ;# Cnt.c
set cut_poly   0.07   ;# Cnt.d
set m1_endcap  0.05   ;# M1.c1

proc um {value} {
    return [format %.3fum $value]
}

# one contact cut of the given type centred on (x, y)
proc cut_at {type x y} {
    global cut
    set h [expr {$cut / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# poly contact with its poly pad; (x, y) is the cut centre
proc poly_contact {x y} {
    global cut cut_poly
    set h [expr {$cut / 2.0 + $cut_poly}]
    rect poly [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    cut_at polycont $x $y
}

# save the cell, then run Magic's DRC on it and flag the run on any error
proc finish {name} {
    global out_dir
    select top cell
    save [file join $out_dir $name.mag]
    drc on
    drc check
    drc catchup
    set errors [drc listall why]
    if {[llength $errors] > 0} {
        puts "DRC $name: $errors"
        set ::drc_failed 1
    }
    drc off
}
