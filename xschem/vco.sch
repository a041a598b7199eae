v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -820 -420 0 0 0.3 0.3 {}
C {iopin.sym} -800 -360 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -800 -360 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -800 -330 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -800 -330 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -800 -300 0 0 {name=p3 lab=PD}
C {lab_pin.sym} -800 -300 0 1 {name=l3 sig_type=std_logic lab=PD}
C {ipin.sym} -800 -270 0 0 {name=p4 lab=VCTRL}
C {lab_pin.sym} -800 -270 0 1 {name=l4 sig_type=std_logic lab=VCTRL}
C {opin.sym} -800 -240 0 0 {name=p5 lab=CKV}
C {lab_pin.sym} -800 -240 0 1 {name=l5 sig_type=std_logic lab=CKV}
T {PD INVERTER} -640 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MPDP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -580 -270 0 1 {name=l6 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -620 -300 0 0 {name=l7 sig_type=std_logic lab=PD}
C {lab_pin.sym} -580 -330 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {static, no DC path} -530 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=MPDN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -580 -230 0 1 {name=l10 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -620 -200 0 0 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} -580 -170 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {V-TO-I} -340 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MDP
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 -270 0 1 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -320 -300 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 -330 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {matches MSP in every stage (1:1)} -230 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=MVI
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 -180 0 1 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -320 -150 0 0 {name=l19 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -280 -120 0 1 {name=l20 sig_type=std_logic lab=NS1}
C {lab_pin.sym} -280 -150 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {long L, the only load on VCTRL} -230 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -50 0 0 {name=MEN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 -80 0 1 {name=l22 sig_type=std_logic lab=NS1}
C {lab_pin.sym} -320 -50 0 0 {name=l23 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -280 -20 0 1 {name=l24 sig_type=std_logic lab=NS2}
C {lab_pin.sym} -280 -50 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {opens the branch in power-down} -230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 50 0 0 {name=RS
w=1e-6
l=20e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -280 20 0 1 {name=l26 sig_type=std_logic lab=NS2}
C {lab_pin.sym} -280 80 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {5.3 kOhm degeneration sets Kvco and the top current} -220 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MMP
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -270 0 1 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -300 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -330 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {copies the branch current into MDN} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MDN
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -180 0 1 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -150 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -120 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {matches MSN in every stage (1:1)} 70 -170 0 0 0.2 0.2 {}
T {POWER-DOWN CLAMPS} 210 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MPU
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -270 0 1 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 230 -300 0 0 {name=l37 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 270 -330 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -300 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {VBP to VDD} 320 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=MBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -180 0 1 {name=l40 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 230 -150 0 0 {name=l41 sig_type=std_logic lab=PD}
C {lab_pin.sym} 270 -120 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -150 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {VBN to VSS} 320 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MHOLD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -30 0 1 {name=l44 sig_type=std_logic lab=N5}
C {lab_pin.sym} 230 0 0 0 {name=l45 sig_type=std_logic lab=PD}
C {lab_pin.sym} 270 30 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {holds the tap low, so CKV stops low} 320 -20 0 0 0.2 0.2 {}
T {RING} -340 150 0 0 0.3 0.3 {}
C {vco_stage.sym} -300 250 0 0 {name=x1}
C {lab_pin.sym} -320 190 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 310 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 190 0 1 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 310 0 1 {name=l51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -360 250 0 0 {name=l52 sig_type=std_logic lab=N5}
C {lab_pin.sym} -240 250 0 1 {name=l53 sig_type=std_logic lab=N1}
C {vco_stage.sym} -80 250 0 0 {name=x2}
C {lab_pin.sym} -100 190 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 310 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 190 0 1 {name=l56 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -60 310 0 1 {name=l57 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -140 250 0 0 {name=l58 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 250 0 1 {name=l59 sig_type=std_logic lab=N2}
C {vco_stage.sym} 140 250 0 0 {name=x3}
C {lab_pin.sym} 120 190 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 310 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 190 0 1 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 160 310 0 1 {name=l63 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 250 0 0 {name=l64 sig_type=std_logic lab=N2}
C {lab_pin.sym} 200 250 0 1 {name=l65 sig_type=std_logic lab=N3}
C {vco_stage.sym} 360 250 0 0 {name=x4}
C {lab_pin.sym} 340 190 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 310 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 190 0 1 {name=l68 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 310 0 1 {name=l69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 250 0 0 {name=l70 sig_type=std_logic lab=N3}
C {lab_pin.sym} 420 250 0 1 {name=l71 sig_type=std_logic lab=N4}
C {vco_stage.sym} 580 250 0 0 {name=x5}
C {lab_pin.sym} 560 190 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 310 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 190 0 1 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 310 0 1 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 250 0 0 {name=l76 sig_type=std_logic lab=N4}
C {lab_pin.sym} 640 250 0 1 {name=l77 sig_type=std_logic lab=N5}
T {LEVEL RESTORER} 760 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MR1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 820 -270 0 1 {name=l78 sig_type=std_logic lab=NR}
C {lab_pin.sym} 780 -300 0 0 {name=l79 sig_type=std_logic lab=N5}
C {lab_pin.sym} 820 -330 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {small, to load the tap lightly} 870 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MR1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 820 -230 0 1 {name=l82 sig_type=std_logic lab=NR}
C {lab_pin.sym} 780 -200 0 0 {name=l83 sig_type=std_logic lab=N5}
C {lab_pin.sym} 820 -170 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MR2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1120 -270 0 1 {name=l86 sig_type=std_logic lab=CKV}
C {lab_pin.sym} 1080 -300 0 0 {name=l87 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1120 -330 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -300 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {drives the clock driver and divider buffer} 1170 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MR2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1120 -230 0 1 {name=l90 sig_type=std_logic lab=CKV}
C {lab_pin.sym} 1080 -200 0 0 {name=l91 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1120 -170 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -200 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {WIRE LOADS} -340 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 500 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -300 470 0 1 {name=l94 sig_type=std_logic lab=N1}
C {lab_pin.sym} -300 530 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -180 500 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -180 470 0 1 {name=l96 sig_type=std_logic lab=N2}
C {lab_pin.sym} -180 530 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -60 500 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} -60 470 0 1 {name=l98 sig_type=std_logic lab=N3}
C {lab_pin.sym} -60 530 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 60 500 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 60 470 0 1 {name=l100 sig_type=std_logic lab=N4}
C {lab_pin.sym} 60 530 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 180 500 0 0 {name=CW5
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 180 470 0 1 {name=l102 sig_type=std_logic lab=N5}
C {lab_pin.sym} 180 530 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 500 0 0 {name=CWBP
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 320 470 0 1 {name=l104 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 530 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 500 0 0 {name=CWBN
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 440 470 0 1 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 530 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 500 0 0 {name=CWCK
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 560 470 0 1 {name=l108 sig_type=std_logic lab=CKV}
C {lab_pin.sym} 560 530 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {bias lines run along all five stages} 320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -50 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -580 -80 0 1 {name=l80 sig_type=std_logic lab=NOFF}
C {lab_pin.sym} -620 -50 0 0 {name=l81 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -580 -20 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -50 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {opens the offset branch in power-down} -700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -580 -180 0 0 {name=ROFF
w=0.5e-6
l=300e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -580 -210 0 1 {name=l84 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -580 -150 0 1 {name=l85 sig_type=std_logic lab=NOFF}
T {156 kOhm offset current keeps the ring near 50 MHz at VCTRL = 0 at ss_cold, so the window's top edge holds 330 MHz there} -800 -260 0 0 0.2 0.2 {}
