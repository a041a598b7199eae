iref bench: steady bias current into the itrim input diode
vdd VDD 0 pwl(0 0 1u {vdd})
vpd PD 0 0
xbias VDD 0 PD IREF bias
vm IREF D 0
xload D D 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05

.option method=gear reltol=1e-4
.tran 10n 5u

.meas tran iout avg i(vm) from=4u to=5u
.meas tran isupply avg i(vdd) from=4u to=5u
.meas tran iref_ua param='iout * 1e6'
.meas tran i_supply_ua param='-isupply * 1e6'
.end
