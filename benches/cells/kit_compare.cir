INV_X1 and BUF_X2 beside the PDK cells, tt 1.20 V 25 C
* ------------------------------------------------------------------------------
* kit_compare.cir    Extracted cells against sg13g2_inv_1 and sg13g2_buf_2
* ------------------------------------------------------------------------------
*
* Run: benches/cells/run.sh
* The PDK cells are its schematic netlists, with no wiring capacitance, while
* ours are extracted, so the comparison leans slightly towards the PDK.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include extracted/INV_X1.spice
.include extracted/BUF_X2.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25

* ------------------------------------------------------------------------------
* One input ramp, 20% to 80% in 20 ps, into all four cells
* ------------------------------------------------------------------------------

vdd   vdd 0 1.2
vin   a   0 pwl(0 0 1n 0 1.033n 1.2 3n 1.2 3.033n 0)
xinv  a y_inv vdd 0 INV_X1
xkinv y_kinv a vdd 0 sg13g2_inv_1
xbuf  a x_buf vdd 0 BUF_X2
xkbuf x_kbuf a vdd 0 sg13g2_buf_2
c1    y_inv  0 5f
c2    y_kinv 0 5f
c3    x_buf  0 10f
c4    x_kbuf 0 10f

.control
set num_threads=1
tran 1p 5n
meas tran inv_fall trig v(a) val=0.6 rise=1 targ v(y_inv)  val=0.6 fall=1
meas tran kinv_fall trig v(a) val=0.6 rise=1 targ v(y_kinv) val=0.6 fall=1
meas tran inv_rise trig v(a) val=0.6 fall=1 targ v(y_inv)  val=0.6 rise=1
meas tran kinv_rise trig v(a) val=0.6 fall=1 targ v(y_kinv) val=0.6 rise=1
meas tran buf_rise trig v(a) val=0.6 rise=1 targ v(x_buf)  val=0.6 rise=1
meas tran kbuf_rise trig v(a) val=0.6 rise=1 targ v(x_kbuf) val=0.6 rise=1
meas tran buf_fall trig v(a) val=0.6 fall=1 targ v(x_buf)  val=0.6 fall=1
meas tran kbuf_fall trig v(a) val=0.6 fall=1 targ v(x_kbuf) val=0.6 fall=1
.endc
.end
