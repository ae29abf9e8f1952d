* ------------------------------------------------------------------------------
* TIEL.cdl    tie-low
* ------------------------------------------------------------------------------
*
* MND is diode-connected, so lo rests near VSS and MP holds hi at VDD, which
* turns MNY on. No gate connects to a rail. The cell only holds a level, so the
* devices are narrow: MNY at 0.42 um tunnels less through its gate than the
* 0.88 um output of sg13g2_tielo. PMOS 0.14 um long as in INV_X1.

.SUBCKT TIEL Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MNY Y hi VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MND lo lo VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP hi lo VDD VDD sg13_lv_pmos w=0.50u l=0.14u ng=1 m=1
.ENDS
