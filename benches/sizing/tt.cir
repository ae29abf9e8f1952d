crest-bound inverter length sweep, tt 1.20 V 25 C
* ------------------------------------------------------------------------------
* tt.cir    Length sweep at typical, 1.20 V, 25 C
* ------------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vsupply = 1.20
.temp 25
.include sweep.inc
.end
