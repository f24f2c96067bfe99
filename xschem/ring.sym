v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 -80 200 80 200 {}
L 4 -80 -200 -80 200 {}
L 4 80 -200 80 200 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=VCTRL dir=in}
T {VCTRL} -75 -184 0 0 0.15 0.15 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=B0 dir=in}
T {B0} -75 -154 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=B1 dir=in}
T {B1} -75 -124 0 0 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=B2 dir=in}
T {B2} -75 -94 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=B3 dir=in}
T {B3} -75 -64 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IB_RING dir=in}
T {IB_RING} -75 -34 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TAIL_HOLD dir=in}
T {TAIL_HOLD} -75 -4 0 0 0.15 0.15 {}
B 5 77.5 -182.5 82.5 -177.5 {name=O0P dir=out}
T {O0P} 75 -184 0 1 0.15 0.15 {}
B 5 77.5 -152.5 82.5 -147.5 {name=O0N dir=out}
T {O0N} 75 -154 0 1 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=O1P dir=out}
T {O1P} 75 -124 0 1 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=O1N dir=out}
T {O1N} 75 -94 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=O2P dir=out}
T {O2P} 75 -64 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=O2N dir=out}
T {O2N} 75 -34 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=O3P dir=out}
T {O3P} 75 -4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=O3N dir=out}
T {O3N} 75 26 0 1 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VDD dir=inout}
T {VDD} -75 146 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=VSS dir=inout}
T {VSS} -75 176 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 -225 0 0 0.2 0.2 {}
