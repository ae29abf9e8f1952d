ESD pad capacitance at 1 MHz beside the PDK pad diodes
* ------------------------------------------------------------------------------
* capacitance.sp    Pad capacitance of the ESD structures and pad diodes
* ------------------------------------------------------------------------------

* The pad is K on the N types and A on the P types. Each pad source carries
* the 1 V AC drive, so its current is the pad admittance. Every other port is
* an AC ground, with G at A (N types) or at K (P types) as in the leakage
* bench. The guard ring of a PDK pad diode is held at 0 V.

* ------------------------------------------------------------------------------
* N types, pad K at the reverse bias
* ------------------------------------------------------------------------------

vpad_dn_normal_0v     pad_dn_normal_0v     0  dc 0    ac 1
xdn_normal_0v         0  pad_dn_normal_0v         DN_NORMAL
vpad_dn_normal_1v2    pad_dn_normal_1v2    0  dc 1.2  ac 1
xdn_normal_1v2        0  pad_dn_normal_1v2        DN_NORMAL

vpad_dn_poly_sti_0v   pad_dn_poly_sti_0v   0  dc 0    ac 1
xdn_poly_sti_0v       0  pad_dn_poly_sti_0v   0   DN_POLY_STI
vpad_dn_poly_sti_1v2  pad_dn_poly_sti_1v2  0  dc 1.2  ac 1
xdn_poly_sti_1v2      0  pad_dn_poly_sti_1v2  0   DN_POLY_STI

vpad_dcn_0v           pad_dcn_0v           0  dc 0    ac 1
xdcn_0v               0  pad_dcn_0v           0   sg13g2_DCNDiode
vpad_dcn_1v2          pad_dcn_1v2          0  dc 1.2  ac 1
xdcn_1v2              0  pad_dcn_1v2          0   sg13g2_DCNDiode

* ------------------------------------------------------------------------------
* P types, pad A at 0 V and K at the reverse bias
* ------------------------------------------------------------------------------

vpad_dp_normal_0v     pad_dp_normal_0v     0  dc 0    ac 1
vwell_dp_normal_0v    well_dp_normal_0v    0  dc 0
xdp_normal_0v         pad_dp_normal_0v     well_dp_normal_0v     DP_NORMAL
vpad_dp_normal_1v2    pad_dp_normal_1v2    0  dc 0    ac 1
vwell_dp_normal_1v2   well_dp_normal_1v2   0  dc 1.2
xdp_normal_1v2        pad_dp_normal_1v2    well_dp_normal_1v2    DP_NORMAL

vpad_dp_poly_sti_0v   pad_dp_poly_sti_0v   0  dc 0    ac 1
vwell_dp_poly_sti_0v  well_dp_poly_sti_0v  0  dc 0
xdp_poly_sti_0v       pad_dp_poly_sti_0v   well_dp_poly_sti_0v   well_dp_poly_sti_0v   DP_POLY_STI
vpad_dp_poly_sti_1v2  pad_dp_poly_sti_1v2  0  dc 0    ac 1
vwell_dp_poly_sti_1v2 well_dp_poly_sti_1v2 0  dc 1.2
xdp_poly_sti_1v2      pad_dp_poly_sti_1v2  well_dp_poly_sti_1v2  well_dp_poly_sti_1v2  DP_POLY_STI

vpad_dcp_0v           pad_dcp_0v           0  dc 0    ac 1
vwell_dcp_0v          well_dcp_0v          0  dc 0
xdcp_0v               pad_dcp_0v           well_dcp_0v           0   sg13g2_DCPDiode
vpad_dcp_1v2          pad_dcp_1v2          0  dc 0    ac 1
vwell_dcp_1v2         well_dcp_1v2         0  dc 1.2
xdcp_1v2              pad_dcp_1v2          well_dcp_1v2          0   sg13g2_DCPDiode

* ------------------------------------------------------------------------------
* AC run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=8
ac lin 1 1meg 1meg

* a source's current leaves the circuit, so a capacitive pad gives -jwC
let to_ff = -1e15/(2*pi*real(frequency))

let DN_NORMAL_0v_ff         = imag(i(vpad_dn_normal_0v))    * to_ff
let DN_NORMAL_1v2_ff        = imag(i(vpad_dn_normal_1v2))   * to_ff
let DN_POLY_STI_0v_ff       = imag(i(vpad_dn_poly_sti_0v))  * to_ff
let DN_POLY_STI_1v2_ff      = imag(i(vpad_dn_poly_sti_1v2)) * to_ff
let DP_NORMAL_0v_ff         = imag(i(vpad_dp_normal_0v))    * to_ff
let DP_NORMAL_1v2_ff        = imag(i(vpad_dp_normal_1v2))   * to_ff
let DP_POLY_STI_0v_ff       = imag(i(vpad_dp_poly_sti_0v))  * to_ff
let DP_POLY_STI_1v2_ff      = imag(i(vpad_dp_poly_sti_1v2)) * to_ff
let sg13g2_DCNDiode_0v_ff   = imag(i(vpad_dcn_0v))          * to_ff
let sg13g2_DCNDiode_1v2_ff  = imag(i(vpad_dcn_1v2))         * to_ff
let sg13g2_DCPDiode_0v_ff   = imag(i(vpad_dcp_0v))          * to_ff
let sg13g2_DCPDiode_1v2_ff  = imag(i(vpad_dcp_1v2))         * to_ff

print DN_NORMAL_0v_ff
print DN_NORMAL_1v2_ff
print DN_POLY_STI_0v_ff
print DN_POLY_STI_1v2_ff
print DP_NORMAL_0v_ff
print DP_NORMAL_1v2_ff
print DP_POLY_STI_0v_ff
print DP_POLY_STI_1v2_ff
print sg13g2_DCNDiode_0v_ff
print sg13g2_DCNDiode_1v2_ff
print sg13g2_DCPDiode_0v_ff
print sg13g2_DCPDiode_1v2_ff
.endc

.end
