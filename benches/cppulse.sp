cppulse bench: charge of 300, 450 and 600 ps pump pulses against I x t
.param drive=1 uphold=0 dnhold=0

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
* 0.1 us, as in lock. Up pulses at 0.1 to 0.4 us, down pulses at 0.5 to 0.8 us. The run starts from
* the idle operating point, so the first pulse needs no lead-in. The DC currents come from runs of
* their own, in which the pulses are off and a hold source turns one side on at 0.1 us.
vupin UPS UPH pwl(0 0 0.1u 0 0.10005u {drive*vdd} 0.10030u {drive*vdd} 0.10035u 0
+ 0.2u 0 0.20005u {drive*vdd} 0.20030u {drive*vdd} 0.20035u 0
+ 0.3u 0 0.30005u {drive*vdd} 0.30045u {drive*vdd} 0.30050u 0
+ 0.4u 0 0.40005u {drive*vdd} 0.40060u {drive*vdd} 0.40065u 0)
vuphold UPH 0 pwl(0 0 0.1u 0 0.10005u {uphold*vdd})
vdnin DNS DNH pwl(0 0 0.5u 0 0.50005u {drive*vdd} 0.50030u {drive*vdd} 0.50035u 0
+ 0.6u 0 0.60005u {drive*vdd} 0.60030u {drive*vdd} 0.60035u 0
+ 0.7u 0 0.70005u {drive*vdd} 0.70045u {drive*vdd} 0.70050u 0
+ 0.8u 0 0.80005u {drive*vdd} 0.80060u {drive*vdd} 0.80065u 0)
vdnhold DNH 0 pwl(0 0 0.1u 0 0.10005u {dnhold*vdd})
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

* CHARGE INTEGRATOR
* The current into OUT is copied onto 1 nF, so the charge is integrated by the simulator's own
* rule, step for step with the pump's device charges. Integrating the sampled current afterwards
* moved the pulse charges by up to 1.5 points between step caps of 4, 6, 10 and 20 ps. The 1 MOhm
* keeps the operating point near zero with the idle current flowing; its share is added back.
fcharge 0 QOUT vout 1
cq QOUT 0 1n
rq QOUT 0 1meg

* The step follows the truncation error at a tenth of the default tolerance, with no fixed cap, so
* it shrinks only around the pulses.
.option method=gear reltol=1e-4 trtol=0.1
.save i(vout) v(vdd) v(upb) v(dn) v(qout)

.control
set noaskquit

* DC CURRENTS
* Each side is averaged from 0.3 to 0.5 us after it turns on.
alterparam drive=0
alterparam uphold=1
reset
tran 1n 0.6u
meas tran iup avg i(vout) from=0.4u to=0.6u
set up_amps = $&iup
alterparam uphold=0
alterparam dnhold=1
reset
tran 1n 0.6u
meas tran idn avg i(vout) from=0.4u to=0.6u
set dn_amps = $&idn
alterparam dnhold=0
alterparam drive=1
reset
tran 1n 0.9u 0 1n
let vh = v(vdd)[0] / 2
set half = $&vh

* PULSE WIDTHS AT THE SWITCH GATES
meas tran wu300 trig v(upb) val=$half fall=2 targ v(upb) val=$half rise=2
meas tran wu450 trig v(upb) val=$half fall=3 targ v(upb) val=$half rise=3
meas tran wu600 trig v(upb) val=$half fall=4 targ v(upb) val=$half rise=4
meas tran wd300 trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2
meas tran wd450 trig v(dn) val=$half rise=3 targ v(dn) val=$half fall=3
meas tran wd600 trig v(dn) val=$half rise=4 targ v(dn) val=$half fall=4

* PULSE CHARGES
* The idle current (leakage of the off sources, a few nA when hot) is taken out of each 0.1 us
* window, because it flows whether the pump pulses or not.
meas tran i_idle avg i(vout) from=0.01u to=0.09u
meas tran qu300_start find v(qout) at=0.199u
meas tran qu300_end find v(qout) at=0.299u
meas tran qu300_leak integ v(qout) from=0.199u to=0.299u
let qu300 = (qu300_end - qu300_start) * 1e-9 + qu300_leak / 1e6
meas tran qu450_start find v(qout) at=0.299u
meas tran qu450_end find v(qout) at=0.399u
meas tran qu450_leak integ v(qout) from=0.299u to=0.399u
let qu450 = (qu450_end - qu450_start) * 1e-9 + qu450_leak / 1e6
meas tran qu600_start find v(qout) at=0.399u
meas tran qu600_end find v(qout) at=0.499u
meas tran qu600_leak integ v(qout) from=0.399u to=0.499u
let qu600 = (qu600_end - qu600_start) * 1e-9 + qu600_leak / 1e6
meas tran qd300_start find v(qout) at=0.599u
meas tran qd300_end find v(qout) at=0.699u
meas tran qd300_leak integ v(qout) from=0.599u to=0.699u
let qd300 = (qd300_end - qd300_start) * 1e-9 + qd300_leak / 1e6
meas tran qd450_start find v(qout) at=0.699u
meas tran qd450_end find v(qout) at=0.799u
meas tran qd450_leak integ v(qout) from=0.699u to=0.799u
let qd450 = (qd450_end - qd450_start) * 1e-9 + qd450_leak / 1e6
meas tran qd600_start find v(qout) at=0.799u
meas tran qd600_end find v(qout) at=0.899u
meas tran qd600_leak integ v(qout) from=0.799u to=0.899u
let qd600 = (qd600_end - qd600_start) * 1e-9 + qd600_leak / 1e6

let iup = $up_amps
let idn_neg = $dn_amps
let i_up_ua = iup * 1e6
let i_dn_ua = -idn_neg * 1e6
let i_idle_na = i_idle * 1e9
let q_up300_pct = 100 * ((qu300 - i_idle * 1e-7) / (iup * wu300) - 1)
let q_up450_pct = 100 * ((qu450 - i_idle * 1e-7) / (iup * wu450) - 1)
let q_up600_pct = 100 * ((qu600 - i_idle * 1e-7) / (iup * wu600) - 1)
let q_dn300_pct = 100 * ((qd300 - i_idle * 1e-7) / (idn_neg * wd300) - 1)
let q_dn450_pct = 100 * ((qd450 - i_idle * 1e-7) / (idn_neg * wd450) - 1)
let q_dn600_pct = 100 * ((qd600 - i_idle * 1e-7) / (idn_neg * wd600) - 1)
let q_err_pct = max(max(max(abs(q_up300_pct), abs(q_up450_pct)), max(abs(q_up600_pct), abs(q_dn300_pct))), max(abs(q_dn450_pct), abs(q_dn600_pct)))
print i_up_ua i_dn_ua i_idle_na q_up300_pct q_up450_pct q_up600_pct q_dn300_pct q_dn450_pct q_dn600_pct q_err_pct
.endc

.end
