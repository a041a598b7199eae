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
C {lab_pin.sym} -580 -330 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -270 0 1 {name=l7 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -620 -300 0 0 {name=l8 sig_type=std_logic lab=PD}
C {lab_pin.sym} -580 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} -580 -170 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 -200 0 0 {name=l12 sig_type=std_logic lab=PD}
C {lab_pin.sym} -580 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {V-TO-I} -340 -420 0 0 0.3 0.3 {}
T {The loop holds X at VCTRL, so the branch carries VCTRL / (RV + RS) and no threshold enters it} -340 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M1
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 -330 0 1 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 -270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 -300 0 0 {name=l16 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -280 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {pseudo-differential pair, sources at VSS for a window down to 0.3 V} -230 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=M2
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 -230 0 1 {name=l18 sig_type=std_logic lab=D2}
C {lab_pin.sym} -280 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 -200 0 0 {name=l20 sig_type=std_logic lab=X}
C {lab_pin.sym} -280 -200 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {matches M1} -230 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M3
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 -130 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -70 0 1 {name=l23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -320 -100 0 0 {name=l24 sig_type=std_logic lab=D2}
C {lab_pin.sym} -280 -100 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {mirror load, small gate area keeps the D2 pole high} -230 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M4
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 30 0 1 {name=l27 sig_type=std_logic lab=D2}
C {lab_pin.sym} -320 0 0 0 {name=l28 sig_type=std_logic lab=D2}
C {lab_pin.sym} -280 0 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {matches M3} -230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=MP
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 70 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 130 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} -320 100 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 100 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {half of MSP, so each stage gets twice the branch current} -230 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 200 0 0 {name=RV
w=1e-6
l=65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -280 170 0 1 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} -280 230 0 1 {name=l35 sig_type=std_logic lab=XS}
T {sets Kvco with RS, 17 kOhm} -220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -480 200 0 0 {name=RS
w=1e-6
l=1030e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -480 170 0 1 {name=l120 sig_type=std_logic lab=XS}
C {lab_pin.sym} -480 230 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {7.2 kOhm of rsil, 3100 ppm/K against 170 for rppd. It lowers the gain when hot and raises it when cold, where the ring runs the other way.} -740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -280 300 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 330 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {0.29 pF dominant pole of the loop, to VDD so VBP follows the supply} -220 280 0 0 0.2 0.2 {}
T {NMOS BIAS} 210 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MMP
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -330 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -270 0 1 {name=l39 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 230 -300 0 0 {name=l40 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 270 -300 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {matches MP} 320 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -200 0 0 {name=MDN
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -230 0 1 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 -170 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 -200 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 -200 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {half of MSN} 320 -220 0 0 0.2 0.2 {}
T {POWER-DOWN CLAMPS} 210 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -50 0 0 {name=MPU
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -80 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -20 0 1 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 230 -50 0 0 {name=l48 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 270 -50 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {VBP to VDD} 320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 50 0 0 {name=MPD2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 20 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 80 0 1 {name=l51 sig_type=std_logic lab=D2}
C {lab_pin.sym} 230 50 0 0 {name=l52 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 270 50 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {D2 to VDD} 320 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 150 0 0 {name=MBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 120 0 1 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 180 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 150 0 0 {name=l56 sig_type=std_logic lab=PD}
C {lab_pin.sym} 270 150 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {VBN to VSS} 320 130 0 0 0.2 0.2 {}
T {Every ring node is held, so the power-down operating point has no floating node} 210 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 260 0 0 {name=MH1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 230 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 290 0 1 {name=l59 sig_type=std_logic lab=N1}
C {lab_pin.sym} 230 260 0 0 {name=l60 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 270 260 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {N1 high} 320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 360 0 0 {name=MH2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 330 0 1 {name=l62 sig_type=std_logic lab=N2}
C {lab_pin.sym} 270 390 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 360 0 0 {name=l64 sig_type=std_logic lab=PD}
C {lab_pin.sym} 270 360 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {N2 low} 320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 460 0 0 {name=MH3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 430 0 1 {name=l66 sig_type=std_logic lab=N3}
C {lab_pin.sym} 270 490 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 460 0 0 {name=l68 sig_type=std_logic lab=PD}
C {lab_pin.sym} 270 460 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {tap low, so CKV stops low} 320 440 0 0 0.2 0.2 {}
T {RING} -340 560 0 0 0.3 0.3 {}
T {Three stages give a longer edge per period, so the starving current sets the delay more than the switches do} -340 590 0 0 0.2 0.2 {}
C {vco_stage.sym} -300 700 0 0 {name=x1}
C {lab_pin.sym} -320 640 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 760 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 640 0 1 {name=l72 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 760 0 1 {name=l73 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -360 700 0 0 {name=l74 sig_type=std_logic lab=N3}
C {lab_pin.sym} -240 700 0 1 {name=l75 sig_type=std_logic lab=N1}
C {vco_stage.sym} -80 700 0 0 {name=x2}
C {lab_pin.sym} -100 640 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 760 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 640 0 1 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -60 760 0 1 {name=l79 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -140 700 0 0 {name=l80 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 700 0 1 {name=l81 sig_type=std_logic lab=N2}
C {vco_stage.sym} 140 700 0 0 {name=x3}
C {lab_pin.sym} 120 640 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 760 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 640 0 1 {name=l84 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 160 760 0 1 {name=l85 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 700 0 0 {name=l86 sig_type=std_logic lab=N2}
C {lab_pin.sym} 200 700 0 1 {name=l87 sig_type=std_logic lab=N3}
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
C {lab_pin.sym} 820 -330 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l89 sig_type=std_logic lab=NR}
C {lab_pin.sym} 780 -300 0 0 {name=l90 sig_type=std_logic lab=N3}
C {lab_pin.sym} 820 -300 0 1 {name=l91 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 820 -230 0 1 {name=l92 sig_type=std_logic lab=NR}
C {lab_pin.sym} 820 -170 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -200 0 0 {name=l94 sig_type=std_logic lab=N3}
C {lab_pin.sym} 820 -200 0 1 {name=l95 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 1120 -330 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -270 0 1 {name=l97 sig_type=std_logic lab=CKV}
C {lab_pin.sym} 1080 -300 0 0 {name=l98 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1120 -300 0 1 {name=l99 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 1120 -230 0 1 {name=l100 sig_type=std_logic lab=CKV}
C {lab_pin.sym} 1120 -170 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -200 0 0 {name=l102 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1120 -200 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {WIRE LOADS} 760 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 80 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 800 50 0 1 {name=l104 sig_type=std_logic lab=N1}
C {lab_pin.sym} 800 110 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 80 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 920 50 0 1 {name=l106 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 110 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 80 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1040 50 0 1 {name=l108 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1040 110 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 80 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1160 50 0 1 {name=l110 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1160 110 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 80 0 0 {name=CW5
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1280 50 0 1 {name=l112 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 110 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 80 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1400 50 0 1 {name=l114 sig_type=std_logic lab=CKV}
C {lab_pin.sym} 1400 110 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1520 80 0 0 {name=CW7
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1520 50 0 1 {name=l116 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 110 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {bias lines run along the three stages} 760 140 0 0 0.2 0.2 {}
