v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VCM dir=out}
T {VCM} 75 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} -30 -65 0 0 0.2 0.2 {}
