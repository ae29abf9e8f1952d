# ------------------------------------------------------------------------------
# setRC.tcl    crest7 wire parasitics
# ------------------------------------------------------------------------------

# Per-layer resistance and capacitance come from the kit's technology LEF.
set_wire_rc -signal -layers {Metal2 Metal3}
set_wire_rc -clock  -layers {Metal4 Metal5}
