*------------------------------------------------------------------------------
* vco.spice  ring, phase pairs and divider clock
*------------------------------------------------------------------------------
* PH(k+4) is PHk's complement: one converter on ring stage k gives both. The divider clock is
* taken from PH0's converter output through its tap and one more inverter.

*------------------------------------------------------------------------------
* converter and its two lane drivers
*------------------------------------------------------------------------------
.subckt phase_pair INP INN PH PHC TAP VDD VSS
XC INP INN MID MIDC VDD VSS conv
XD MID PH VDD VSS pbuf_drv
XDC MIDC PHC VDD VSS pbuf_drv
* divider tap: one small inverter on each converter output, so that all eight carry the same load
XTP TAP MID VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XTN TAP MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XTPC TAPC MIDC VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XTNC TAPC MIDC VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
.ends phase_pair

*------------------------------------------------------------------------------
* oscillator
*------------------------------------------------------------------------------
.subckt vco VCTRL B0 B1 B2 B3 IB_RING TAIL_HOLD PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 DIVCLK VDDR VDD VSS
* TAIL_HOLD high ties the ring's tail filter to IB_RING (reset, BIAS_WAIT)
* VDDR: the ring and its bias on a rail of their own
XRING VCTRL B0 B1 B2 B3 IB_RING TAIL_HOLD O0P O0N O1P O1N O2P O2N O3P O3N VDDR VSS ring
* four phase pairs
XPP0 O0P O0N PH0 PH4 TAP0 VDD VSS phase_pair
XPP1 O1P O1N PH1 PH5 TAP1 VDD VSS phase_pair
XPP2 O2P O2N PH2 PH6 TAP2 VDD VSS phase_pair
XPP3 O3P O3N PH3 PH7 TAP3 VDD VSS phase_pair
* divider clock, in phase with PH0
XDP DIVCLK TAP0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
XDN DIVCLK TAP0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends vco
