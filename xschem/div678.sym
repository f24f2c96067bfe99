v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=CLK dir=in}
T {CLK} -55 -47 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=HOLD dir=in}
T {HOLD} -55 -27 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=NSEL0 dir=in}
T {NSEL0} -55 -7 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=NSEL1 dir=in}
T {NSEL1} -55 13 0 0 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=FB dir=out}
T {FB} 55 -47 0 1 0.2 0.2 {}
B 5 57.5 37.5 62.5 42.5 {name=VDD dir=inout}
T {VDD} 55 33 0 1 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {VSS} -55 33 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.2 0.2 {}
T {@name} -50 -75 0 0 0.2 0.2 {}
