*------------------------------------------------------------------------------
* vco.spice  ring, phase pairs and divider clock
*------------------------------------------------------------------------------
* PH(k+4) is PHk's complement: one converter on ring stage k gives both.

*------------------------------------------------------------------------------
* converter and its two lane drivers
*------------------------------------------------------------------------------
.subckt phase_pair INP INN PH PHC VDD VSS
XC INP INN MID MIDC VDD VSS conv
XD MID PH VDD VSS pbuf_drv
XDC MIDC PHC VDD VSS pbuf_drv
.ends phase_pair

*------------------------------------------------------------------------------
* oscillator
*------------------------------------------------------------------------------
.subckt vco VCTRL B0 B1 B2 B3 IB_RING TAIL_HOLD PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 DIVCLK VDD VSS
* TAIL_HOLD high ties the ring's tail filter to IB_RING (reset, BIAS_WAIT)
* ring's own current, for benches
VIRING VDD VDDR 0
XRING VCTRL B0 B1 B2 B3 IB_RING TAIL_HOLD O0P O0N O1P O1N O2P O2N O3P O3N VDDR VSS ring
* four phase pairs
XPP0 O0P O0N PH0 PH4 VDD VSS phase_pair
XPP1 O1P O1N PH1 PH5 VDD VSS phase_pair
XPP2 O2P O2N PH2 PH6 VDD VSS phase_pair
XPP3 O3P O3N PH3 PH7 VDD VSS phase_pair
* divider clock, in phase with PH0
XDIV O0P O0N DIVCLK DIVCLKC VDD VSS conv
* dummies: two converters on every stage
XDM1 O1P O1N DUM1 DUM1C VDD VSS conv
XDM2 O2P O2N DUM2 DUM2C VDD VSS conv
XDM3 O3P O3N DUM3 DUM3C VDD VSS conv
.ends vco
