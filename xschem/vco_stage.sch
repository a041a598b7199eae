v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -380 -200 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -380 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -380 -170 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -380 -170 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -380 -140 0 0 {name=p3 lab=VBP}
C {lab_pin.sym} -380 -140 0 1 {name=l3 sig_type=std_logic lab=VBP}
C {ipin.sym} -380 -110 0 0 {name=p4 lab=VBN}
C {lab_pin.sym} -380 -110 0 1 {name=l4 sig_type=std_logic lab=VBN}
C {ipin.sym} -380 -80 0 0 {name=p5 lab=IN}
C {lab_pin.sym} -380 -80 0 1 {name=l5 sig_type=std_logic lab=IN}
C {opin.sym} -380 -50 0 0 {name=p6 lab=OUT}
C {lab_pin.sym} -380 -50 0 1 {name=l6 sig_type=std_logic lab=OUT}
T {STARVED INVERTER} -60 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MSP
l=0.5u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.08p ad=4.08p ps=24.68u pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -180 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 -150 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -150 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {three times MP, L = 0.5u for output resistance} 70 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MIP
l=0.13u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.448p ad=2.448p ps=15.08u pd=15.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 -60 0 0 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -60 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {switch, narrow for a light node load; the starving current still sets the edge} 70 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MIN
l=0.13u
w=3.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.224p ad=1.224p ps=7.88u pd=7.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 90 0 1 {name=l16 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 60 0 0 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 60 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {half of MIP, for equal edges} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MSN
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 120 0 1 {name=l19 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 150 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {three times MDN} 70 130 0 0 0.2 0.2 {}
