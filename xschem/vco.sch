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
T {NMOS half of the input, sources at VSS for the top of the window} -230 -320 0 0 0.2 0.2 {}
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
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 70 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 130 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} -320 100 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 100 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {a third of MSP, wide for headroom at ss_cold} -230 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 200 0 0 {name=RV
w=1e-6
l=99e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -280 170 0 1 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} -280 230 0 1 {name=l35 sig_type=std_logic lab=XS}
T {sets Kvco with RS, 25.7 kOhm} -220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -480 200 0 0 {name=RS
w=1e-6
l=1576e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -480 170 0 1 {name=l36 sig_type=std_logic lab=XS}
C {lab_pin.sym} -480 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {11 kOhm of rsil, 3100 ppm/K against 170 for rppd. It lowers the gain when hot and raises it when cold, where the ring runs the other way.} -740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 100 0 0 {name=MB
l=8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -480 70 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 130 0 1 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} -520 100 0 0 {name=l40 sig_type=std_logic lab=PD}
C {lab_pin.sym} -480 100 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {About 1 uA into X, so the branch current starts near 40 mV of VCTRL. The offset keeps the fastest die under 180 MHz at 0.30 V while the slowest still reaches 330 MHz at the top of the window.} -740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -280 300 0 0 {name=CC
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -280 270 0 1 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 330 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {0.29 pF dominant pole of the loop, to VDD so VBP follows the supply} -220 280 0 0 0.2 0.2 {}
T {V-TO-I, PMOS HALF} -340 400 0 0 0.3 0.3 {}
T {The NMOS pair carries nanoamps at the bottom of the window at ss, -40 C. This pair keeps a gm floor there and fades out at the top, where the NMOS pair takes over.} -340 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 520 0 0 {name=MT
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 490 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 550 0 1 {name=l45 sig_type=std_logic lab=T}
C {lab_pin.sym} -320 520 0 0 {name=l46 sig_type=std_logic lab=PD}
C {lab_pin.sym} -280 520 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {2.4 uA at ss_cold, gate on PD so it is off in power-down} -230 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 620 0 0 {name=M5
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 590 0 1 {name=l48 sig_type=std_logic lab=T}
C {lab_pin.sym} -280 650 0 1 {name=l49 sig_type=std_logic lab=D5}
C {lab_pin.sym} -320 620 0 0 {name=l50 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -280 620 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {weak inversion at the tail current for the most gm} -230 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 720 0 0 {name=M6
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 690 0 1 {name=l52 sig_type=std_logic lab=T}
C {lab_pin.sym} -280 750 0 1 {name=l53 sig_type=std_logic lab=D6}
C {lab_pin.sym} -320 720 0 0 {name=l54 sig_type=std_logic lab=X}
C {lab_pin.sym} -280 720 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {matches M5} -230 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 820 0 0 {name=M9
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 790 0 1 {name=l56 sig_type=std_logic lab=D5}
C {lab_pin.sym} -280 850 0 1 {name=l57 sig_type=std_logic lab=F}
C {lab_pin.sym} -320 820 0 0 {name=l58 sig_type=std_logic lab=D5}
C {lab_pin.sym} -280 820 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {long, so the mirrors copy the pair's current at any VBP or D2} -230 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 920 0 0 {name=M10
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 890 0 1 {name=l60 sig_type=std_logic lab=D2}
C {lab_pin.sym} -280 950 0 1 {name=l61 sig_type=std_logic lab=F}
C {lab_pin.sym} -320 920 0 0 {name=l62 sig_type=std_logic lab=D5}
C {lab_pin.sym} -280 920 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {matches M9, its current returns to VBP through M4 and M3} -230 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1020 0 0 {name=M7
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 990 0 1 {name=l64 sig_type=std_logic lab=D6}
C {lab_pin.sym} -280 1050 0 1 {name=l65 sig_type=std_logic lab=F}
C {lab_pin.sym} -320 1020 0 0 {name=l66 sig_type=std_logic lab=D6}
C {lab_pin.sym} -280 1020 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {matches M9} -230 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1120 0 0 {name=M8
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 1090 0 1 {name=l68 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 1150 0 1 {name=l69 sig_type=std_logic lab=F}
C {lab_pin.sym} -320 1120 0 0 {name=l70 sig_type=std_logic lab=D6}
C {lab_pin.sym} -280 1120 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {matches M9} -230 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1220 0 0 {name=MSW
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 1190 0 1 {name=l72 sig_type=std_logic lab=F}
C {lab_pin.sym} -280 1250 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 1220 0 0 {name=l74 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -280 1220 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {opens the mirror sources in power-down, where VBP and D2 sit at VDD; long for low leakage} -230 1200 0 0 0.2 0.2 {}
T {NMOS BIAS} 210 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MMP
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -330 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -270 0 1 {name=l77 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 230 -300 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 270 -300 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {matches MP} 320 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -200 0 0 {name=MDN
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -230 0 1 {name=l80 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 -170 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 -200 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 -200 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {a third of MSN} 320 -220 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 270 -80 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -20 0 1 {name=l85 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 230 -50 0 0 {name=l86 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 270 -50 0 1 {name=l87 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 270 20 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 80 0 1 {name=l89 sig_type=std_logic lab=D2}
C {lab_pin.sym} 230 50 0 0 {name=l90 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 270 50 0 1 {name=l91 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 270 120 0 1 {name=l92 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 180 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 150 0 0 {name=l94 sig_type=std_logic lab=PD}
C {lab_pin.sym} 270 150 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {VBN to VSS} 320 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 250 0 0 {name=MPD5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 220 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 280 0 1 {name=l97 sig_type=std_logic lab=D5}
C {lab_pin.sym} 230 250 0 0 {name=l98 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 270 250 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {D5 to VDD} 320 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 350 0 0 {name=MPD6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 320 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 380 0 1 {name=l101 sig_type=std_logic lab=D6}
C {lab_pin.sym} 230 350 0 0 {name=l102 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 270 350 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {D6 to VDD} 320 330 0 0 0.2 0.2 {}
T {Every ring node is held, so the power-down operating point has no floating node} 210 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 480 0 0 {name=MH1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 450 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 510 0 1 {name=l105 sig_type=std_logic lab=N1}
C {lab_pin.sym} 230 480 0 0 {name=l106 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 270 480 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {N1 high} 320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 580 0 0 {name=MH2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 550 0 1 {name=l108 sig_type=std_logic lab=N2}
C {lab_pin.sym} 270 610 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 580 0 0 {name=l110 sig_type=std_logic lab=PD}
C {lab_pin.sym} 270 580 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {N2 low} 320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 680 0 0 {name=MH3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 650 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 710 0 1 {name=l113 sig_type=std_logic lab=N3}
C {lab_pin.sym} 230 680 0 0 {name=l114 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 270 680 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {N3 high} 320 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 780 0 0 {name=MH4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 750 0 1 {name=l116 sig_type=std_logic lab=N4}
C {lab_pin.sym} 270 810 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 780 0 0 {name=l118 sig_type=std_logic lab=PD}
C {lab_pin.sym} 270 780 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {N4 low} 320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 880 0 0 {name=MH5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 850 0 1 {name=l120 sig_type=std_logic lab=N5}
C {lab_pin.sym} 270 910 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 880 0 0 {name=l122 sig_type=std_logic lab=PD}
C {lab_pin.sym} 270 880 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {tap low, so CKV stops low} 320 860 0 0 0.2 0.2 {}
T {RING} -340 1360 0 0 0.3 0.3 {}
T {Five stages. Narrow switches keep the node load, and so the current per MHz, low.} -340 1390 0 0 0.2 0.2 {}
C {vco_stage.sym} -300 1500 0 0 {name=x1}
C {lab_pin.sym} -320 1440 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 1560 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 1440 0 1 {name=l126 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 1560 0 1 {name=l127 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -360 1500 0 0 {name=l128 sig_type=std_logic lab=N5}
C {lab_pin.sym} -240 1500 0 1 {name=l129 sig_type=std_logic lab=N1}
C {vco_stage.sym} -80 1500 0 0 {name=x2}
C {lab_pin.sym} -100 1440 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 1560 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 1440 0 1 {name=l132 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -60 1560 0 1 {name=l133 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -140 1500 0 0 {name=l134 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 1500 0 1 {name=l135 sig_type=std_logic lab=N2}
C {vco_stage.sym} 140 1500 0 0 {name=x3}
C {lab_pin.sym} 120 1440 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1560 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 1440 0 1 {name=l138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 160 1560 0 1 {name=l139 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 1500 0 0 {name=l140 sig_type=std_logic lab=N2}
C {lab_pin.sym} 200 1500 0 1 {name=l141 sig_type=std_logic lab=N3}
C {vco_stage.sym} 360 1500 0 0 {name=x4}
C {lab_pin.sym} 340 1440 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1560 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1440 0 1 {name=l144 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 1560 0 1 {name=l145 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 1500 0 0 {name=l146 sig_type=std_logic lab=N3}
C {lab_pin.sym} 420 1500 0 1 {name=l147 sig_type=std_logic lab=N4}
C {vco_stage.sym} 580 1500 0 0 {name=x5}
C {lab_pin.sym} 560 1440 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 1560 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1440 0 1 {name=l150 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 1560 0 1 {name=l151 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 1500 0 0 {name=l152 sig_type=std_logic lab=N4}
C {lab_pin.sym} 640 1500 0 1 {name=l153 sig_type=std_logic lab=N5}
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
C {lab_pin.sym} 820 -330 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l155 sig_type=std_logic lab=NR}
C {lab_pin.sym} 780 -300 0 0 {name=l156 sig_type=std_logic lab=N5}
C {lab_pin.sym} 820 -300 0 1 {name=l157 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 820 -230 0 1 {name=l158 sig_type=std_logic lab=NR}
C {lab_pin.sym} 820 -170 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -200 0 0 {name=l160 sig_type=std_logic lab=N5}
C {lab_pin.sym} 820 -200 0 1 {name=l161 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 1120 -330 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -270 0 1 {name=l163 sig_type=std_logic lab=CKV}
C {lab_pin.sym} 1080 -300 0 0 {name=l164 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1120 -300 0 1 {name=l165 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 1120 -230 0 1 {name=l166 sig_type=std_logic lab=CKV}
C {lab_pin.sym} 1120 -170 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -200 0 0 {name=l168 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1120 -200 0 1 {name=l169 sig_type=std_logic lab=VSS}
T {WIRE LOADS} 760 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 80 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 800 50 0 1 {name=l170 sig_type=std_logic lab=N1}
C {lab_pin.sym} 800 110 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 80 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 920 50 0 1 {name=l172 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 110 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 80 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1040 50 0 1 {name=l174 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1040 110 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 80 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1160 50 0 1 {name=l176 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1160 110 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 80 0 0 {name=CW5
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1280 50 0 1 {name=l178 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1280 110 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 80 0 0 {name=CW6
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1400 50 0 1 {name=l180 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1400 110 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1520 80 0 0 {name=CW7
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1520 50 0 1 {name=l182 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 110 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 80 0 0 {name=CW8
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1640 50 0 1 {name=l184 sig_type=std_logic lab=CKV}
C {lab_pin.sym} 1640 110 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 80 0 0 {name=CW9
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1760 50 0 1 {name=l186 sig_type=std_logic lab=X}
C {lab_pin.sym} 1760 110 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {bias lines run along the five stages} 760 140 0 0 0.2 0.2 {}
