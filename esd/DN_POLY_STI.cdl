* ------------------------------------------------------------------------------
* DN_POLY_STI.cdl    N+ diode bounded by two dummy NMOS gates
* ------------------------------------------------------------------------------
*
* Sizes from esd/DN_POLY_STI.tcl. The junction is 48.74 x 1.26 um between the
* gate edges, but the diode instance covers only the marked part, which is held
* 0.30 um back from each gate (48.74 x 0.66 um). Each gate lies 0.13 um on the
* strip over its whole length, and its one diffusion is both source and drain.

.SUBCKT DN_POLY_STI A K G
*.PININFO A:B K:B G:B
D0  A K dantenna m=1 w=0.66u l=48.74u a=32.1684p p=98.8u
MN0 K G K A sg13_lv_nmos w=48.74u l=0.13u ng=1 m=1
MN1 K G K A sg13_lv_nmos w=48.74u l=0.13u ng=1 m=1
.ENDS
