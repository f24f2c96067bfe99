v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=REF dir=in}
T {REF} -75 -117 0 0 0.2 0.2 {}
B 5 77.5 -112.5 82.5 -107.5 {name=REF_D dir=out}
T {REF_D} 75 -117 0 1 0.2 0.2 {}
B 5 77.5 -92.5 82.5 -87.5 {name=PH1 dir=out}
T {PH1} 75 -97 0 1 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=PH1B dir=out}
T {PH1B} 75 -77 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=PH2 dir=out}
T {PH2} 75 -57 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=PH2B dir=out}
T {PH2B} 75 -37 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=PH1E dir=out}
T {PH1E} 75 -17 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=PH1EB dir=out}
T {PH1EB} 75 3 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=PH2E dir=out}
T {PH2E} 75 23 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=PH2EB dir=out}
T {PH2EB} 75 43 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=VDD dir=inout}
T {VDD} 75 63 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=VSS dir=inout}
T {VSS} 75 83 0 1 0.2 0.2 {}
T {@symname} -40 135 0 0 0.2 0.2 {}
T {@name} -40 -155 0 0 0.2 0.2 {}
