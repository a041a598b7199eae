Osatune supply current in power-down, divider as gates
.include $ROOT/spice/osatune.spice
.include $ROOT/build/gates/divider.spice

.param n=25

* SUPPLY
* The bench's own drivers sit on a supply of their own, out of the macro's current
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* INPUTS
* PD is held high and the reference keeps running, as between frames
vref refsrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
xrefbuf REF refsrc VBENCH 0 sg13g2_buf_1
vpd pdsrc 0 {vdd}
xpdbuf PD pdsrc VBENCH 0 sg13g2_buf_1
.include $ROOT/benches/pins.inc

* MACRO
xdut VDD 0 REF PD N0 N1 N2 N3 N4 TRIM0 TRIM1 TRIM2 CLKOUT osatune
ctree CLKOUT 0 200f

* SHARES
* The same blocks wired as in the macro, each on a supply of its own, so that every block's
* share of the power-down current can be read
vsref SREF 0 {vdd}
vsbias SBIAS 0 {vdd}
vsitrim SITRIM 0 {vdd}
vscp SCP 0 {vdd}
vspfd SPFD 0 {vdd}
vsvco SVCO 0 {vdd}
vsdrive SDRIVE 0 {vdd}
vsdiv SDIV 0 {vdd}
xsrefgate SREF 0 REF PD sREFG refgate
xsbias SBIAS 0 PD sIREF bias
xsitrim SITRIM 0 PD sIREF TRIM0 TRIM1 TRIM2 sICP itrim
xscp SCP 0 PD sUP sUPB sDN sDNB sICP sVCTRL cp
xslpf sVCTRL 0 PD lpf
xspfd SPFD 0 PD sREFG sFB sUP sUPB sDN sDNB pfd
xsvco SVCO 0 PD sVCTRL sCKV vco
xsdrive1 sCKOUTA sCKV SDRIVE 0 sg13g2_buf_2
xsdrive2 sCLKOUT sCKOUTA SDRIVE 0 sg13g2_buf_8
csload sCLKOUT 0 200f
xsckbuf sCKD sCKV SDIV 0 sg13g2_buf_2
xsdiv sCKD PD N0 N1 N2 N3 N4 sFBD SDIV 0 divider
xsfbbuf sFB sFBD SDIV 0 sg13g2_buf_1

.option method=gear
* Everything but the reference gate's input is static, so steps of up to 5 ns serve. The REF edges
* are breakpoints of its source and keep their own short steps.
.tran 5n 1.5u

* FIVE REFERENCE PERIODS AFTER 1 US
.meas tran i_total avg i(vdd) from=1u to=1.5u
.meas tran i_ref avg i(vsref) from=1u to=1.5u
.meas tran i_bias avg i(vsbias) from=1u to=1.5u
.meas tran i_itrim avg i(vsitrim) from=1u to=1.5u
.meas tran i_cp avg i(vscp) from=1u to=1.5u
.meas tran i_pfd avg i(vspfd) from=1u to=1.5u
.meas tran i_vco avg i(vsvco) from=1u to=1.5u
.meas tran i_drive avg i(vsdrive) from=1u to=1.5u
.meas tran i_div avg i(vsdiv) from=1u to=1.5u
.meas tran i_ua param='-i_total * 1e6'
.meas tran share_ref_na param='-i_ref * 1e9'
.meas tran share_bias_na param='-i_bias * 1e9'
.meas tran share_itrim_na param='-i_itrim * 1e9'
.meas tran share_cp_na param='-i_cp * 1e9'
.meas tran share_pfd_na param='-i_pfd * 1e9'
.meas tran share_vco_na param='-i_vco * 1e9'
.meas tran share_drive_na param='-i_drive * 1e9'
.meas tran share_div_na param='-i_div * 1e9'
.meas tran shares_ua param='-(i_ref + i_bias + i_itrim + i_cp + i_pfd + i_vco + i_drive + i_div) * 1e6'
.end
