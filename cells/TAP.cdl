* ------------------------------------------------------------------------------
* TAP.cdl    well and substrate ties
* ------------------------------------------------------------------------------
*
* The ties are wires in LVS, so the cell holds no device.

.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
