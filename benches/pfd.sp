pfd bench: reset pulse width and release, UPB/DN skew and power-down hold

* SUPPLIES
* The cell has its own supply so that its power-down current can be read apart from the buffers.
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}

* STIMULUS
* PD is high to 120 ns while REF and FB toggle until 80 ns, then the inputs rest for the leakage window.
* Case a: REF and FB rise together at 140 ns. Case b: REF leads by 1 ns at 160 ns. Case c: FB leads at 180 ns.
vpd PDS 0 pwl(0 {vdd} 120n {vdd} 120.5n 0)
vref REFS 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 25n 0 25.5n {vdd} 35n {vdd} 35.5n 0
+ 45n 0 45.5n {vdd} 55n {vdd} 55.5n 0 65n 0 65.5n {vdd} 75n {vdd} 75.5n 0
+ 140n 0 140.5n {vdd} 150n {vdd} 150.5n 0 160n 0 160.5n {vdd} 170n {vdd} 170.5n 0
+ 181n 0 181.5n {vdd} 191n {vdd} 191.5n 0)
vfb FBS 0 pwl(0 0 10n 0 10.5n {vdd} 20n {vdd} 20.5n 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0
+ 50n 0 50.5n {vdd} 60n {vdd} 60.5n 0 70n 0 70.5n {vdd} 80n {vdd} 80.5n 0
+ 140n 0 140.5n {vdd} 150n {vdd} 150.5n 0 161n 0 161.5n {vdd} 171n {vdd} 171.5n 0
+ 180n 0 180.5n {vdd} 190n {vdd} 190.5n 0)
xbpd PD PDS VDD 0 sg13g2_buf_1
xbref REF REFS VDD 0 sg13g2_buf_1
xbfb FB FBS VDD 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut VDDP 0 PD REF FB UP UPB DN DNB pfd

* LOADS
cup UP 0 20f
cupb UPB 0 20f
cdn DN 0 20f
cdnb DNB 0 20f

* The step follows the truncation error at a tenth of the default tolerance, with no fixed cap.
.option method=gear reltol=1e-4 trtol=0.1
.tran 1n 200n 0 1n

* CASE A: RESET PULSE AND SKEW
.meas tran w_up_a trig v(UP) val={vdd/2} rise=1 td=135n targ v(UP) val={vdd/2} fall=1 td=135n
.meas tran w_dn_a trig v(DN) val={vdd/2} rise=1 td=135n targ v(DN) val={vdd/2} fall=1 td=135n
.meas tran t_upb_a when v(UPB)={vdd/2} fall=1 td=135n
.meas tran t_dn_a when v(DN)={vdd/2} rise=1 td=135n
.meas tran t_reset_min_ps param='1e12*min(w_up_a, w_dn_a)'
.meas tran t_reset_max_ps param='1e12*max(w_up_a, w_dn_a)'
.meas tran skew_ps param='1e12*abs(t_upb_a - t_dn_a)'

* Both latch outputs must be down when RST is released, else a half-reset latch can resolve back to set.
.meas tran qu_release find v(xdut.QU) when v(xdut.RST)={vdd/2} fall=1 td=135n
.meas tran qd_release find v(xdut.QD) when v(xdut.RST)={vdd/2} fall=1 td=135n
.meas tran q_release_v param='max(qu_release, qd_release)'

* CASES B AND C: ONE INPUT LEADING BY 1 NS
.meas tran w_up_b trig v(UP) val={vdd/2} rise=1 td=155n targ v(UP) val={vdd/2} fall=1 td=155n
.meas tran w_dn_c trig v(DN) val={vdd/2} rise=1 td=175n targ v(DN) val={vdd/2} fall=1 td=175n
.meas tran t_up_lead_ps param='1e12*w_up_b'
.meas tran t_dn_lead_ps param='1e12*w_dn_c'

* CASE D: POWER-DOWN HOLD AND CURRENT
.meas tran up_pd_max max v(UP) from=2n to=120n
.meas tran dn_pd_max max v(DN) from=2n to=120n
.meas tran pd_leak_v param='max(max(up_pd_max, dn_pd_max), 0)'
.meas tran i_pd avg i(vddp) from=90n to=120n
.meas tran i_pd_na param='-1e9*i_pd'

.end
