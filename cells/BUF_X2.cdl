* ------------------------------------------------------------------------------
* BUF_X2.cdl    buffer, two output fingers
* ------------------------------------------------------------------------------
*
* Each finger fills the template zones (N 0.69 um, P 1.09 um). The input stage
* is one full finger, close to the 0.64/1.00 um input of sg13g2_buf_2, and the
* output is two. Lengths as in INV_X1: PMOS 0.14 um for lower off current,
* NMOS 0.13 um because a longer NMOS leaks more in this model.

.SUBCKT BUF_X2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=1.09u l=0.14u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=1.09u l=0.14u ng=1 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=1.09u l=0.14u ng=1 m=1
.ENDS
