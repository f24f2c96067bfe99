v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 77.5 -52.5 82.5 -47.5 {name=IB_CP dir=out}
T {IB_CP} 75 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=IB_UGB dir=out}
T {IB_UGB} 75 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=IB_RING dir=out}
T {IB_RING} 75 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=IB_MON dir=out}
T {IB_MON} 75 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout}
T {VDD} 75 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
T {VSS} 75 44 0 1 0.2 0.2 {}
T {@symname} -30 75 0 0 0.2 0.2 {}
T {@name} -30 -95 0 0 0.2 0.2 {}
