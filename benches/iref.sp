iref bench: steady bias current into the itrim input diode
vdd VDD 0 pwl(0 0 1u {vdd})
vpd PD 0 0
xbias VDD 0 PD IREF bias
vm IREF D 0

* LOAD
* The next stage itself at the corner's trim code, its output into a PMOS diode of the pump's size
xitrim VDD 0 PD D TRIM0 TRIM1 TRIM2 ICP itrim
xpump ICP ICP VDD VDD sg13_lv_pmos w=20u l=1.5u ng=1 m=1 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
et0 TRIM0 0 VDD 0 {trim - 2 * floor(trim / 2)}
et1 TRIM1 0 VDD 0 {floor(trim / 2) - 2 * floor(trim / 4)}
et2 TRIM2 0 VDD 0 {floor(trim / 4) - 2 * floor(trim / 8)}

.option method=gear reltol=1e-4
.tran 10n 5u

.meas tran iout avg i(vm) from=4u to=5u
.meas tran isupply avg i(vdd) from=4u to=5u
.meas tran iref_ua param='iout * 1e6'
.meas tran i_supply_ua param='-isupply * 1e6'
.end
