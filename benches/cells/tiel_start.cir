TIEL start-up from the worst state
* ------------------------------------------------------------------------------
* tiel_start.cir    TIEL output settling from a bad start
* ------------------------------------------------------------------------------
*
* Run: benches/cells/run.sh (corner, supply and temperature come from it)
* Y starts at the supply, hi low and lo high, which is the state a plain
* cross-coupled tie could keep.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner}
.include extracted/TIEL.spice
.temp {temperature}
.option gmin=1e-18

vdd   vdd 0 {supply}
xdut  y vdd 0 TIEL
cload y 0 5f
.ic v(y)={supply} v(xdut.hi)=0 v(xdut.lo)={supply}

.control
set num_threads=1
tran 1n 2u uic
meas tran y_end    find v(y) at=2u
meas tran t_settle when v(y)=0.1 fall=1
.endc
.end
