v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -30 {}
L 4 -20 30 -20 60 {}
L 4 20 -60 20 -10 {}
L 4 20 10 20 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VBP dir=in}
B 5 17.5 57.5 22.5 62.5 {name=VBN dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
T {VDD} -25 -55 0 1 0.15 0.15 {}
T {VSS} -25 45 0 1 0.15 0.15 {}
T {VBP} 25 -55 0 0 0.15 0.15 {}
T {VBN} 25 45 0 0 0.15 0.15 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
