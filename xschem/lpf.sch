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
C {ipin.sym} -400 -140 0 0 {name=p3 lab=PD}
C {lab_pin.sym} -400 -140 0 1 {name=l21 sig_type=std_logic lab=PD}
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
T {POWER-DOWN DISCHARGE} 800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -150 0 0 {name=M1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 840 -180 0 1 {name=l22 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 800 -150 0 0 {name=l23 sig_type=std_logic lab=PD}
C {lab_pin.sym} 840 -120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -150 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {empties C1 in power-down, about 25 to 45 ns a time constant, so a short gap between frames leaves no charge behind R. 2u at the shortest length: longer devices of this kit leak more, and 2u leaks 3.3 nA at ff_hot with 0.9 V on NZ, 1.5e-4 of the 22 uA pump current} 880 -170 0 0 0.2 0.2 {}
T {WIRE LOAD} 800 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 820 50 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l26 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 820 80 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {NZ runs from the end of R along the seven C1 units, about 260 um at 0.15 fF/um} 880 30 0 0 0.2 0.2 {}
