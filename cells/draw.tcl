# ------------------------------------------------------------------------------
# draw.tcl    Magic drawing of the crest7 row cells
# ------------------------------------------------------------------------------
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         cells/draw.tcl
# The cells are written to $env(CREST_MAG_DIR) (default build/mag), from the template
# $env(CREST_TEMPLATE) (default tech/template.tcl). `make views` copies them into
# cells/, where they are committed.

set template tech/template.tcl
if {[info exists env(CREST_TEMPLATE)]} {set template $env(CREST_TEMPLATE)}
source $template
source scripts/draw_common.tcl
drc off
snap internal

set out_dir build/mag
if {[info exists env(CREST_MAG_DIR)]} {set out_dir $env(CREST_MAG_DIR)}
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Device rules, in microns
# ------------------------------------------------------------------------------

set cut_gate       0.11   ;# Cnt.f
set gate_endcap    0.18   ;# Gat.c
set gate_space_min 0.18   ;# Gat.b
set gate_n         0.13   ;# NMOS length
set gate_p         0.14   ;# PMOS length, for lower off current
set half_rail      [expr {$rail_width / 2.0}]

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc rect {type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

# a column of contacts at x, bottom cut starting at y, and the Metal1 over them
proc cut_column {type x y count} {
    global cut cut_space m1_endcap
    for {set i 0} {$i < $count} {incr i} {
        set bottom [expr {$y + $i * ($cut + $cut_space)}]
        cut_at $type $x [expr {$bottom + $cut / 2.0}]
    }
    set top [expr {$y + $count * $cut + ($count - 1) * $cut_space}]
    set h [expr {$cut / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {$y - $m1_endcap}] [expr {$x + $h}] [expr {$top + $m1_endcap}]
    return $top
}

# vertical gate line from its left edge; it widens to the PMOS length above the well edge
proc gate {x1 y1 y2} {
    global gate_n gate_p well_edge
    if {$y2 <= $well_edge} {
        rect poly $x1 $y1 [expr {$x1 + $gate_n}] $y2
        return
    }
    rect poly $x1 $y1 [expr {$x1 + $gate_n}] $well_edge
    rect poly $x1 $well_edge [expr {$x1 + $gate_p}] $y2
}

# labelled Metal1 port over a rectangle
proc pin {name index x1 y1 x2 y2 use class} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c metal1
    port make $index
    port use $use
    port class $class
}

# ------------------------------------------------------------------------------
# Cell frame: boundary, rails, NWell, pSD band
# ------------------------------------------------------------------------------

proc frame {name sites {psd_band 1}} {
    global site_name site_width row_height half_rail well_edge nwell_top nwell_side_overhang psd_band_top
    global out_dir
    file delete -force [file join $out_dir $name.mag]
    # a new cell in memory, so that load reads no file
    cellname create $name
    load $name
    set width [expr {$sites * $site_width}]

    rect nwell [expr {-$nwell_side_overhang}] $well_edge \
        [expr {$width + $nwell_side_overhang}] $nwell_top
    rect metal1 0 [expr {-$half_rail}] $width $half_rail
    rect metal1 0 [expr {$row_height - $half_rail}] $width [expr {$row_height + $half_rail}]

    # pSD spans the P zone so that flipped rows meet across the VDD edge (pSD.b)
    if {$psd_band} {
        box [um 0] [um $well_edge] [um $width] [um $psd_band_top]
        property MASKHINTS_PSD {*}[box values]
    }

    box [um 0] [um 0] [um $width] [um $row_height]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite $site_name
    property LEFsymmetry "X Y"
    property generated "cells/draw.tcl from tech/template.tcl; edit those, not this file"
    return $width
}

proc rail_pins {width first} {
    global row_height half_rail
    pin VDD $first 0 [expr {$row_height - $half_rail}] $width [expr {$row_height + $half_rail}] power inout
    pin VSS [expr {$first + 1}] 0 [expr {-$half_rail}] $width $half_rail ground inout
}

set drc_failed 0
foreach cell_script [lsort [glob cells/draw/*.tcl]] {
    source $cell_script
}
if {$drc_failed} {
    puts "draw.tcl: Magic DRC errors"
    exit 1
}
quit -noprompt
