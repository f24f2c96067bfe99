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
L 4 -120 360 120 360 {}
L 4 -120 -20 -120 360 {}
L 4 120 -20 120 360 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=UP dir=in}
T {UP} -115 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=UPB dir=in}
T {UPB} -115 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=DN dir=in}
T {DN} -115 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=DNB dir=in}
T {DNB} -115 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CP_EN dir=in}
T {CP_EN} -115 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=FORCE_UP dir=in}
T {FORCE_UP} -115 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=FORCE_DN dir=in}
T {FORCE_DN} -115 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ICP0 dir=in}
T {ICP0} -115 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=ICP1 dir=in}
T {ICP1} -115 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=ICP2 dir=in}
T {ICP2} -115 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=ICP3 dir=in}
T {ICP3} -115 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=ICP4 dir=in}
T {ICP4} -115 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=ICP5 dir=in}
T {ICP5} -115 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=ICP6 dir=in}
T {ICP6} -115 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=IB_CP dir=inout}
T {IB_CP} -115 274 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=IB_UGB dir=inout}
T {IB_UGB} -115 294 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCTRL dir=inout}
T {VCTRL} 115 -6 0 1 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=VDD dir=inout}
T {VDD} -115 314 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=VSS dir=inout}
T {VSS} -115 334 0 0 0.15 0.15 {}
T {@symname} -30 365 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
