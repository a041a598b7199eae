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
C {iopin.sym} 20 220 0 0 {name=p4 lab=IREF}
C {lab_pin.sym} 20 220 0 0 {name=lp4 sig_type=std_logic lab=IREF}
C {ipin.sym} 20 260 0 0 {name=p5 lab=TRIM0}
C {lab_pin.sym} 20 260 0 0 {name=lp5 sig_type=std_logic lab=TRIM0}
C {ipin.sym} 20 300 0 0 {name=p6 lab=TRIM1}
C {lab_pin.sym} 20 300 0 0 {name=lp6 sig_type=std_logic lab=TRIM1}
C {ipin.sym} 20 340 0 0 {name=p7 lab=TRIM2}
C {lab_pin.sym} 20 340 0 0 {name=lp7 sig_type=std_logic lab=TRIM2}
C {iopin.sym} 20 380 0 0 {name=p8 lab=ICP}
C {lab_pin.sym} 20 380 0 0 {name=lp8 sig_type=std_logic lab=ICP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M1 w=12u l=2u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=2.64e-12 ad=2.28e-12 ps=1.88e-05 pd=1.58e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 70 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input diode, ten 1.2u fingers like the legs, so one leg finger is IREF/10} 240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 580 100 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {holds IREF low in power-down} 540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M3 w=19.2u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=4.008e-12 ad=3.648e-12 ps=2.828e-05 pd=2.528e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 70 0 0 {name=l9 sig_type=std_logic lab=NM0}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 920 130 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {fixed base, 16 LSB, 1.2u fingers like the input} 840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M4 w=16u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=3.34e-12 ad=3.04e-12 ps=2.468e-05 pd=2.208e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 70 0 0 {name=l13 sig_type=std_logic lab=NC0}
C {lab_pin.sym} 1180 100 0 0 {name=l14 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1220 130 0 0 {name=l15 sig_type=std_logic lab=NM0}
C {lab_pin.sym} 1220 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {cascode, low density for headroom} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M5 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 70 0 0 {name=l17 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 1480 100 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 130 0 0 {name=l19 sig_type=std_logic lab=NC0}
C {lab_pin.sym} 1520 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {always-on match} 1440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M6 w=1.2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 70 0 0 {name=l21 sig_type=std_logic lab=NM1}
C {lab_pin.sym} 1780 100 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1820 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {1x LSB trim leg, 1.2u fingers like the input} 1740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=M7 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 350 0 0 {name=l25 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 280 380 0 0 {name=l26 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 320 410 0 0 {name=l27 sig_type=std_logic lab=NM1}
C {lab_pin.sym} 320 380 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {cascode, low density for headroom} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=M8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 350 0 0 {name=l29 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 580 380 0 0 {name=l30 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 620 410 0 0 {name=l31 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 620 380 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {trim switch} 540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 0 {name=M9 w=2.4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=8.16e-13 ad=4.56e-13 ps=6.16e-06 pd=3.16e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 350 0 0 {name=l33 sig_type=std_logic lab=NM2}
C {lab_pin.sym} 880 380 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 920 410 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 380 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {2x LSB trim leg, 1.2u fingers like the input} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=M10 w=2u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=3.8e-13 ps=5.36e-06 pd=2.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 350 0 0 {name=l37 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 1180 380 0 0 {name=l38 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1220 410 0 0 {name=l39 sig_type=std_logic lab=NM2}
C {lab_pin.sym} 1220 380 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {cascode, low density for headroom} 1140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 380 0 0 {name=M11 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 350 0 0 {name=l41 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 1480 380 0 0 {name=l42 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1520 410 0 0 {name=l43 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 1520 380 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {trim switch} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 380 0 0 {name=M12 w=4.8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.272e-12 ad=9.12e-13 ps=9.32e-06 pd=6.32e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 350 0 0 {name=l45 sig_type=std_logic lab=NM4}
C {lab_pin.sym} 1780 380 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1820 410 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 380 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {4x LSB trim leg, 1.2u fingers like the input} 1740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=M13 w=4u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.06e-12 ad=7.6e-13 ps=8.12e-06 pd=5.52e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 630 0 0 {name=l49 sig_type=std_logic lab=NC4}
C {lab_pin.sym} 280 660 0 0 {name=l50 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 320 690 0 0 {name=l51 sig_type=std_logic lab=NM4}
C {lab_pin.sym} 320 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {cascode, low density for headroom} 240 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=M14 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 630 0 0 {name=l53 sig_type=std_logic lab=ICP}
C {lab_pin.sym} 580 660 0 0 {name=l54 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 620 690 0 0 {name=l55 sig_type=std_logic lab=NC4}
C {lab_pin.sym} 620 660 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {trim switch} 540 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=M15 w=1.2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 630 0 0 {name=l57 sig_type=std_logic lab=VBPI}
C {lab_pin.sym} 880 660 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 920 690 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {1 LSB into the bias mirror} 840 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 690 0 0 {name=l61 sig_type=std_logic lab=NP1}
C {lab_pin.sym} 1180 660 0 0 {name=l62 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 630 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 660 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {off in power-down} 1140 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 660 0 0 {name=M17 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 690 0 0 {name=l65 sig_type=std_logic lab=VBPI}
C {lab_pin.sym} 1480 660 0 0 {name=l66 sig_type=std_logic lab=VBPI}
C {lab_pin.sym} 1520 630 0 0 {name=l67 sig_type=std_logic lab=NP1}
C {lab_pin.sym} 1520 660 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 690 0 0 {name=l69 sig_type=std_logic lab=NP2}
C {lab_pin.sym} 1780 660 0 0 {name=l70 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 630 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 660 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {off in power-down} 1740 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 940 0 0 {name=M19 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 970 0 0 {name=l73 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 280 940 0 0 {name=l74 sig_type=std_logic lab=VBPI}
C {lab_pin.sym} 320 910 0 0 {name=l75 sig_type=std_logic lab=NP2}
C {lab_pin.sym} 320 940 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 940 0 0 {name=M20 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 910 0 0 {name=l77 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 580 940 0 0 {name=l78 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 620 970 0 0 {name=l79 sig_type=std_logic lab=NK}
C {lab_pin.sym} 620 940 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {cascode replica at LSB density} 540 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 940 0 0 {name=M21 w=1.2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 910 0 0 {name=l81 sig_type=std_logic lab=NK}
C {lab_pin.sym} 880 940 0 0 {name=l82 sig_type=std_logic lab=NK}
C {lab_pin.sym} 920 970 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 940 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {mirror replica, sets VDS = VGS of input} 840 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 940 0 0 {name=M22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 910 0 0 {name=l85 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1180 940 0 0 {name=l86 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 970 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 940 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {clamps in power-down} 1140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 940 0 0 {name=M23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 910 0 0 {name=l89 sig_type=std_logic lab=VBPI}
C {lab_pin.sym} 1480 940 0 0 {name=l90 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1520 970 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 940 0 0 {name=l92 sig_type=std_logic lab=VSS}
