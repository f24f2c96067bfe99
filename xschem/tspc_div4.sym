v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=CLK dir=in}
T {CLK} -55 -27 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=HOLD dir=in}
T {HOLD} -55 -7 0 0 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=OUT dir=out}
T {OUT} 55 -27 0 1 0.2 0.2 {}
B 5 57.5 17.5 62.5 22.5 {name=VDD dir=inout}
T {VDD} 55 13 0 1 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {VSS} -55 13 0 0 0.2 0.2 {}
T {@symname} -10 -5 0 0 0.2 0.2 {}
T {@name} -50 -55 0 0 0.2 0.2 {}
