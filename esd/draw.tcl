# ------------------------------------------------------------------------------
# draw.tcl    Magic drawing of the ESD diode structures
# ------------------------------------------------------------------------------
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         esd/draw.tcl
# Every esd/CELL.tcl is drawn into $env(CREST_ESD_DIR) (default build/esd). The
# clean layouts are copied to esd/CELL.mag, where they are committed.

source esd/params.tcl
source scripts/draw_common.tcl
drc off
snap internal

set out_dir build/esd
if {[info exists env(CREST_ESD_DIR)]} {set out_dir $env(CREST_ESD_DIR)}
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Kit rules, in microns
# ------------------------------------------------------------------------------

set grid          0.005
set polycut_activ 0.14   ;# Cnt.e
set nwell_tap     0.24   ;# NW.e

# painted types of the N and P structures
array set types {
    n,junction  ndiode  n,junction_cut  ndic  n,diff  ndiff
    n,ring      psd     n,ring_cut      psc
    p,junction  pdiode  p,junction_cut  pdic  p,diff  pdiff
    p,ring      nsd     p,ring_cut      nsc
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

# Every shape is drawn in strip coordinates, with the junction's lower left
# corner at the origin, and shifted so that the cell's lower left is at 0, 0.
set shift_x 0.0
set shift_y 0.0

proc on_grid {value} {
    global grid
    return [expr {floor($value / $grid + 1e-6) * $grid}]
}

proc place {x1 y1 x2 y2} {
    global shift_x shift_y
    box [um [expr {$x1 + $shift_x}]] [um [expr {$y1 + $shift_y}]] \
        [um [expr {$x2 + $shift_x}]] [um [expr {$y2 + $shift_y}]]
}

proc rect {type x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $type
}

# A line of cuts centred in the span from..to, along x at height y (axis x) or
# along y at x (axis y). Returns the outer edges of the first and last cut.
proc cut_line {type axis from to at} {
    global cut cut_space
    set pitch [expr {$cut + $cut_space}]
    set count [expr {int(floor(($to - $from + $cut_space) / $pitch + 1e-6))}]
    if {$count < 1} {
        error "no room for a contact between $from and $to (Cnt.a)"
    }
    set used  [expr {$count * $pitch - $cut_space}]
    set first [expr {$from + [on_grid [expr {($to - $from - $used) / 2.0}]] + $cut / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set centre [expr {$first + $i * $pitch}]
        if {$axis eq "x"} {
            cut_at $type $centre $at
        } else {
            cut_at $type $at $centre
        }
    }
    return [list [expr {$first - $cut / 2.0}] [expr {$first + $used - $cut / 2.0}]]
}

# labelled Metal1 port over a rectangle
proc pin {name index x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c metal1
    port make $index
    port use signal
    port class inout
}

# ------------------------------------------------------------------------------
# Structure
# ------------------------------------------------------------------------------

proc structure {name path} {
    global types cut cut_space cut_activ cut_poly polycut_activ m1_endcap nwell_tap
    global grid shift_x shift_y out_dir

    set params [esd_params $path]
    dict with params {}
    foreach {key value} $params {
        if {$key in {perimeter area} || ![string is double -strict $value]} {
            continue
        }
        if {abs($value / $grid - round($value / $grid)) > 1e-6} {
            error "$path: $key is $value, off the $grid um grid"
        }
    }
    set junction     $types($kind,junction)
    set junction_cut $types($kind,junction_cut)
    set diff         $types($kind,diff)
    set ring         $types($kind,ring)
    set ring_cut     $types($kind,ring_cut)
    set gated        [expr {$family eq "poly_sti"}]
    set h            [expr {$cut / 2.0}]

    # strip Activ, marker and ring, in strip coordinates
    if {$gated} {
        set activ_bottom [expr {-$gate_on_activ}]
        set activ_top    [expr {$width + $gate_on_activ}]
        set marker_bottom $marker_setback
        set marker_top   [expr {$width - $marker_setback}]
    } else {
        set activ_bottom 0.0
        set activ_top    $width
        set marker_bottom 0.0
        set marker_top   $width
    }
    if {$marker_top - $marker_bottom < $cut + 2 * $cut_activ - 1e-6} {
        error "$path: the marked strip is [expr {$marker_top - $marker_bottom}] um wide,\
               too narrow for a contact (Cnt.a, Cnt.c)"
    }
    set inner_x1 [expr {-$ring_space}]
    set inner_y1 [expr {$activ_bottom - $ring_space}]
    set inner_x2 [expr {$length + $ring_space}]
    set inner_y2 [expr {$activ_top + $ring_space}]
    set outer_x1 [expr {$inner_x1 - $ring_width}]
    set outer_y1 [expr {$inner_y1 - $ring_width}]
    set outer_x2 [expr {$inner_x2 + $ring_width}]
    set outer_y2 [expr {$inner_y2 + $ring_width}]
    set margin   [expr {$kind eq "p" ? $nwell_tap : 0.0}]
    set edge_x1  [expr {$outer_x1 - $margin}]
    set edge_y1  [expr {$outer_y1 - $margin}]
    set edge_x2  [expr {$outer_x2 + $margin}]
    set edge_y2  [expr {$outer_y2 + $margin}]
    set shift_x  [expr {-$edge_x1}]
    set shift_y  [expr {-$edge_y1}]

    file delete -force [file join $out_dir $name.mag]
    # a new cell in memory, so that load reads no file
    cellname create $name
    load $name

    # NWell around strip and ring
    if {$kind eq "p"} {
        rect nwell $edge_x1 $edge_y1 $edge_x2 $edge_y2
    }

    # junction strip
    rect $diff 0 $activ_bottom $length $activ_top
    rect $junction 0 $marker_bottom $length $marker_top
    set centre [on_grid [expr {$width / 2.0}]]
    lassign [cut_line $junction_cut x $cut_activ [expr {$length - $cut_activ}] $centre] first last
    set strap [list [expr {$first - $m1_endcap}] [expr {$centre - $h - $m1_endcap}] \
                    [expr {$last + $m1_endcap}] [expr {$centre + $h + $m1_endcap}]]
    rect metal1 {*}$strap

    # dummy gates, joined at the left end
    if {$gated} {
        if {$gate_endcap < $polycut_activ + $cut + $cut_poly - 1e-6} {
            error "$path: gate_endcap is $gate_endcap um, too short to hold the poly contact\
                   (Cnt.e [format %.2f $polycut_activ], Cnt.d [format %.2f $cut_poly])"
        }
        set gate_bottom [expr {$activ_bottom - $gate_on_sti}]
        set gate_top    [expr {$activ_top + $gate_on_sti}]
        set gate_x1     [expr {-$gate_endcap}]
        set gate_x2     [expr {$length + $gate_endcap}]
        rect poly $gate_x1 $gate_bottom $gate_x2 0
        rect poly $gate_x1 $width $gate_x2 $gate_top

        set contact_x [expr {$gate_x1 + $cut_poly + $h}]
        set low_y     [on_grid [expr {$gate_bottom / 2.0}]]
        set high_y    [on_grid [expr {($width + $gate_top) / 2.0}]]
        poly_contact $contact_x $low_y
        poly_contact $contact_x $high_y
        set gate_wire [list [expr {$contact_x - $h}] [expr {$low_y - $h - $m1_endcap}] \
                            [expr {$contact_x + $h}] [expr {$high_y + $h + $m1_endcap}]]
        rect metal1 {*}$gate_wire
    }

    # ring with its contacts and closed Metal1
    set sides [list $outer_x1 $outer_y1 $outer_x2 $inner_y1 \
                    $outer_x1 $inner_y2 $outer_x2 $outer_y2 \
                    $outer_x1 $inner_y1 $inner_x1 $inner_y2 \
                    $inner_x2 $inner_y1 $outer_x2 $inner_y2]
    foreach {x1 y1 x2 y2} $sides {
        rect $ring $x1 $y1 $x2 $y2
    }
    set half_ring [on_grid [expr {$ring_width / 2.0}]]
    set low_row   [expr {$inner_y1 - $half_ring}]
    set high_row  [expr {$inner_y2 + $half_ring}]
    foreach y [list $low_row $high_row] {
        cut_line $ring_cut x [expr {$outer_x1 + $cut_activ}] [expr {$outer_x2 - $cut_activ}] $y
    }
    set column_from [expr {$low_row + $h + $cut_space}]
    set column_to   [expr {$high_row - $h - $cut_space}]
    foreach x [list [expr {$inner_x1 - $half_ring}] [expr {$inner_x2 + $half_ring}]] {
        cut_line $ring_cut y $column_from $column_to $x
    }
    foreach {x1 y1 x2 y2} $sides {
        rect metal1 $x1 $y1 $x2 $y2
    }

    # ports: the strip is the cathode of an N type and the anode of a P type
    set ring_pin [list $outer_x1 $outer_y1 $outer_x2 $inner_y1]
    if {$kind eq "n"} {
        pin A 1 {*}$ring_pin
        pin K 2 {*}$strap
    } else {
        pin A 1 {*}$strap
        pin K 2 {*}$ring_pin
    }
    if {$gated} {
        pin G 3 {*}$gate_wire
    }

    place $edge_x1 $edge_y1 $edge_x2 $edge_y2
    property FIXED_BBOX [box values]
    property generated "esd/draw.tcl from esd/$name.tcl; edit those, not this file"
    finish $name
}

# ------------------------------------------------------------------------------
# Every parameter file
# ------------------------------------------------------------------------------

set drc_failed 0
foreach path [lsort [glob -nocomplain esd/\[A-Z\]*.tcl]] {
    set name [file rootname [file tail $path]]
    if {[catch {structure $name $path} message]} {
        puts "draw.tcl: $message"
        exit 1
    }
}
if {$drc_failed} {
    puts "draw.tcl: Magic DRC errors"
    exit 1
}
quit -noprompt
