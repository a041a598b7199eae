v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 0 40 0 0 0.3 0.3 {}
C {iopin.sym} 20 100 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=lp1 sig_type=std_logic lab=VDD}
C {iopin.sym} 20 140 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=lp2 sig_type=std_logic lab=VSS}
C {ipin.sym} 20 180 0 0 {name=p3 lab=PD}
C {lab_pin.sym} 20 180 0 0 {name=lp3 sig_type=std_logic lab=PD}
C {iopin.sym} 20 220 0 0 {name=p4 lab=IREF}
C {lab_pin.sym} 20 220 0 0 {name=lp4 sig_type=std_logic lab=IREF}
T {PD INVERTER} 240 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 70 0 0 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {long L for low leakage at 85 C} 240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 130 0 0 {name=l7 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 620 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {long L, as M1} 540 160 0 0 0.2 0.2 {}
T {CORE} 240 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M3 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 490 0 0 {name=l9 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 280 520 0 0 {name=l10 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 320 550 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 520 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {unit, 5u fingers, weak inversion at 2.5 uA} 240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M4 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 490 0 0 {name=l13 sig_type=std_logic lab=ND}
C {lab_pin.sym} 580 520 0 0 {name=l14 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 620 550 0 0 {name=l15 sig_type=std_logic lab=NR}
C {lab_pin.sym} 620 520 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {K = 4 as four copies, ratios only from equal fingers because Vth follows finger width} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M5 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 490 0 0 {name=l17 sig_type=std_logic lab=ND}
C {lab_pin.sym} 880 520 0 0 {name=l18 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 920 550 0 0 {name=l19 sig_type=std_logic lab=NR}
C {lab_pin.sym} 920 520 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {K copy 2} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M6 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 490 0 0 {name=l21 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1180 520 0 0 {name=l22 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 1220 550 0 0 {name=l23 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1220 520 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {K copy 3} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M7 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 490 0 0 {name=l25 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1480 520 0 0 {name=l26 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 1520 550 0 0 {name=l27 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1520 520 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {K copy 4} 1440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M8 w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 490 0 0 {name=l29 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1780 520 0 0 {name=l30 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1820 550 0 0 {name=l31 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 1820 520 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {cascode diode, sets ND equal to N1B} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M9 w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 770 0 0 {name=l33 sig_type=std_logic lab=N2S}
C {lab_pin.sym} 280 800 0 0 {name=l34 sig_type=std_logic lab=N1}
C {lab_pin.sym} 320 830 0 0 {name=l35 sig_type=std_logic lab=ND}
C {lab_pin.sym} 320 800 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {cascode, matches M8} 240 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M10 w=6u l=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 770 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l38 sig_type=std_logic lab=N2}
C {lab_pin.sym} 620 830 0 0 {name=l39 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 800 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {long L mirror, 3u fingers} 540 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M11 w=6u l=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 770 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 800 0 0 {name=l42 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 830 0 0 {name=l43 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 800 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {mirror diode} 840 860 0 0 0.2 0.2 {}
T {OUTPUT} 240 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=M12 w=6u l=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1190 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1220 0 0 {name=l46 sig_type=std_logic lab=N2}
C {lab_pin.sym} 320 1250 0 0 {name=l47 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 1220 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {four copies of the mirror unit for 10 uA} 240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1220 0 0 {name=M13 w=6u l=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1190 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1220 0 0 {name=l50 sig_type=std_logic lab=N2}
C {lab_pin.sym} 620 1250 0 0 {name=l51 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 1220 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {output copy 2} 540 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1220 0 0 {name=M14 w=6u l=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1190 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1220 0 0 {name=l54 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 1250 0 0 {name=l55 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 920 1220 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {output copy 3} 840 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1220 0 0 {name=M15 w=6u l=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1190 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1220 0 0 {name=l58 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 1250 0 0 {name=l59 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 1220 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {output copy 4} 1140 1280 0 0 0.2 0.2 {}
T {START-UP} 240 1580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1640 0 0 {name=M16 w=0.3u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1610 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1640 0 0 {name=l62 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 1670 0 0 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 1640 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {weak pull-up, well below the M17 sink} 240 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1640 0 0 {name=M17 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1610 0 0 {name=l65 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 1640 0 0 {name=l66 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 620 1670 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1640 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {half the unit, trips at half the core current} 540 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1640 0 0 {name=M18 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1610 0 0 {name=l69 sig_type=std_logic lab=N2S}
C {lab_pin.sym} 880 1640 0 0 {name=l70 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 1670 0 0 {name=l71 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 1640 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {injects from the PMOS gate line into N1} 840 1700 0 0 0.2 0.2 {}
T {POWER-DOWN} 240 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2060 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2030 0 0 {name=l73 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 2060 0 0 {name=l74 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 2090 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2060 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {holds M18 off} 240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2060 0 0 {name=M20 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 2030 0 0 {name=l77 sig_type=std_logic lab=N1}
C {lab_pin.sym} 580 2060 0 0 {name=l78 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 2090 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2060 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {long L, low leakage into N1} 540 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2060 0 0 {name=M21 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 2030 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 2060 0 0 {name=l82 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 920 2090 0 0 {name=l83 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 2060 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {parks the PMOS gate line at VDD} 840 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2060 0 0 {name=M22 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 2030 0 0 {name=l85 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1180 2060 0 0 {name=l86 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1220 2090 0 0 {name=l87 sig_type=std_logic lab=N2S}
C {lab_pin.sym} 1220 2060 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {opens the K branch and the injector, else 0.25 uA leaks at ff_hot} 1140 2120 0 0 0.2 0.2 {}
T {DEGENERATION} 240 2420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 2480 0 0 {name=R1
w=1e-6
l=62.1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 2450 0 0 {name=l89 sig_type=std_logic lab=NR}
C {lab_pin.sym} 300 2510 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {sets IREF, 62 squares} 240 2540 0 0 0.2 0.2 {}
