crest-bound inverter length sweep, ss 1.08 V 125 C
* ------------------------------------------------------------------------------
* ss.cir    Length sweep at slow, 1.08 V, 125 C
* ------------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.param vsupply = 1.08
.temp 125
.include sweep.inc
.end
