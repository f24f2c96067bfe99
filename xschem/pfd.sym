v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=REF_D dir=in}
T {REF_D} -75 -77 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=FB dir=in}
T {FB} -75 -57 0 0 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=UP dir=out}
T {UP} 75 -77 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=UPB dir=out}
T {UPB} 75 -57 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=DN dir=out}
T {DN} 75 -37 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=DNB dir=out}
T {DNB} 75 -17 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=VDD dir=inout}
T {VDD} 75 3 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
T {VSS} 75 23 0 1 0.2 0.2 {}
T {@symname} -40 95 0 0 0.2 0.2 {}
T {@name} -40 -115 0 0 0.2 0.2 {}
