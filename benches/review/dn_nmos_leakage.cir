DN_NMOS pad leakage parts, tt 1.20 V
* ------------------------------------------------------------------------------
* dn_nmos_leakage.cir    Junction and channel parts of DN_NMOS leakage
* ------------------------------------------------------------------------------
*
* Run: benches/review/run.sh
* The pad is the cathode K at 1.2 V. Anode A, gate G and body are at 0 V, so
* every current below flows out of the pad terminal.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib
.option gmin=1e-18

* ------------------------------------------------------------------------------
* Junction and 96 um of bounding gate
* ------------------------------------------------------------------------------

vjunction  k_junction  0 1.2
vwide      k_wide      0 1.2
vnarrow    k_narrow    0 1.2
xjunction  0 k_junction dantenna l=0.78u w=49.22u
xwide      k_wide   0 0 0 sg13_lv_nmos w=96u l=0.13u ng=1 m=1
xnarrow    k_narrow 0 0 0 sg13_lv_nmos w=1u  l=0.13u ng=1 m=96

.control
set num_threads=1
foreach temperature 25 125
    set temp = $temperature
    op
    let junction_pa    = -i(vjunction) * 1e12
    let channel_wide   = -i(vwide) * 1e12
    let channel_narrow = -i(vnarrow) * 1e12
    let total_wide     = junction_pa + channel_wide
    let total_narrow   = junction_pa + channel_narrow
    print junction_pa channel_wide channel_narrow total_wide total_narrow
end
.endc
.end
