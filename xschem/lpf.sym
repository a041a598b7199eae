v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -40 30 -40 30 40 -30 40 -30 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VCTRL dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -32.5 -2.5 -27.5 2.5 {name=PD dir=in}
T {VCTRL} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {PD} -25 -5 0 0 0.15 0.15 {}
T {@name} 35 -40 0 0 0.2 0.2 {}
T {@symname} -10 -25 0 0 0.2 0.2 {}
