Osatune wake-up from power-down, whole loop
.include $ROOT/spice/osatune.spice
.include $ROOT/spice/divider_cosim.spice

.param n=25
.param tpd=0.1u

* SUPPLY
* The bench's own drivers sit on a supply of their own, out of the macro's current
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* REFERENCE
* A source with 0.5 ns edges through a kit buffer, as the reference pad would drive it
vref refsrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
xrefbuf REF refsrc VBENCH 0 sg13g2_buf_1

* POWER-DOWN
vpd pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 0.5n} 0)
xpdbuf PD pdsrc VBENCH 0 sg13g2_buf_1

* STATIC PINS
.include $ROOT/benches/pins.inc

* MACRO AND CLOCK TREE
xdut VDD 0 REF PD N0 N1 N2 N3 N4 TRIM0 TRIM1 TRIM2 CLKOUT osatune
ctree CLKOUT 0 200f

.option method=gear
.control
save v(clkout) v(pd) v(xdut.vctrl) i(vdd)
* The d_cosim divider makes ngspice lower trtol to 1 for the whole circuit. xtrtol keeps the
* default of 7, and the step cap of 35 ps holds period_pp within 0.1 points of a 20 ps run at trtol 1.
set xtrtol=7
tran 20p 10u 0 35p
set filetype=binary
write pll.raw v(clkout) v(pd) v(xdut.vctrl) i(vdd)
meas tran vctrl_end_v avg v(xdut.vctrl) from=9u to=10u
meas tran i_end_ua avg i(vdd) from=9u to=10u
let i_supply_ua = -i_end_ua * 1e6
echo "vctrl_end_v = $&vctrl_end_v"
echo "i_supply_ua = $&i_supply_ua"
.endc
.end
