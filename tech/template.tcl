# ------------------------------------------------------------------------------
# template.tcl    crest7 row template, in microns
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Row and site
# ------------------------------------------------------------------------------

set row_height              2.94   ;# 7 Metal1 tracks of 0.42
set site_name               crest7
set site_width              0.48   ;# Metal2 pitch of the kit's technology LEF
set site_symmetry           Y

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

set rail_width              0.28   ;# 0.20 to a track-1 wire (M1.b 0.18)

# ------------------------------------------------------------------------------
# Device zones
# ------------------------------------------------------------------------------

set activ_margin            0.27   ;# Gat.c 0.18 plus half of Gat.b across a flipped rail
set n_zone_bottom           0.27
set n_zone_top              0.96
set p_zone_bottom           1.58
set p_zone_top              2.67
set well_edge               1.27   ;# NWell and pSD edge (NW.c, NW.d 0.31, pSD.i, pSD.j 0.30)
set nwell_top               2.98   ;# NW.c 0.31 above the P zone, so NWell passes the VDD edge
set nwell_side_overhang     0.13   ;# NW.c 0.31 at P Activ 0.18 inside a side edge
set psd_band_top            3.10   ;# pSD.b across the VDD edge; pSD.a 0.31 where bands meet corner to corner
set finger_width_max        1.78   ;# N plus P Activ width per finger

# ------------------------------------------------------------------------------
# Gates and side edges
# ------------------------------------------------------------------------------

set gate_pitch_contacted    0.51   ;# Gat.a 0.13, Cnt.f 0.11, Cnt.a 0.16
set gate_pitch_uncontacted  0.31   ;# Gat.a 0.13, Gat.b 0.18
set side_activ_min          0.105  ;# half of Act.b
set side_poly_min           0.09   ;# half of Gat.b
set side_metal1_min         0.09   ;# half of M1.b
set side_pdiff_min          0.18   ;# pSD.c 0.18 where the band ends at a side edge

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

set tap_pitch               36.0   ;# LU.a, LU.b 20 from any device to a tie
