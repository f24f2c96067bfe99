* vco.spice: the ring with its real load, as the PLL uses it.
* Subcircuits (ports as doc/blocks.md):
*   phase_buf INP INN PH VDD VSS: conv (differential to CMOS) then pbuf_drv (the lane trunk's drivers).
*   vco VCTRL B0 B1 B2 B3 IB_RING PH0 ... PH7 DIVCLK VDD VSS: ring, eight phase buffers, the DIVCLK
*     converter on O0 and dummy converters on O1, O2, O3, so that every stage drives three converters.
* Phases: PH0..PH7 = O0P O1P O2P O3P O0N O1N O2N O3N; for PHk the buffer's INP is that phase and INN
* its complement, so PH(k+4) is PHk inverted; each stage's pair drives two phase buffers and one bare
* converter, three converters in all.
* The leaves (ring, conv, pbuf_drv) come from build/xschem/ (the run supplies them).

.subckt phase_buf INP INN PH VDD VSS
* conv: OUT in phase with INP, CMOS levels; pbuf_drv: PH in phase with its input
XC INP INN MID VDD VSS conv
XD MID PH VDD VSS pbuf_drv
.ends phase_buf

.subckt vco VCTRL B0 B1 B2 B3 IB_RING PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 DIVCLK VDD VSS
* zero-volt ammeter in the ring's supply: benches read the ring's own current as i(v.xNAME.viring)
VIRING VDD VDDR 0
XRING VCTRL B0 B1 B2 B3 IB_RING O0P O0N O1P O1N O2P O2N O3P O3N VDDR VSS ring
* eight phase buffers: PHk on stage k mod 4, true for k < 4 and complement for k >= 4
XPB0 O0P O0N PH0 VDD VSS phase_buf
XPB1 O1P O1N PH1 VDD VSS phase_buf
XPB2 O2P O2N PH2 VDD VSS phase_buf
XPB3 O3P O3N PH3 VDD VSS phase_buf
XPB4 O0N O0P PH4 VDD VSS phase_buf
XPB5 O1N O1P PH5 VDD VSS phase_buf
XPB6 O2N O2P PH6 VDD VSS phase_buf
XPB7 O3N O3P PH7 VDD VSS phase_buf
* the ninth converter gives the divider's clock, in phase with PH0
XDIV O0P O0N DIVCLK VDD VSS conv
* dummies on O1..O3 (same orientation as DIVCLK's), so that each stage drives three converters
* and the eight phases see equal loads; their outputs carry only the converter's own wire load
XDM1 O1P O1N DUM1 VDD VSS conv
XDM2 O2P O2N DUM2 VDD VSS conv
XDM3 O3P O3N DUM3 VDD VSS conv
.ends vco
