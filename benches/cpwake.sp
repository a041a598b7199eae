cpwake bench: pump gate lines 0.5 us after PD falls

* SUPPLIES
vdd VDD 0 {vdd}

* POWER-DOWN RELEASE
vpds PDS 0 pwl(0 {vdd} 0.1u {vdd} 0.1005u 0)
xpdbuf PD PDS VDD 0 sg13g2_buf_1

* TRIM CODE
vt0 TRIM0 0 {vdd*(trim-2*floor(trim/2))}
vt1 TRIM1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 TRIM2 0 {vdd*floor(trim/4)}

* PUMP IDLE
vup UP 0 0
vupb UPB 0 {vdd}
vdn DN 0 0
vdnb DNB 0 {vdd}

* DEVICES UNDER TEST
xbias VDD 0 PD IREF bias
xtrim VDD 0 PD IREF TRIM0 TRIM1 TRIM2 ICP itrim
xcp VDD 0 PD UP UPB DN DNB ICP OUT cp
vout OUT 0 {vdd/2}

.option method=gear reltol=1e-4

.control
set noaskquit
tran 1n 3.3u

* ERRORS AT 0.5 US
* Each line's level is its gate-source voltage (VDD - ICP, VBN), and its final value is taken
* 3 us after PD falls.
meas tran t_pd when v(pd)=0.5 fall=1
let t_check = t_pd + 0.5u
let t_final = t_pd + 3u
meas tran vdd_final find v(vdd) at=$&t_final
meas tran icp_check find v(icp) at=$&t_check
meas tran icp_final find v(icp) at=$&t_final
meas tran vbn_check find v(xcp.vbn) at=$&t_check
meas tran vbn_final find v(xcp.vbn) at=$&t_final
let icp_err_pct = 100 * abs(icp_check - icp_final) / (vdd_final - icp_final)
let vbn_err_pct = 100 * abs(vbn_check - vbn_final) / vbn_final
let gate_err_pct = max(icp_err_pct, vbn_err_pct)
print icp_err_pct vbn_err_pct gate_err_pct
.endc

.end
