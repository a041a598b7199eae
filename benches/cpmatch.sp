cpmatch bench: up and down pump current at the VCTRL of 250 MHz
.param vc=0.6 level=0.6 upb=1 dn=0

* SUPPLIES
vdd VDD 0 {vdd}
vdv VDDV 0 {vdd}
vpd PD 0 0

* REFERENCE
xbias VDD 0 PD IREF bias

* TRIM CODE
vt0 TRIM0 0 {vdd*(trim-2*floor(trim/2))}
vt1 TRIM1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 TRIM2 0 {vdd*floor(trim/4)}

* PUMP, SWITCHES HELD BY KIT INVERTERS
vupin UPS 0 {upb*vdd}
vdnin DNS 0 {dn*vdd}
xiu1 UP UPS VDD 0 sg13g2_inv_2
xiu2 UPB UP VDD 0 sg13g2_inv_2
xid1 DNB DNS VDD 0 sg13g2_inv_2
xid2 DN DNB VDD 0 sg13g2_inv_2
xtrim VDD 0 PD IREF TRIM0 TRIM1 TRIM2 ICP itrim
xcp VDD 0 PD UP UPB DN DNB ICP OUT cp
vout OUT 0 {level}

* VCO FOR THE LOCK VOLTAGE
* PD falls 2 ns into each run through a kit buffer, so the ring starts from its power-down state.
vpdv PDS 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
xpdbuf PDV PDS VDD 0 sg13g2_buf_1
* VCTRL comes down to its value from the top of the window, the direction in which the V-to-I
* settles fast.
vc VCS 0 pwl(0 {vdd-0.3} 10n {vdd-0.3} 12n {vc})
rc VCS VCTRL 1k
xvco VDDV 0 PDV VCTRL CKV vco
* The clock driver's first buffer and the divider's port buffer load CKV, as in the macro
xdrv CKOUTA CKV VDD 0 sg13g2_buf_2
cdrv CKOUTA 0 20f
xdivbuf CKD CKV VDD 0 sg13g2_buf_2
cdiv CKD 0 10f

.option method=gear

.control
set noaskquit
op
let vd = v(vdd)
let vh = vd / 2
set half = $&vh

* SECANT SEARCH FOR 250 MHZ
* The curve is close to straight near 250 MHz, and the typical samples lock near 0.56 V, so one
* secant step from 0.52 and 0.60 V lands within about 1 mV, below what the mismatch figure can tell.
* After the step the ring's frequency is within 0.3% by about 25 ns, so the count starts at 35 ns.
* At 0.52 V (about 228 MHz) the sixth edge then comes near 62 ns, so each run lasts 70 ns.
* Every value is kept in a shell variable, because each transient opens a plot of its own.
let vtop = vd - 0.3
set top = $&vtop
set va = 0.52
set vb = 0.60
set fa = 0
set fb = 0
set k = 0
repeat 3
  set vx = $vb
  if $k = 0
    set vx = $va
  end
  if $k > 1
    let vnew = $vb - ($fb - 250e6) * ($vb - $va) / ($fb - $fa)
    let vnew = vnew > 0.3 ? vnew : 0.3
    let vnew = vnew < $top ? vnew : $top
    set vx = $&vnew
  end
  alterparam vc = $vx
  reset
  tran 50p 70n
  meas tran ta when v(ckv)=$half rise=1 td=35n
  meas tran tb when v(ckv)=$half rise=6 td=35n
  let fx = 5 / (tb - ta)
  if $k = 0
    set fa = $&fx
  else
    if $k > 1
      set va = $vb
      set fa = $fb
    end
    set vb = $vx
    set fb = $&fx
  end
  let knext = $k + 1
  set k = $&knext
end
set vlock = $vb
option reltol=1e-4

* UP AND DOWN CURRENT AT THAT VOLTAGE
alterparam level = $vlock
alterparam upb = 0
alterparam dn = 0
reset
op
let iup = i(vout)
set up_amps = $&iup
alterparam upb = 1
alterparam dn = 1
reset
op
let idn = -i(vout)
let iup = $up_amps
let i_up_ua = iup * 1e6
let i_dn_ua = idn * 1e6
let mismatch_pct = 100 * (iup - idn) / ((iup + idn) / 2)
let flock = $fb / 1e6
echo "vctrl_v = $vlock"
echo "f_lock_mhz = $&flock"
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
.endc

.end
