v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PD dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=VCTRL dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=CKV dir=out}
T {VDD} -25 -55 0 0 0.15 0.15 {}
T {VSS} -25 45 0 0 0.15 0.15 {}
T {PD} -55 -35 0 0 0.15 0.15 {}
T {VCTRL} -55 25 0 0 0.15 0.15 {}
T {CKV} 55 -5 0 1 0.15 0.15 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
