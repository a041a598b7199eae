vco bench: tuning curve, gain at the lock voltages, V-to-I stability, current and clock driver edges
.param vc=0.6 vpre=0.6 pdhigh=0 pdop=1

* SUPPLIES
vdd VDD 0 {vdd}
vdv VDDV 0 {vdd}
vdc VDDC 0 {vdd}

* STIMULUS
* PD falls 2 ns into the run through a kit buffer, so the ring starts from its power-down state.
* VCTRL starts at vpre and steps to vc at 40 ns. Every point is approached from above, the
* direction in which the V-to-I slews fastest.
vpd PDS 0 pwl(0 {pdop*vdd} 2n {pdop*vdd} 2.2n {pdhigh*vdd})
xpdbuf PD PDS VDD 0 sg13g2_buf_1
vc VCS 0 pwl(0 {vpre} 40n {vpre} 41n {vc}) ac 1
rc VCS VCTRL 1k

* DEVICE UNDER TEST
xvco VDDV 0 PD VCTRL CKV vco

* LOADS
xdrv CLKOUT CKV VDDC 0 sg13g2_buf_8
cout CLKOUT 0 200f
xdivbuf CKD CKV VDD 0 sg13g2_buf_2
cdiv CKD 0 10f

.option method=gear reltol=1e-4
* Newton starts from every node at VSS, where the kit buffer and the vco do not converge without
* gmin stepping. The hints give the power-down state. With PD low the ring sits at its metastable
* point, which still takes gmin stepping for the small-signal runs.
.nodeset v(PD)={pdop*vdd} v(xvco.pdb)={(1-pdop)*vdd} v(xvco.vbp)={vdd-0.4*(1-pdop)*vdd}
+ v(xvco.d2)={vdd-0.4*(1-pdop)*vdd} v(xvco.d5)={vdd-0.65*(1-pdop)*vdd} v(xvco.d6)={vdd-0.65*(1-pdop)*vdd}
+ v(xvco.t)={vdd-0.3*(1-pdop)*vdd} v(xvco.n1)={vdd-0.5*(1-pdop)*vdd} v(xvco.nr)={vdd-0.5*(1-pdop)*vdd}
+ v(ckv)={0.5*(1-pdop)*vdd} v(clkout)={0.5*(1-pdop)*vdd} v(ckd)={0.5*(1-pdop)*vdd}

.control
set noaskquit
* A step cap of 40 ps reads every figure within 1% of a 10 ps run in half the CPU time.
let tstep = 40p
op
let vdd_op = v(vdd)
setplot const
let vd = op1.vdd_op
let vh = vd / 2
let v10 = 0.1 * vd
let v90 = 0.9 * vd
let vtop = vd - 0.3
let fx = 0
let ix = 0
let t_rise_ps = 0
let t_fall_ps = 0
let duty_pct = 0
let i_pd_vco_na = 1e9
let i_pd_drv_na = 1e9
let ckv_pd_max_v = vd
let vtoi_peak_db = 100
let vtoi_bw_mhz = 0
let vtoi_bw_lock_mhz = 0

* CURVE
* Every run settles for 90 ns after the step and then counts five periods, which take up to 70 ns
* at 0.30 V. A measure that fails keeps no value here, so each entry starts where its row fails:
* the low edge far too fast, the others at zero.
let vlist = vector(5) * 0
let vlist[0] = 0.3
let vlist[1] = 0.5
let vlist[2] = 0.7
let vlist[3] = vtop
let vlist[4] = vd
let flist = vector(5) * 0
let flist[0] = 1e9
let k = 0
while k < 5
  let vx = vlist[k]
  let vp = vtop
  if vx > vtop
    let vp = vx
  end
  alterparam vc = $&vx
  alterparam vpre = $&vp
  let tstop = 180n
  let tdm = 130n
  if k = 0
    let tstop = 230n
  end
  * The top two points start at their level, with no step to settle from
  if k > 2
    let tstop = 110n
    let tdm = 70n
  end
  reset
  tran $&tstep $&tstop
  let vhl = const.vh
  let tdl = const.tdm
  meas tran ta when v(ckv)=$&vhl rise=1 td=$&tdl
  meas tran tb when v(ckv)=$&vhl rise=6 td=$&tdl
  let const.flist[const.k] = 5 / (tb - ta) / 1e6
  if const.k = 3
    let v10l = const.v10
    let v90l = const.v90
    meas tran r10 when v(clkout)=$&v10l rise=2 td=$&tdl
    let tdr = r10
    meas tran r90 when v(clkout)=$&v90l rise=1 td=$&tdr
    meas tran f90 when v(clkout)=$&v90l fall=2 td=$&tdl
    let tdf = f90
    meas tran f10 when v(clkout)=$&v10l fall=1 td=$&tdf
    meas tran tup when v(ckv)=$&vhl rise=2 td=$&tdl
    let tdu = tup
    meas tran tdn when v(ckv)=$&vhl fall=1 td=$&tdu
    meas tran tnx when v(ckv)=$&vhl rise=3 td=$&tdl
    let const.t_rise_ps = (r90 - r10) * 1e12
    let const.t_fall_ps = (f10 - f90) * 1e12
    let const.duty_pct = 100 * (tdn - tup) / (tnx - tup)
  end
  setplot const
  let k = k + 1
end
let f_low_mhz = flist[0]
let f_0v5_mhz = flist[1]
let f_0v7_mhz = flist[2]
let f_high_mhz = flist[3]
let f_top_mhz = flist[4]

