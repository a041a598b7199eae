v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VCTRL}
C {lab_pin.sym} -400 -200 0 1 {name=l1 sig_type=std_logic lab=VCTRL}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -400 -170 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {ZERO RESISTOR} -120 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -100 -150 0 0 {name=R1
w=1e-6
l=46.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -100 -180 0 1 {name=l3 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -100 -120 0 1 {name=l4 sig_type=std_logic lab=NZ}
T {12 kOhm, 1 um wide for low 1/f noise and spread} -40 -170 0 0 0.2 0.2 {}
T {C1} -120 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -100 50 0 0 {name=C1_1
model=cap_cmim
w=72.4e-6
l=72.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -100 20 0 1 {name=l5 sig_type=std_logic lab=NZ}
C {lab_pin.sym} -100 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 20 50 0 0 {name=C1_2
model=cap_cmim
w=72.4e-6
l=72.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 20 0 1 {name=l7 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 140 50 0 0 {name=C1_3
model=cap_cmim
w=72.4e-6
l=72.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 140 20 0 1 {name=l9 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 140 80 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 50 0 0 {name=C1_4
model=cap_cmim
w=72.4e-6
l=72.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 20 0 1 {name=l11 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 260 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 380 50 0 0 {name=C1_5
model=cap_cmim
w=72.4e-6
l=72.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 380 20 0 1 {name=l13 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 380 80 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 50 0 0 {name=C1_6
model=cap_cmim
w=72.4e-6
l=72.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 20 0 1 {name=l15 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 500 80 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 620 50 0 0 {name=C1_7
model=cap_cmim
w=72.4e-6
l=72.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 620 20 0 1 {name=l19 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 620 80 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {7 equal units of 7.9 pF, under the 8 pF PCell limit, top plate on NZ} -100 110 0 0 0.2 0.2 {}
T {C2} 500 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 520 -150 0 0 {name=C2
model=cap_cmim
w=28.9e-6
l=28.9e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 -180 0 1 {name=l17 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 520 -120 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {1.25 pF, C1/C2 = 44 for about 51 deg sampled margin over 435 to 585 MHz/V, top plate on VCTRL} 580 -170 0 0 0.2 0.2 {}
