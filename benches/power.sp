Osatune power at lock, divider as gates
.include $ROOT/spice/osatune.spice
.include $ROOT/build/synth/divider_gates.spice

.param n=25
.param vlock=0.6 searching=1

* SUPPLY
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* LOCK VOLTAGE SEARCH
* A VCO of its own, loaded as the macro loads its own, runs while the macro is held in power-down
vssup SSUP 0 {vdd}
vsctl SCTL 0 {vlock}
vspd SPDSRC 0 pwl(0 {vdd} 2n {vdd} 2.2n {vdd * (1 - searching)})
xspdbuf SPD SPDSRC VBENCH 0 sg13g2_buf_1
xsvco SSUP 0 SPD SCTL SCKV vco
xsload1 SLOAD1 SCKV SSUP 0 sg13g2_buf_2
xsload2 SLOAD2 SCKV SSUP 0 sg13g2_buf_2

* REFERENCE
vref refsrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
xrefbuf REF refsrc VBENCH 0 sg13g2_buf_1

* POWER-DOWN
* A power-down of 1 ns at the start puts the divider, pfd and ring into their reset states. It is
* kept that short because the pump's hold device drains C2 meanwhile, and C1 has to share its
* charge back.
vpd pdsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd * searching})
xpdbuf PD pdsrc VBENCH 0 sg13g2_buf_1

* STATIC PINS
.include $ROOT/benches/pins.inc

* MACRO AND CLOCK TREE
xdut VDD 0 REF PD N0 N1 N2 N3 N4 TRIM0 TRIM1 TRIM2 CLKOUT osatune
ctree CLKOUT 0 200f

* The filter starts charged to the lock voltage
.ic v(xdut.vctrl)={vlock} v(xdut.xlpf.nz)={vlock}

.option method=gear
.control
set noaskquit
op
let vdd_op = v(vdd)
setplot const
let vd = op1.vdd_op
let half = vd / 2

* LOCK VOLTAGE
* Bisection of fixed length on the search VCO's frequency. Vectors live in the plot const,
* because every tran opens a plot of its own. A step whose measure fails counts as too slow.
let low = 0.3
let high = vd - 0.3
let vmid = 0
let fsearch = 0
let k = 0
while k < 9
  let vmid = (low + high) / 2
  let fsearch = 0
  alterparam vlock = $&vmid
  reset
  tran 20p 150n
  let level = const.half
  meas tran tsa when v(sckv)=$&level rise=10
  meas tran tsb when v(sckv)=$&level rise=30
  let const.fsearch = 20 / (tsb - tsa)
  setplot const
  if fsearch > 250e6
    let high = vmid
  else
    let low = vmid
  end
  let k = k + 1
end
let vfound = (low + high) / 2
echo "vctrl_start_v = $&vfound"

* ONE MICROSECOND OF THE LOCKED LOOP
* The window opens 0.5 us after power-down ends, once the bias and the pump lines are up
alterparam vlock = $&vfound
alterparam searching = 0
reset
tran 20p 1.5u
meas tran i_avg avg i(vdd) from=0.5u to=1.5u
meas tran vctrl_a find v(xdut.vctrl) at=0.5u
meas tran vctrl_b find v(xdut.vctrl) at=1.5u
let p_mw = -i_avg * const.vd * 1e3
let vctrl_moved_mv = (vctrl_b - vctrl_a) * 1e3
echo "p_mw = $&p_mw"
echo "vctrl_moved_mv = $&vctrl_moved_mv"
.endc
.end