* LOCK VOLTAGES
* Illinois regula falsi for 200 and 300 MHz, started from the two curve points that bracket the
* target (the window edges if none do). The curve is monotonic there. A run whose measure fails
* counts as too slow.
let targets = vector(2) * 0
let targets[0] = 200
let targets[1] = 300
let vfound = vector(2) * 0
let ifound = vector(2) + 1e9
let j = 0
while j < 2
  let va = vlist[0]
  let fa = flist[0] - targets[j]
  let vb = vlist[3]
  let fb = flist[3] - targets[j]
  let m = 0
  while m < 3
    if flist[m] <= targets[j]
      if flist[m + 1] >= targets[j]
        let va = vlist[m]
        let fa = flist[m] - targets[j]
        let vb = vlist[m + 1]
        let fb = flist[m + 1] - targets[j]
      end
    end
    let m = m + 1
  end
  let n = 0
  while n < 4
    * Two equal readings mean the search has settled on vb; a secant step would divide by zero.
    let vx = vb
    if fb <> fa
      let vx = vb - fb * (vb - va) / (fb - fa)
    end
    let fx = -targets[j]
    let ix = 1e9
    alterparam vc = $&vx
    alterparam vpre = $&vtop
    reset
    tran $&tstep 150n
    let vhl = const.vh
    meas tran ta when v(ckv)=$&vhl rise=1 td=100n
    meas tran tb when v(ckv)=$&vhl rise=6 td=100n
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
    * Within 1 MHz of the target (2 to 3 mV) the search stops
    if abs(fx) < 1
      let n = 4
    end
  end
  let vfound[j] = vx
  let ifound[j] = ix
  let j = j + 1
end
let v_lock200_v = vfound[0]
let v_lock300_v = vfound[1]
let i_vco_ua = ifound[1]

* GAIN AT THE LOCK VOLTAGES
* Local slope over +/- 25 mV. The figures start where the gain row fails.
let kl = vector(2) * 0
let fk = vector(2) * 0
let j = 0
while j < 2
  let k = 0
  while k < 2
    let fk[k] = 0
    let vx = vfound[j] + (2 * k - 1) * 0.025
    alterparam vc = $&vx
    alterparam vpre = $&vtop
    reset
    tran $&tstep 150n
    let vhl = const.vh
    meas tran ta when v(ckv)=$&vhl rise=1 td=100n
    meas tran tb when v(ckv)=$&vhl rise=6 td=100n
    let const.fk[const.k] = 5 / (tb - ta) / 1e6
    setplot const
    let k = k + 1
  end
  let kl[j] = (fk[1] - fk[0]) / 0.05
  let j = j + 1
end
let kvco_min_mhz_v = 0
let kvco_max_mhz_v = 1e9
if kl[0] > 0
  if kl[1] > 0
    let kvco_min_mhz_v = kl[0]
    let kvco_max_mhz_v = kl[1]
    if kl[1] < kl[0]
      let kvco_min_mhz_v = kl[1]
      let kvco_max_mhz_v = kl[0]
    end
  end
end

* V-TO-I STABILITY
* Small-signal response from VCTRL to the resistor node X with PD low, at both window edges and
* both lock voltages. Peaking above 0 dB marks a loop short of about 65 deg of phase margin.
alterparam pdop = 0
alterparam pdhigh = 0
let vac = vector(4) * 0
let vac[0] = vlist[0]
let vac[1] = vfound[0]
let vac[2] = vfound[1]
let vac[3] = vtop
let pk = vector(4) + 100
let bw = vector(4) * 0
let k = 0
while k < 4
  let vx = vac[k]
  alterparam vc = $&vx
  alterparam vpre = $&vx
  reset
  ac dec 20 100k 10g
  let gx = db(v(xvco.x))
  meas ac pkx max gx
  meas ac bwx when gx=-3
  let const.pk[const.k] = pkx
  let const.bw[const.k] = bwx / 1e6
  setplot const
  let k = k + 1
end
let vtoi_peak_db = vecmax(pk)
let vtoi_bw_mhz = vecmin(bw)
let vtoi_bw_lock_mhz = bw[1]
if bw[2] < bw[1]
  let vtoi_bw_lock_mhz = bw[2]
end

* POWER-DOWN LEAKAGE
* VCTRL sits at VSS in power-down, where the pump holds it.
alterparam pdop = 1
alterparam vc = 0
alterparam vpre = 0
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
echo "f_0v5_mhz = $&f_0v5_mhz"
echo "f_0v7_mhz = $&f_0v7_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "f_top_mhz = $&f_top_mhz"
echo "v_lock200_v = $&v_lock200_v"
echo "v_lock300_v = $&v_lock300_v"
echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "i_vco_ua = $&i_vco_ua"
echo "vtoi_peak_db = $&vtoi_peak_db"
echo "vtoi_bw_mhz = $&vtoi_bw_mhz"
echo "vtoi_bw_lock_mhz = $&vtoi_bw_lock_mhz"
echo "t_rise_ps = $&t_rise_ps"
echo "t_fall_ps = $&t_fall_ps"
echo "duty_pct = $&duty_pct"
echo "i_pd_vco_na = $&i_pd_vco_na"
echo "i_pd_drv_na = $&i_pd_drv_na"
echo "ckv_pd_max_v = $&ckv_pd_max_v"
.endc
.end
