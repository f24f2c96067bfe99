v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=INP dir=in}
T {INP} -55 -66 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=INN dir=in}
T {INN} -55 -46 0 0 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=OUTP dir=out}
T {OUTP} 55 -66 0 1 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=OUTN dir=out}
T {OUTN} 55 -46 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VDD dir=inout}
T {VDD} 55 -26 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
T {VSS} 55 -6 0 1 0.15 0.15 {}
T {@symname} -40 20 0 0 0.2 0.2 {}
T {@name} -40 -95 0 0 0.2 0.2 {}
