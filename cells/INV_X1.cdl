* ------------------------------------------------------------------------------
* INV_X1.cdl    inverter, one finger
* ------------------------------------------------------------------------------
*
* Widths fill the template zones (N 0.69 um, P 1.09 um), 4% less than
* sg13g2_inv_1. The PMOS is 0.14 um long because its off current sets leakage
* with the input high: the tt mean leakage falls to 0.85 of the kit sizes for
* 9.5% more rising delay. A longer NMOS leaks more in this model, so it stays
* at 0.13 um. Figures from benches/sizing/run.sh.

.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.14u ng=1 m=1
.ENDS
