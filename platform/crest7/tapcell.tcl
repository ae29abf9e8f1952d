# ------------------------------------------------------------------------------
# tapcell.tcl    crest7 well taps
# ------------------------------------------------------------------------------

# TAP also ends every row, in both flips, so no row end relies on the first
# inner tap. At 18 um every point of a row lies within the latch-up distance
# of a tap, where 36 left alternate rows with their end taps alone.
cut_rows
tapcell -tapcell_master TAP -endcap_master TAP -distance 18
