v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 20 100 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=lp1 sig_type=std_logic lab=VDD}
C {iopin.sym} 20 140 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=lp2 sig_type=std_logic lab=VSS}
C {ipin.sym} 20 180 0 0 {name=p3 lab=PD}
C {lab_pin.sym} 20 180 0 0 {name=lp3 sig_type=std_logic lab=PD}
C {ipin.sym} 20 220 0 0 {name=p4 lab=UP}
C {lab_pin.sym} 20 220 0 0 {name=lp4 sig_type=std_logic lab=UP}
C {ipin.sym} 20 260 0 0 {name=p5 lab=UPB}
C {lab_pin.sym} 20 260 0 0 {name=lp5 sig_type=std_logic lab=UPB}
C {ipin.sym} 20 300 0 0 {name=p6 lab=DN}
C {lab_pin.sym} 20 300 0 0 {name=lp6 sig_type=std_logic lab=DN}
C {ipin.sym} 20 340 0 0 {name=p7 lab=DNB}
C {lab_pin.sym} 20 340 0 0 {name=lp7 sig_type=std_logic lab=DNB}
C {iopin.sym} 20 380 0 0 {name=p8 lab=ICP}
C {lab_pin.sym} 20 380 0 0 {name=lp8 sig_type=std_logic lab=ICP}
C {iopin.sym} 20 420 0 0 {name=p9 lab=OUT}
C {lab_pin.sym} 20 420 0 0 {name=lp9 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 130 0 0 {name=l1 sig_type=std_logic lab=SPD}
C {lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {replica of the up switch} 240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M2 w=10u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 130 0 0 {name=l5 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 580 100 0 0 {name=l6 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 620 70 0 0 {name=l7 sig_type=std_logic lab=SPD}
C {lab_pin.sym} 620 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {diode half, shared by up and down} 540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M3 w=10u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 130 0 0 {name=l9 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 920 70 0 0 {name=l11 sig_type=std_logic lab=SPD}
C {lab_pin.sym} 920 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {diode half} 840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M4 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 130 0 0 {name=l13 sig_type=std_logic lab=SPL}
C {lab_pin.sym} 1180 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 70 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {replica of the up switch} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M5 w=10u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 130 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 100 0 0 {name=l18 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 1520 70 0 0 {name=l19 sig_type=std_logic lab=SPL}
C {lab_pin.sym} 1520 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {leg A1, centroid A B B A with the up source} 1440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M6 w=10u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 130 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 100 0 0 {name=l22 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 1820 70 0 0 {name=l23 sig_type=std_logic lab=SPL}
C {lab_pin.sym} 1820 100 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {leg A2} 1740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=M8 w=3.75u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.275e-12 ad=1.275e-12 ps=8.18e-06 pd=8.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 350 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 380 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 410 0 0 {name=l31 sig_type=std_logic lab=SNL}
C {lab_pin.sym} 620 380 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {NMOS diode A1, centroid A B B A with the down source} 540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 0 {name=M9 w=3.75u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.275e-12 ad=1.275e-12 ps=8.18e-06 pd=8.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 350 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 380 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 410 0 0 {name=l35 sig_type=std_logic lab=SNL}
C {lab_pin.sym} 920 380 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {NMOS diode A2} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=M10 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 350 0 0 {name=l37 sig_type=std_logic lab=SNL}
C {lab_pin.sym} 1180 380 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 410 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 380 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {replica of the down switch, 5u as M20, so the mirror sees the drop of the output branch} 1140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 380 0 0 {name=M11 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 410 0 0 {name=l41 sig_type=std_logic lab=SPU}
C {lab_pin.sym} 1480 380 0 0 {name=l42 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1520 350 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 380 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {up source switch} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 380 0 0 {name=M12 w=10u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 410 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 380 0 0 {name=l46 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 1820 350 0 0 {name=l47 sig_type=std_logic lab=SPU}
C {lab_pin.sym} 1820 380 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {up source B1, 30 um2 in all for 0.2 V overdrive} 1740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=M13 w=10u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 690 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 660 0 0 {name=l50 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 320 630 0 0 {name=l51 sig_type=std_logic lab=SPU}
C {lab_pin.sym} 320 660 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {up source B2} 240 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=M15 w=3.75u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.275e-12 ad=1.275e-12 ps=8.18e-06 pd=8.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 630 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 660 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 690 0 0 {name=l59 sig_type=std_logic lab=SND}
C {lab_pin.sym} 920 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {down source B1, 60 um2 in all, long for output resistance without a cascode} 840 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=M16 w=3.75u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.275e-12 ad=1.275e-12 ps=8.18e-06 pd=8.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 630 0 0 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 660 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 690 0 0 {name=l63 sig_type=std_logic lab=SND}
C {lab_pin.sym} 1220 660 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {down source B2} 1140 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 940 0 0 {name=M20 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 910 0 0 {name=l77 sig_type=std_logic lab=SND}
C {lab_pin.sym} 580 940 0 0 {name=l78 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 970 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 940 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {down source switch, 5u: a wider switch adds to SND the charge that M26 must restore at every turn-off} 540 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 940 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 970 0 0 {name=l81 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 880 940 0 0 {name=l82 sig_type=std_logic lab=PD}
C {lab_pin.sym} 920 910 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 940 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 940 0 0 {name=M22 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 910 0 0 {name=l85 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1180 940 0 0 {name=l86 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 970 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 940 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 940 0 0 {name=M23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 970 0 0 {name=l89 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 1480 940 0 0 {name=l90 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1520 910 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 940 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {parks the PMOS gate line at VDD} 1440 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 940 0 0 {name=M24 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 910 0 0 {name=l93 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 940 0 0 {name=l94 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 970 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 940 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {parks the NMOS gate line at VSS} 1740 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1220 0 0 {name=M25 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1190 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 1220 0 0 {name=l98 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 1250 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1220 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {holds OUT at VSS in power-down} 240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1220 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1190 0 0 {name=l101 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 600 1250 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {PMOS gate reservoir, 12 pF in all, 22 times the 0.54 pF of gates on ICP} 540 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1220 0 0 {name=C2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1190 0 0 {name=l103 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 900 1250 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 1220 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1190 0 0 {name=l105 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 1200 1250 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1800 1220 0 0 {name=C5 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1190 0 0 {name=l109 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1800 1250 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {NMOS gate reservoir, 11 pF, 25 times the 0.43 pF of gates on VBN} 1740 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=C6 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l111 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 1530 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1780 0 0 {name=M26 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1750 0 0 {name=l127 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 1780 0 0 {name=l128 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 920 1810 0 0 {name=l129 sig_type=std_logic lab=SND}
C {lab_pin.sym} 920 1780 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {shorts the down source to its gate while off, so it stops at once. The width (1.5u) sets the balance of turn-on and turn-off charge, so that 300 to 600 ps pulses deliver I x t with the kick network on DNB} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1780 0 0 {name=M27 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1810 0 0 {name=l131 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 1180 1780 0 0 {name=l132 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1220 1750 0 0 {name=l133 sig_type=std_logic lab=SPU}
C {lab_pin.sym} 1220 1780 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {same for the up source, 2u} 1140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2060 0 0 {name=R1
w=0.5e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 2030 0 1 {name=l135 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 300 2090 0 1 {name=l136 sig_type=std_logic lab=KC}
T {about 4 kOhm, delays the compensation edge to the fall of SND} 240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2060 0 0 {name=C7 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2030 0 0 {name=l137 sig_type=std_logic lab=KC}
C {lab_pin.sym} 600 2090 0 0 {name=l138 sig_type=std_logic lab=OUT}
T {kick compensation, 31 fF times VDD cancels the charge that the down sources take from OUT while they conduct} 540 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2060 0 0 {name=C8 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2030 0 0 {name=l139 sig_type=std_logic lab=BT}
C {lab_pin.sym} 900 2090 0 0 {name=l140 sig_type=std_logic lab=PDB}
T {wake-up timer, 0.34 pF lifts BT to near VDD when PD falls} 840 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2060 0 0 {name=M28 w=0.15u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 2030 0 0 {name=l141 sig_type=std_logic lab=BT}
C {lab_pin.sym} 1180 2060 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2090 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2060 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {discharges BT in about 0.15 us; holds it at VSS in power-down, where it carries no current} 1140 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2060 0 0 {name=M29 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2030 0 0 {name=l145 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 1480 2060 0 0 {name=l146 sig_type=std_logic lab=BT}
C {lab_pin.sym} 1520 2090 0 0 {name=l147 sig_type=std_logic lab=BS}
C {lab_pin.sym} 1520 2060 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {wake-up boost, pulls ICP below its level so that the leg overdrives VBN; the diodes then settle both lines from the fast side} 1440 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2060 0 0 {name=M30 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2030 0 0 {name=l149 sig_type=std_logic lab=BS}
C {lab_pin.sym} 1780 2060 0 0 {name=l150 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1820 2090 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2060 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {stacked under the boost, off in power-down: cuts its leakage from ICP (at VDD there) from 70 nA to 3 nA at ff_hot} 1740 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2340 0 0 {name=M31 w=5.6u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.904e-12 ad=1.904e-12 ps=1.188e-05 pd=1.188e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2310 0 0 {name=l153 sig_type=std_logic lab=SNX}
C {lab_pin.sym} 280 2340 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 2370 0 0 {name=l155 sig_type=std_logic lab=SNX}
C {lab_pin.sym} 320 2340 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {down charge dummy, gate on VBN, channel on while the pump is off. It gives back to VBN the gate charge that M15 and M16 draw at turn-on, so VBN holds its level through the pulse (5.6u sets the balance)} 240 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2340 0 0 {name=M32 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 2310 0 0 {name=l157 sig_type=std_logic lab=SNX}
C {lab_pin.sym} 580 2340 0 0 {name=l158 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 620 2370 0 0 {name=l159 sig_type=std_logic lab=SNY}
C {lab_pin.sym} 620 2340 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2340 0 0 {name=M33 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 2310 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 2340 0 0 {name=l162 sig_type=std_logic lab=DN}
C {lab_pin.sym} 920 2370 0 0 {name=l163 sig_type=std_logic lab=SNX}
C {lab_pin.sym} 920 2340 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {drive the down dummy: to VSS on DNB (1u) and to one threshold below VDD on DN (2u, which times its release with the main sources; 1u and 4u both read worse at -40 C). Both are NMOS, so DN and DNB stay within the NMOS switch row} 540 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=M34 w=10u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 2310 0 0 {name=l165 sig_type=std_logic lab=SPX}
C {lab_pin.sym} 1180 2340 0 0 {name=l166 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 1220 2370 0 0 {name=l167 sig_type=std_logic lab=SPX}
C {lab_pin.sym} 1220 2340 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {up charge dummy, one up-source unit on ICP, channel on while the pump is off, the same for ICP} 1140 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2340 0 0 {name=M35 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2310 0 0 {name=l169 sig_type=std_logic lab=SPX}
C {lab_pin.sym} 1480 2340 0 0 {name=l170 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1520 2370 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2340 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2340 0 0 {name=M36 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2310 0 0 {name=l173 sig_type=std_logic lab=SPY}
C {lab_pin.sym} 1780 2340 0 0 {name=l174 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1820 2370 0 0 {name=l175 sig_type=std_logic lab=SPX}
C {lab_pin.sym} 1820 2340 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {drive the up dummy: to VDD on UP (2u) and to one threshold above VSS on UPB (1u). Both are PMOS, so UP and UPB stay within the PMOS switch row} 1440 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2620 0 0 {name=M37 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 2590 0 0 {name=l177 sig_type=std_logic lab=SNY}
C {lab_pin.sym} 580 2620 0 0 {name=l178 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 620 2650 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2620 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {cuts the down dummy's driver in power-down, where M33 would leak through M32 to VSS. Twice M32 (2u), so the pull-down after a pulse keeps most of its strength} 540 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2620 0 0 {name=M38 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2650 0 0 {name=l181 sig_type=std_logic lab=SPY}
C {lab_pin.sym} 1780 2620 0 0 {name=l182 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 2590 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2620 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {cuts the up dummy's driver in power-down, where M35 would leak from SPX held at VDD by M36. Twice M36 (4u), so the pull-up after a pulse keeps most of its strength} 1740 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2620 0 0 {name=M39 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 2590 0 0 {name=l185 sig_type=std_logic lab=BT}
C {lab_pin.sym} 1180 2620 0 0 {name=l186 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 2650 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2620 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {clamps BT to VSS in power-down. PD rising kicks BT about 0.25 V below VSS through the timer capacitor, and M28 alone needs some 0.3 us to bring it back, so a shorter gap weakened the next boost. 0.5u empties it in a few ns and adds under 1 fF to BT} 1140 2680 0 0 0.2 0.2 {}
