* ------------------------------------------------------------------------------
* DP_NORMAL.cdl    STI-bounded P+ diode in NWell
* ------------------------------------------------------------------------------
*
* The junction strip is 48.74 x 1.26 um (esd/DP_NORMAL.tcl), marked whole.

.SUBCKT DP_NORMAL A K
*.PININFO A:B K:B
D0 A K dpantenna m=1 w=1.26u l=48.74u a=61.4124p p=100u
.ENDS
