cpkick bench: net and peak charge that one reset pulse puts on OUT, over the control window

* SUPPLIES
vdd VDD 0 {vdd}
vpd PD 0 0

* REFERENCE
xbias VDD 0 PD IREF bias

* TRIM CODE
vt0 TRIM0 0 {vdd*(trim-2*floor(trim/2))}
vt1 TRIM1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 TRIM2 0 {vdd*floor(trim/4)}

* RESET PULSE DRIVE
* One edge feeds both sides, so the UP and DN pulses are equal, about 420 ps at the switch gates.
* Two inv_1 stand for the latch output, and the output stages copy the pfd's: the complement through
* one inv_2 and the true output through two. The first pulse is not measured, so the measured one
* follows it by 0.1 us, as in lock. The run starts from the idle operating point, so the first
* pulse needs no lead-in.
vps PS 0 pwl(0 0 0.02u 0 0.02005u {vdd} 0.02042u {vdd} 0.02047u 0
+ 0.12u 0 0.12005u {vdd} 0.12042u {vdd} 0.12047u 0)
xua UPA PS VDD 0 sg13g2_inv_1
xuq QU UPA VDD 0 sg13g2_inv_1
xuf UPB QU VDD 0 sg13g2_inv_2
xui UPI QU VDD 0 sg13g2_inv_2
xur UP UPI VDD 0 sg13g2_inv_2
xda DNA PS VDD 0 sg13g2_inv_1
xdq QD DNA VDD 0 sg13g2_inv_1
xdf DNB QD VDD 0 sg13g2_inv_2
xdi DNI QD VDD 0 sg13g2_inv_2
xdr DN DNI VDD 0 sg13g2_inv_2

* DEVICES UNDER TEST
xtrim VDD 0 PD IREF TRIM0 TRIM1 TRIM2 ICP itrim
xcp VDD 0 PD UP UPB DN DNB ICP OUT cp

* OUTPUT HELD AT THE LEVEL
.param frac=0.5
vout OUT 0 {0.3+frac*(vdd-0.6)}

* The step follows the truncation error at a tenth of the default tolerance, with no fixed cap.
* The charges then read within 0.07 fC of a run with a 4 ps cap in a fifth of the time of a 20 ps cap,
* which read up to 0.7 fC high.
.option method=gear reltol=1e-4 trtol=0.1
.save i(vout)

.control
set noaskquit
setplot const
let kick_fc = 0
let kick_peak_fc = 0
let i_idle_max_na = 0
let k = 0

* FIVE LEVELS FROM 0.30 V TO VDD - 0.30 V
* The idle current is taken from 5 ns before the pulse and removed from the charge, because it
* flows whether the pump pulses or not. It is printed on its own.
while k < 5
  let fx = k / 4
  alterparam frac = $&fx
  reset
  tran 1n 0.18u 0 1n
  meas tran i_idle avg i(vout) from=0.07u to=0.115u
  meas tran q_window integ i(vout) from=0.119u to=0.17u
  let i_net = (i(vout) - i_idle) * (time ge 0.119u)
  let q_run = integ(i_net) * (time le 0.17u)
  let q_net = abs(q_window - i_idle * 0.051u) * 1e15
  let q_peak = vecmax(abs(q_run)) * 1e15
  let i_na = abs(i_idle) * 1e9
  if q_net > const.kick_fc
    let const.kick_fc = q_net
  end
  if q_peak > const.kick_peak_fc
    let const.kick_peak_fc = q_peak
  end
  if i_na > const.i_idle_max_na
    let const.i_idle_max_na = i_na
  end
  setplot const
  let k = k + 1
end
print kick_fc kick_peak_fc i_idle_max_na
.endc

.end
