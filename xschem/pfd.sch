v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -820 -460 0 0 0.3 0.3 {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -800 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {iopin.sym} -800 -370 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -800 -370 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {ipin.sym} -800 -340 0 0 {name=p3 lab=PD}
C {lab_pin.sym} -800 -340 0 1 {name=l7 sig_type=std_logic lab=PD}
C {ipin.sym} -800 -310 0 0 {name=p4 lab=REF}
C {lab_pin.sym} -800 -310 0 1 {name=l9 sig_type=std_logic lab=REF}
C {ipin.sym} -800 -280 0 0 {name=p5 lab=FB}
C {lab_pin.sym} -800 -280 0 1 {name=l11 sig_type=std_logic lab=FB}
C {opin.sym} -800 -250 0 0 {name=p6 lab=UP}
C {lab_pin.sym} -800 -250 0 1 {name=l13 sig_type=std_logic lab=UP}
C {opin.sym} -800 -220 0 0 {name=p7 lab=UPB}
C {lab_pin.sym} -800 -220 0 1 {name=l15 sig_type=std_logic lab=UPB}
C {opin.sym} -800 -190 0 0 {name=p8 lab=DN}
C {lab_pin.sym} -800 -190 0 1 {name=l17 sig_type=std_logic lab=DN}
C {opin.sym} -800 -160 0 0 {name=p9 lab=DNB}
C {lab_pin.sym} -800 -160 0 1 {name=l19 sig_type=std_logic lab=DNB}
T {REF SIDE} -520 -460 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -380 0 0 {name=xuck VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -380 0 0 {name=l22 sig_type=std_logic lab=REF}
C {lab_pin.sym} -360 -380 0 1 {name=l23 sig_type=std_logic lab=CUN}
T {clock inverter} -460 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -380 0 0 {name=MUDP w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -240 -350 0 1 {name=l26 sig_type=std_logic lab=CUD}
C {lab_pin.sym} -280 -380 0 0 {name=l27 sig_type=std_logic lab=CUN}
C {lab_pin.sym} -240 -410 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 -380 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {0.3/1 um, set pulse of about 270 ps} -200 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -380 0 0 {name=MUDN w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 -410 0 1 {name=l32 sig_type=std_logic lab=CUD}
C {lab_pin.sym} -140 -380 0 0 {name=l33 sig_type=std_logic lab=CUN}
C {lab_pin.sym} -100 -350 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -380 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {long channel for low leakage} -60 -390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 -380 0 0 {name=xuset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 -400 0 0 {name=l38 sig_type=std_logic lab=CUN}
C {lab_pin.sym} 240 -360 0 0 {name=l39 sig_type=std_logic lab=CUD}
C {lab_pin.sym} 360 -380 0 1 {name=l40 sig_type=std_logic lab=SU}
T {set pulse} 240 -340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 500 -380 0 0 {name=xuqn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 -400 0 0 {name=l43 sig_type=std_logic lab=SU}
C {lab_pin.sym} 440 -360 0 0 {name=l44 sig_type=std_logic lab=QU}
C {lab_pin.sym} 560 -380 0 1 {name=l45 sig_type=std_logic lab=QUN}
T {latch} 440 -340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 700 -380 0 0 {name=xuq VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 -420 0 0 {name=l48 sig_type=std_logic lab=RST}
C {lab_pin.sym} 640 -380 0 0 {name=l49 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 -340 0 0 {name=l50 sig_type=std_logic lab=QUN}
C {lab_pin.sym} 760 -380 0 1 {name=l51 sig_type=std_logic lab=QU}
T {x2 so that QU rises fast} 640 -340 0 0 0.2 0.2 {}
T {FB SIDE} -520 -300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -220 0 0 {name=xdck VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -220 0 0 {name=l55 sig_type=std_logic lab=FB}
C {lab_pin.sym} -360 -220 0 1 {name=l56 sig_type=std_logic lab=CDN}
T {clock inverter} -460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -220 0 0 {name=MDDP w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -240 -190 0 1 {name=l59 sig_type=std_logic lab=CDD}
C {lab_pin.sym} -280 -220 0 0 {name=l60 sig_type=std_logic lab=CDN}
C {lab_pin.sym} -240 -250 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 -220 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {0.3/1 um, set pulse of about 270 ps} -200 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -220 0 0 {name=MDDN w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 -250 0 1 {name=l65 sig_type=std_logic lab=CDD}
C {lab_pin.sym} -140 -220 0 0 {name=l66 sig_type=std_logic lab=CDN}
C {lab_pin.sym} -100 -190 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -220 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {long channel for low leakage} -60 -230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 -220 0 0 {name=xdset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 -240 0 0 {name=l71 sig_type=std_logic lab=CDN}
C {lab_pin.sym} 240 -200 0 0 {name=l72 sig_type=std_logic lab=CDD}
C {lab_pin.sym} 360 -220 0 1 {name=l73 sig_type=std_logic lab=SD}
T {set pulse} 240 -180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 500 -220 0 0 {name=xdqn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 -240 0 0 {name=l76 sig_type=std_logic lab=SD}
C {lab_pin.sym} 440 -200 0 0 {name=l77 sig_type=std_logic lab=QD}
C {lab_pin.sym} 560 -220 0 1 {name=l78 sig_type=std_logic lab=QDN}
T {latch} 440 -180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 700 -220 0 0 {name=xdq VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 -260 0 0 {name=l81 sig_type=std_logic lab=RST}
C {lab_pin.sym} 640 -220 0 0 {name=l82 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 -180 0 0 {name=l83 sig_type=std_logic lab=QDN}
C {lab_pin.sym} 760 -220 0 1 {name=l84 sig_type=std_logic lab=QD}
T {x2 so that QD rises fast} 640 -180 0 0 0.2 0.2 {}
T {RESET} -520 -120 0 0 0.3 0.3 {}
T {RST rises once NX has fallen near the NMOS threshold, because MRN and MRS outweigh MRP. That threshold is a smaller share of VDD at ff_hot, which offsets the faster gates there.} -520 -100 0 0 0.2 0.2 {}
T {Once high, RST holds itself through MHP and is released only when QUN and QDN are both high, that is when both latches have reset and both set pulses are over.} -520 -85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} -400 -40 0 0 {name=xboth VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -460 -60 0 0 {name=l90 sig_type=std_logic lab=QU}
C {lab_pin.sym} -460 -20 0 0 {name=l91 sig_type=std_logic lab=QD}
C {lab_pin.sym} -340 -40 0 1 {name=l92 sig_type=std_logic lab=NR}
T {x2, small against RD} -460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -40 0 0 {name=RD w=0.5e-6 l=34e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -70 0 1 {name=l95 sig_type=std_logic lab=NR}
C {lab_pin.sym} -200 -10 0 1 {name=l96 sig_type=std_logic lab=NX}
T {about 17.6 kOhm, most of the reset time} -150 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=CD model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 1 {name=l99 sig_type=std_logic lab=NX}
C {lab_pin.sym} -200 130 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {9.4 fF, about 15 fF on NX with the MRN gate} -150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MRP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l300 sig_type=std_logic lab=RST}
C {lab_pin.sym} 180 -60 0 0 {name=l301 sig_type=std_logic lab=NR}
C {lab_pin.sym} 220 -90 0 1 {name=l302 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l303 sig_type=std_logic lab=VDD}
T {half of MRN, on while both latches are set} 260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MRN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 30 0 1 {name=l304 sig_type=std_logic lab=RST}
C {lab_pin.sym} 180 60 0 0 {name=l305 sig_type=std_logic lab=NX}
C {lab_pin.sym} 220 90 0 1 {name=l306 sig_type=std_logic lab=RM}
C {lab_pin.sym} 220 60 0 1 {name=l307 sig_type=std_logic lab=VSS}
T {twice MRP, holds RST low until NX nears the threshold} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MRS w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 130 0 1 {name=l308 sig_type=std_logic lab=RM}
C {lab_pin.sym} 180 160 0 0 {name=l309 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 220 190 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l311 sig_type=std_logic lab=VSS}
T {wide, so that MRN sets the ratio} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=MBP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -30 0 1 {name=l340 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 480 -60 0 0 {name=l341 sig_type=std_logic lab=RST}
C {lab_pin.sym} 520 -90 0 1 {name=l342 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -60 0 1 {name=l343 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MBN w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 30 0 1 {name=l344 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 480 60 0 0 {name=l345 sig_type=std_logic lab=RST}
C {lab_pin.sym} 520 90 0 1 {name=l346 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 60 0 1 {name=l347 sig_type=std_logic lab=VSS}
T {RSTB inverter, trips low so that the hold takes over early} 460 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MHP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {name=l314 sig_type=std_logic lab=RH}
C {lab_pin.sym} 780 -60 0 0 {name=l315 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 820 -90 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l317 sig_type=std_logic lab=VDD}
T {1 um, as each leg below} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 40 0 0 {name=MHU w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 70 0 1 {name=l318 sig_type=std_logic lab=RST}
C {lab_pin.sym} 780 40 0 0 {name=l319 sig_type=std_logic lab=QUN}
C {lab_pin.sym} 820 10 0 1 {name=l320 sig_type=std_logic lab=RH}
C {lab_pin.sym} 820 40 0 1 {name=l321 sig_type=std_logic lab=VDD}
T {up leg, as MHD} 830 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=MHD w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 70 0 1 {name=l322 sig_type=std_logic lab=RST}
C {lab_pin.sym} 980 40 0 0 {name=l323 sig_type=std_logic lab=QDN}
C {lab_pin.sym} 1020 10 0 1 {name=l324 sig_type=std_logic lab=RH}
C {lab_pin.sym} 1020 40 0 1 {name=l325 sig_type=std_logic lab=VDD}
T {hold stack, strong enough to finish a half reset} 1060 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MCU w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 130 0 1 {name=l326 sig_type=std_logic lab=RST}
C {lab_pin.sym} 780 160 0 0 {name=l327 sig_type=std_logic lab=QUN}
C {lab_pin.sym} 820 190 0 1 {name=l328 sig_type=std_logic lab=RL}
C {lab_pin.sym} 820 160 0 1 {name=l329 sig_type=std_logic lab=VSS}
T {as MCD} 830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MCD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 130 0 1 {name=l330 sig_type=std_logic lab=RL}
C {lab_pin.sym} 980 160 0 0 {name=l331 sig_type=std_logic lab=QDN}
C {lab_pin.sym} 1020 190 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 160 0 1 {name=l333 sig_type=std_logic lab=VSS}
T {release, RST has tens of ns to fall before the next edge} 1060 150 0 0 0.2 0.2 {}
T {OUTPUTS} -520 180 0 0 0.3 0.3 {}
T {The pass gate stands in for the second inverter, so UPB and DN switch within 10 ps of each other.} -520 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 260 0 0 {name=xua VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 260 0 0 {name=l117 sig_type=std_logic lab=QU}
C {lab_pin.sym} -360 260 0 1 {name=l118 sig_type=std_logic lab=QUA}
T {sharpens the latch edge} -460 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -250 260 0 0 {name=xub VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -290 260 0 0 {name=l121 sig_type=std_logic lab=QUA}
C {lab_pin.sym} -210 260 0 1 {name=l122 sig_type=std_logic lab=QUB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -100 260 0 0 {name=xuf VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -140 260 0 0 {name=l124 sig_type=std_logic lab=QUB}
C {lab_pin.sym} -60 260 0 1 {name=l125 sig_type=std_logic lab=UPB}
T {x2 for the pump switch and route} -160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 340 0 0 {name=MUTN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -340 310 0 1 {name=l128 sig_type=std_logic lab=QUT}
C {lab_pin.sym} -380 340 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -340 370 0 1 {name=l130 sig_type=std_logic lab=QUA}
C {lab_pin.sym} -340 340 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {0.5 um, matched to the inverter delay} -300 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 340 0 0 {name=MUTP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -140 370 0 1 {name=l134 sig_type=std_logic lab=QUT}
C {lab_pin.sym} -180 340 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 310 0 1 {name=l136 sig_type=std_logic lab=QUA}
C {lab_pin.sym} -140 340 0 1 {name=l137 sig_type=std_logic lab=VDD}
T {same as the NMOS} -100 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 100 340 0 0 {name=xur VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 340 0 0 {name=l140 sig_type=std_logic lab=QUT}
C {lab_pin.sym} 140 340 0 1 {name=l141 sig_type=std_logic lab=UP}
T {x2, as the other output} 40 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 440 0 0 {name=xda VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 440 0 0 {name=l144 sig_type=std_logic lab=QD}
C {lab_pin.sym} -360 440 0 1 {name=l145 sig_type=std_logic lab=QDA}
T {sharpens the latch edge} -460 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -250 440 0 0 {name=xdb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -290 440 0 0 {name=l148 sig_type=std_logic lab=QDA}
C {lab_pin.sym} -210 440 0 1 {name=l149 sig_type=std_logic lab=QDB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -100 440 0 0 {name=xdf VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -140 440 0 0 {name=l151 sig_type=std_logic lab=QDB}
C {lab_pin.sym} -60 440 0 1 {name=l152 sig_type=std_logic lab=DNB}
T {x2 for the pump switch and route} -160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 520 0 0 {name=MDTN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -340 490 0 1 {name=l155 sig_type=std_logic lab=QDT}
C {lab_pin.sym} -380 520 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -340 550 0 1 {name=l157 sig_type=std_logic lab=QDA}
C {lab_pin.sym} -340 520 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {0.5 um, matched to the inverter delay} -300 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 520 0 0 {name=MDTP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -140 550 0 1 {name=l161 sig_type=std_logic lab=QDT}
C {lab_pin.sym} -180 520 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 490 0 1 {name=l163 sig_type=std_logic lab=QDA}
C {lab_pin.sym} -140 520 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {same as the NMOS} -100 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 100 520 0 0 {name=xdr VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 520 0 0 {name=l167 sig_type=std_logic lab=QDT}
C {lab_pin.sym} 140 520 0 1 {name=l168 sig_type=std_logic lab=DN}
T {x2, as the other output} 40 560 0 0 0.2 0.2 {}
T {WIRE LOADS} -520 640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 720 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -400 690 0 1 {name=l172 sig_type=std_logic lab=RST}
C {lab_pin.sym} -400 750 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {RST to both latches} -380 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 720 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -200 690 0 1 {name=l176 sig_type=std_logic lab=UP}
C {lab_pin.sym} -200 750 0 1 {name=l177 sig_type=std_logic lab=VSS}
T {routes to the pump} -180 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 690 0 1 {name=l180 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 0 750 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 720 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 690 0 1 {name=l183 sig_type=std_logic lab=DN}
C {lab_pin.sym} 200 750 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 720 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 690 0 1 {name=l186 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 400 750 0 1 {name=l187 sig_type=std_logic lab=VSS}
