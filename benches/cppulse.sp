cppulse bench: charge of 300, 450 and 600 ps pump pulses against I x t

* SUPPLIES
vdd VDD 0 {vdd}
vpd PD 0 0

* REFERENCE
xbias VDD 0 PD IREF bias

* TRIM CODE
vt0 TRIM0 0 {vdd*(trim-2*floor(trim/2))}
vt1 TRIM1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 TRIM2 0 {vdd*floor(trim/4)}

* PULSE DRIVE
* Each series opens with one unmeasured pulse, so every measured pulse follows the one before by
* 0.1 us, as in lock. Up pulses at 0.2 to 0.5 us, down pulses at 0.6 to 0.9 us, then each held on.
vupin UPS 0 pwl(0 0 0.2u 0 0.20005u {vdd} 0.20030u {vdd} 0.20035u 0
+ 0.3u 0 0.30005u {vdd} 0.30030u {vdd} 0.30035u 0
+ 0.4u 0 0.40005u {vdd} 0.40045u {vdd} 0.40050u 0
+ 0.5u 0 0.50005u {vdd} 0.50060u {vdd} 0.50065u 0
+ 1.0u 0 1.00005u {vdd} 1.5u {vdd} 1.50005u 0)
vdnin DNS 0 pwl(0 0 0.6u 0 0.60005u {vdd} 0.60030u {vdd} 0.60035u 0
+ 0.7u 0 0.70005u {vdd} 0.70030u {vdd} 0.70035u 0
+ 0.8u 0 0.80005u {vdd} 0.80045u {vdd} 0.80050u 0
+ 0.9u 0 0.90005u {vdd} 0.90060u {vdd} 0.90065u 0
+ 1.6u 0 1.60005u {vdd} 2.1u {vdd} 2.10005u 0)
xiu1 UPX UPS VDD 0 sg13g2_inv_1
xiu2 UPY UPX VDD 0 sg13g2_inv_1
xiu3 UPB UPY VDD 0 sg13g2_inv_2
xiu4 UP UPB VDD 0 sg13g2_inv_2
xid1 DNX DNS VDD 0 sg13g2_inv_1
xid2 DNY DNX VDD 0 sg13g2_inv_1
xid3 DNB DNY VDD 0 sg13g2_inv_2
xid4 DN DNB VDD 0 sg13g2_inv_2

* DEVICES UNDER TEST
xtrim VDD 0 PD IREF TRIM0 TRIM1 TRIM2 ICP itrim
xcp VDD 0 PD UP UPB DN DNB ICP OUT cp

* OUTPUT HELD AT MID WINDOW
vout OUT 0 {vdd/2}

.option method=gear reltol=1e-4
.tran 5p 2.1u 0 20p

* DC CURRENTS
.meas tran iup avg i(vout) from=1.3u to=1.5u
.meas tran idn_neg avg i(vout) from=1.9u to=2.1u
.meas tran i_up_ua param='iup*1e6'
.meas tran i_dn_ua param='-idn_neg*1e6'

* PULSE WIDTHS AT THE SWITCH GATES
.meas tran wu300 trig v(UPB) val={vdd/2} fall=2 targ v(UPB) val={vdd/2} rise=2
.meas tran wu450 trig v(UPB) val={vdd/2} fall=3 targ v(UPB) val={vdd/2} rise=3
.meas tran wu600 trig v(UPB) val={vdd/2} fall=4 targ v(UPB) val={vdd/2} rise=4
.meas tran wd300 trig v(DN) val={vdd/2} rise=2 targ v(DN) val={vdd/2} fall=2
.meas tran wd450 trig v(DN) val={vdd/2} rise=3 targ v(DN) val={vdd/2} fall=3
.meas tran wd600 trig v(DN) val={vdd/2} rise=4 targ v(DN) val={vdd/2} fall=4

* PULSE CHARGES
* The idle current (leakage of the off sources, a few nA when hot) is taken out of each 0.1 us
* window, because it flows whether the pump pulses or not.
.meas tran i_idle avg i(vout) from=0.1u to=0.19u
.meas tran i_idle_na param='i_idle*1e9'
.meas tran qu300 integ i(vout) from=0.299u to=0.399u
.meas tran qu450 integ i(vout) from=0.399u to=0.499u
.meas tran qu600 integ i(vout) from=0.499u to=0.599u
.meas tran qd300 integ i(vout) from=0.699u to=0.799u
.meas tran qd450 integ i(vout) from=0.799u to=0.899u
.meas tran qd600 integ i(vout) from=0.899u to=0.999u

.meas tran q_up300_pct param='100*((qu300-i_idle*0.1u)/(iup*wu300)-1)'
.meas tran q_up450_pct param='100*((qu450-i_idle*0.1u)/(iup*wu450)-1)'
.meas tran q_up600_pct param='100*((qu600-i_idle*0.1u)/(iup*wu600)-1)'
.meas tran q_dn300_pct param='100*((qd300-i_idle*0.1u)/(idn_neg*wd300)-1)'
.meas tran q_dn450_pct param='100*((qd450-i_idle*0.1u)/(idn_neg*wd450)-1)'
.meas tran q_dn600_pct param='100*((qd600-i_idle*0.1u)/(idn_neg*wd600)-1)'
.meas tran q_err_pct param='max(max(max(abs(q_up300_pct),abs(q_up450_pct)),max(abs(q_up600_pct),abs(q_dn300_pct))),max(abs(q_dn450_pct),abs(q_dn600_pct)))'

.end
