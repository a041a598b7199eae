vco bench: tuning range, Kvco, current and clock driver edges
.param vc=0.6 pdhigh=0

* SUPPLIES
vdd VDD 0 {vdd}
vdv VDDV 0 {vdd}
vdc VDDC 0 {vdd}
vhalf HALF 0 {vdd/2}

* STIMULUS
* PD falls 2 ns into the run through a kit buffer, so the ring starts from its power-down state.
vpd PDS 0 pwl(0 {vdd} 2n {vdd} 2.2n {pdhigh*vdd})
xpdbuf PD PDS VDD 0 sg13g2_buf_1
vc VCS 0 {vc}
rc VCS VCTRL 1k

* DEVICE UNDER TEST
xvco VDDV 0 PD VCTRL CKV vco

* LOADS
xdrv CLKOUT CKV VDDC 0 sg13g2_buf_8
cout CLKOUT 0 200f
xdivbuf CKD CKV VDD 0 sg13g2_buf_2
cdiv CKD 0 10f

.option method=gear reltol=1e-4

.control
set noaskquit
op
let vdd_op = v(vdd)
setplot const
let vd = op1.vdd_op
let vh = vd / 2
let v10 = 0.1 * vd
let v90 = 0.9 * vd
let fx = 0
let ix = 0
let t_rise_ps = 0
let t_fall_ps = 0
let duty_pct = 0
let i_pd_vco_na = 0
let i_pd_drv_na = 0
let ckv_pd_max_v = 0

* FREQUENCY AT THE WINDOW EDGES AND THE TOP
let vlist = vector(3) * 0
let vlist[0] = 0.3
let vlist[1] = vd - 0.3
let vlist[2] = vd
* A measure that fails keeps no value here, so each entry starts where its row fails: the low
* edge far too fast, the high edge and the top at zero
let flist = vector(3) * 0
let flist[0] = 1e9
let k = 0
while k < 3
  let vx = vlist[k]
  alterparam vc = $&vx
  reset
  if k = 0
    tran 10p 1.2u
  else
    tran 10p 60n
  end
  let vhl = const.vh
  meas tran ta when v(ckv)=$&vhl rise=3
  meas tran tb when v(ckv)=$&vhl rise=8
  let const.flist[const.k] = 5 / (tb - ta) / 1e6
  if const.k = 1
    let v10l = const.v10
    let v90l = const.v90
    meas tran r10 when v(clkout)=$&v10l rise=6
    meas tran r90 when v(clkout)=$&v90l rise=6
    meas tran f90 when v(clkout)=$&v90l fall=6
    meas tran f10 when v(clkout)=$&v10l fall=6
    meas tran tup when v(ckv)=$&vhl rise=6
    meas tran tdn when v(ckv)=$&vhl fall=6
    meas tran tnx when v(ckv)=$&vhl rise=7
    let const.t_rise_ps = (r90 - r10) * 1e12
    let const.t_fall_ps = (f10 - f90) * 1e12
    let const.duty_pct = 100 * (tdn - tup) / (tnx - tup)
  end
  setplot const
  let k = k + 1
end
let f_low_mhz = flist[0]
let f_high_mhz = flist[1]
let f_top_mhz = flist[2]

* VCTRL FOR 250 AND 300 MHZ
* Illinois regula falsi between the window edges, where the curve is monotonic.
let targets = vector(2) * 0
let targets[0] = 250
let targets[1] = 300
let vfound = vector(2) * 0
let ifound = vector(2) + 1e9
let j = 0
while j < 2
  let va = vlist[0]
  let fa = flist[0] - targets[j]
  let vb = vlist[1]
  let fb = flist[1] - targets[j]
  let n = 0
  while n < 4
    let vx = vb - fb * (vb - va) / (fb - fa)
    let ix = 1e9
    alterparam vc = $&vx
    reset
    tran 10p 60n
    let vhl = const.vh
    meas tran ta when v(ckv)=$&vhl rise=3
    meas tran tb when v(ckv)=$&vhl rise=8
    meas tran iv avg i(vdv) from=ta to=tb
    let const.fx = 5 / (tb - ta) / 1e6 - const.targets[const.j]
    let const.ix = -iv * 1e6
    setplot const
    if fx * fb > 0
      let fa = fa / 2
    else
      let va = vb
      let fa = fb
    end
    let vb = vx
    let fb = fx
    let n = n + 1
  end
  let vfound[j] = vx
  let ifound[j] = ix
  let j = j + 1
end
let vc_250_v = vfound[0]
let vc_300_v = vfound[1]
let i_vco_ua = ifound[1]

* KVCO AROUND 250 MHZ
let fk = vector(2) * 0
let k = 0
while k < 2
  let vx = vc_250_v + (2 * k - 1) * 0.025
  alterparam vc = $&vx
  reset
  tran 10p 60n
  let vhl = const.vh
  meas tran ta when v(ckv)=$&vhl rise=3
  meas tran tb when v(ckv)=$&vhl rise=8
  let const.fk[const.k] = 5 / (tb - ta) / 1e6
  setplot const
  let k = k + 1
end
let kvco_mhz_per_v = (fk[1] - fk[0]) / 0.05

* POWER-DOWN LEAKAGE
* VCTRL sits at VSS in power-down, where the pump holds it.
alterparam vc = 0
alterparam pdhigh = 1
reset
tran 100p 200n
meas tran ipv avg i(vdv) from=100n to=200n
meas tran ipc avg i(vdc) from=100n to=200n
meas tran ckvmax max v(ckv) from=100n to=200n
let const.i_pd_vco_na = -ipv * 1e9
let const.i_pd_drv_na = -ipc * 1e9
let const.ckv_pd_max_v = ckvmax
setplot const

echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "f_top_mhz = $&f_top_mhz"
echo "vc_250_v = $&vc_250_v"
echo "vc_300_v = $&vc_300_v"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "i_vco_ua = $&i_vco_ua"
echo "t_rise_ps = $&t_rise_ps"
echo "t_fall_ps = $&t_fall_ps"
echo "duty_pct = $&duty_pct"
echo "i_pd_vco_na = $&i_pd_vco_na"
echo "i_pd_drv_na = $&i_pd_drv_na"
echo "ckv_pd_max_v = $&ckv_pd_max_v"
.endc
.end
