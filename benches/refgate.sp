Osatune reference gate, PD falling while REF is high and while it is low
.include $ROOT/spice/osatune.spice

* SUPPLY
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* REFERENCE
* Rises at 20 ns and every 100 ns after, high for 50 ns
vref refsrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
xrefbuf REF refsrc VBENCH 0 sg13g2_buf_1

* POWER-DOWN
* Falls at 45 ns with REF high, rises at 345 ns with REF high, falls at 495 ns with REF low
vpd pdsrc 0 pwl(0 {vdd} 45n {vdd} 45.5n 0 345n 0 345.5n {vdd} 495n {vdd} 495.5n 0)
xpdbuf PD pdsrc VBENCH 0 sg13g2_buf_1

* GATE INTO THE PFD
xgate VDD 0 REF PD REFG refgate
xpfd VDD 0 PD REFG FB UP UPB DN DNB pfd
vfb FB 0 0

.option method=gear
.control
save v(ref) v(pd) v(refg)
tran 10p 800n 0 50p
set filetype=binary
write refgate.raw v(ref) v(pd) v(refg)
.endc
.end
