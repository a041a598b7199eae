Osatune wake-up after a short power-down gap, whole loop
.include $ROOT/spice/osatune.spice
.include $ROOT/spice/divider_cosim.spice

.param n=30
.param gap=0.2u
.param tpd=0.1u
.param tlocked=4.6u

* SUPPLY
* The bench's own drivers sit on a supply of their own, out of the macro's current
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* REFERENCE
vref refsrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
xrefbuf REF refsrc VBENCH 0 sg13g2_buf_1

* POWER-DOWN
* The first wake-up locks by tlocked, then PD is high for gap. Both falls come 20 ns before a REF
* rise, so a gap in whole reference periods repeats the first wake-up's phase.
vpd pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 0.5n} 0 {tlocked} 0 {tlocked + 0.5n} {vdd}
+ {tlocked + gap} {vdd} {tlocked + gap + 0.5n} 0)
xpdbuf PD pdsrc VBENCH 0 sg13g2_buf_1

* STATIC PINS
.include $ROOT/benches/pins.inc

* MACRO AND CLOCK TREE
xdut VDD 0 REF PD N0 N1 N2 N3 N4 TRIM0 TRIM1 TRIM2 CLKOUT osatune
ctree CLKOUT 0 200f

.option method=gear
.csparam tstop={tlocked + gap + 4.6u}
.control
save v(clkout) v(pd) v(xdut.vctrl) v(xdut.xlpf.nz)
* Same step settings as the pll bench
set xtrtol=7
tran 20p $&tstop 0 35p
set filetype=binary
write pdgap.raw v(clkout) v(pd) v(xdut.vctrl) v(xdut.xlpf.nz)
.endc
.end
