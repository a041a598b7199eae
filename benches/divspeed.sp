Divider gate netlist clocked by the VCO at its top speed
.include $ROOT/build/gates/divider.spice

* SUPPLY
* The bench's own drivers sit on a supply of their own, out of the macro's current
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* OSCILLATOR AT VCTRL = VDD
* Its top speed bounds what the loop can ask of the divider, since a divider that drops clocks
* makes the PFD pump up for ever
vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
xpdbuf PD pdsrc VBENCH 0 sg13g2_buf_1
xvco VDD 0 PD VDD CKV vco
xckbuf CKD CKV VDD 0 sg13g2_buf_2
xload CKLOAD CKV VDD 0 sg13g2_buf_2

* DIVIDERS AT THE RATIO EXTREMES
* N = 3 reloads every third clock, N = 30 runs the longest count
vhi HI 0 {vdd}
xdiv3 CKD PD HI HI 0 0 0 FB3 VDD 0 divider
xdiv30 CKD PD 0 HI HI HI HI FB30 VDD 0 divider
xfb3 FBO3 FB3 VDD 0 sg13g2_buf_1
xfb30 FBO30 FB30 VDD 0 sg13g2_buf_1

.option method=gear
.save v(ckd) v(fbo3) v(fbo30)
* The last edge measured comes about 95 ns after PD falls at ss_cold, where the ring's top speed
* is lowest (700 MHz). A ring slower than about 560 MHz leaves it outside the run, and the ratios
* then fail to print.
.tran 50p 0.125u

* RATIOS
* Clock and divider edges are taken over the same 30 clocks, so a slow drift of the oscillator after
* its start cancels. One clock dropped in that stretch reads 3.3%.
.meas tran tck1 when v(ckd)={vdd/2} rise=32
.meas tran tck2 when v(ckd)={vdd/2} rise=62
.meas tran f_clk_mhz param='30 / (tck2 - tck1) / 1e6'
.meas tran t3a when v(fbo3)={vdd/2} rise=2
.meas tran t3b when v(fbo3)={vdd/2} rise=12
.meas tran t30a when v(fbo30)={vdd/2} rise=1
.meas tran t30b when v(fbo30)={vdd/2} rise=2
.meas tran ratio3 param='(t3b - t3a) / 10 * f_clk_mhz * 1e6'
.meas tran ratio30 param='(t30b - t30a) * f_clk_mhz * 1e6'
.meas tran ratio_err_pct param='100 * max(abs(ratio3 / 3 - 1), abs(ratio30 / 30 - 1))'
.end
