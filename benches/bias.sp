bias bench: start-up after power-down and after supply ramps of 1 us and 100 us
.param idesign=9.94u rdesign=16.02k
.csparam idesign=idesign
.csparam rdesign=rdesign

* LOADS
* Each copy drives the next stage itself: itrim at the corner's trim code, its trim pins on the copy's
* own supply, and its output into a PMOS diode of the pump's size (M2 and M3 of cp)

* START AFTER POWER-DOWN
vdd1 VDD1 0 {vdd}
vpd1 PD1 0 pwl(0 {vdd} 5u {vdd} 5.0005u 0)
xbias1 VDD1 0 PD1 IREF1 bias
vm1 IREF1 D1 0
xitrim1 VDD1 0 PD1 D1 TRIM0_1 TRIM1_1 TRIM2_1 ICP1 itrim
xpump1 ICP1 ICP1 VDD1 VDD1 sg13_lv_pmos w=20u l=1.5u ng=1 m=1 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
et0_1 TRIM0_1 0 VDD1 0 {trim - 2 * floor(trim / 2)}
et1_1 TRIM1_1 0 VDD1 0 {floor(trim / 2) - 2 * floor(trim / 4)}
et2_1 TRIM2_1 0 VDD1 0 {floor(trim / 4) - 2 * floor(trim / 8)}

* START ON A 1 US RAMP
vdd2 VDD2 0 pwl(0 0 1u {vdd})
vpd2 PD2 0 0
xbias2 VDD2 0 PD2 IREF2 bias
vm2 IREF2 D2 0
xitrim2 VDD2 0 PD2 D2 TRIM0_2 TRIM1_2 TRIM2_2 ICP2 itrim
xpump2 ICP2 ICP2 VDD2 VDD2 sg13_lv_pmos w=20u l=1.5u ng=1 m=1 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
et0_2 TRIM0_2 0 VDD2 0 {trim - 2 * floor(trim / 2)}
et1_2 TRIM1_2 0 VDD2 0 {floor(trim / 2) - 2 * floor(trim / 4)}
et2_2 TRIM2_2 0 VDD2 0 {floor(trim / 4) - 2 * floor(trim / 8)}

* START ON A 100 US RAMP
vdd3 VDD3 0 pwl(0 0 100u {vdd})
vpd3 PD3 0 0
xbias3 VDD3 0 PD3 IREF3 bias
vm3 IREF3 D3 0
xitrim3 VDD3 0 PD3 D3 TRIM0_3 TRIM1_3 TRIM2_3 ICP3 itrim
xpump3 ICP3 ICP3 VDD3 VDD3 sg13_lv_pmos w=20u l=1.5u ng=1 m=1 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
et0_3 TRIM0_3 0 VDD3 0 {trim - 2 * floor(trim / 2)}
et1_3 TRIM1_3 0 VDD3 0 {floor(trim / 2) - 2 * floor(trim / 4)}
et2_3 TRIM2_3 0 VDD3 0 {floor(trim / 4) - 2 * floor(trim / 8)}

* RESISTOR AND TEMPERATURE
* A copy of the core resistor at its own current gives the rppd value at this corner.
irm 0 RM 2.5u
xrm RM 0 0 rppd w=1e-6 l=62.1e-6 m=1 b=0
btk TK 0 v=temper+273.15

.option method=gear reltol=1e-4
* Steps of up to 50 ns move t90 by about 0.1 ns against 10 ns, and the 100 us ramp needs the length
.tran 50n 103u

.control
set noaskquit
run

* INTENDED CURRENT AND THRESHOLD
meas tran vrm find v(rm) at=102u
meas tran tk find v(tk) at=102u
let rmeas = vrm / 2.5e-6
let intended = idesign * (tk / 300.15) * (rdesign / rmeas)
let threshold = 0.9 * intended

* FINAL CURRENTS
meas tran ifin1 avg i(vm1) from=102u to=103u
meas tran ifin2 avg i(vm2) from=102u to=103u
meas tran ifin3 avg i(vm3) from=102u to=103u
meas tran idd1 avg i(vdd1) from=102u to=103u
meas tran ipd1 avg i(vdd1) from=4u to=5u
let vd = v(vdd1)[0]
let r_meas_kohm = rmeas / 1e3
let intended_ua = intended * 1e6
let i_final_pd_ua = ifin1 * 1e6
let i_final_ramp1_ua = ifin2 * 1e6
let i_final_ramp100_ua = ifin3 * 1e6
let i_supply_ua = -idd1 * 1e6
let i_pd_na = -ipd1 * 1e9
print r_meas_kohm intended_ua i_final_pd_ua i_final_ramp1_ua i_final_ramp100_ua i_supply_ua i_pd_na

* VOID CHECK
* A start whose final current is below the threshold or more than 13% off the intended current
* leaves t90_us unprinted, so the row fails.
let bad = 0
let finals = vector(3)
let finals[0] = ifin1
let finals[1] = ifin2
let finals[2] = ifin3
let k = 0
while k < 3
  if finals[k] < threshold
    let bad = bad + 1
  end
  if abs(finals[k] / intended - 1) > 0.13
    let bad = bad + 1
  end
  let k = k + 1
end

* TRIGGERS AND LAST CROSSINGS
if bad = 0
  let vhalf = vd / 2
  let v95 = 0.95 * vd
  meas tran tpd when v(pd1)=$&vhalf fall=1
  meas tran tr1 when v(vdd2)=$&v95 rise=1
  meas tran tr3 when v(vdd3)=$&v95 rise=1
  meas tran tc1 when i(vm1)=$&threshold cross=LAST
  meas tran tc2 when i(vm2)=$&threshold cross=LAST
  meas tran tc3 when i(vm3)=$&threshold cross=LAST
* A current that is already above the threshold when the supply reaches 95% counts as zero.
  let times = vector(3)
  let times[0] = tc1 - tpd
  let times[1] = tc2 - tr1
  let times[2] = tc3 - tr3
  let times = (times + abs(times)) * 0.5e6
  let t90_pd_us = times[0]
  let t90_ramp1_us = times[1]
  let t90_ramp100_us = times[2]
  let t90_us = vecmax(times)
  print t90_pd_us t90_ramp1_us t90_ramp100_us t90_us
else
  echo "bias start-up void: a final current is below 90% or more than 13% off the intended current"
end
.endc

.end
