v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 260 120 260 {}
L 4 -120 -20 -120 260 {}
L 4 120 -20 120 260 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCTRL dir=inout}
T {VCTRL} 115 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=VC1 dir=inout}
T {VC1} 115 14 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PH1 dir=in}
T {PH1} -115 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PH1B dir=in}
T {PH1B} -115 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PH2 dir=in}
T {PH2} -115 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PH2B dir=in}
T {PH2B} -115 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=PH1E dir=in}
T {PH1E} -115 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=PH1EB dir=in}
T {PH1EB} -115 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=PH2E dir=in}
T {PH2E} -115 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=PH2EB dir=in}
T {PH2EB} -115 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VC_FORCE dir=in}
T {VC_FORCE} -115 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=TRIM_SHORT dir=in}
T {TRIM_SHORT} -115 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=VCM dir=inout}
T {VCM} -115 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=VDD dir=inout}
T {VDD} -115 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=VSS dir=inout}
T {VSS} -115 234 0 0 0.15 0.15 {}
T {@symname} -30 265 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
