*------------------------------------------------------------------------------
* vco.spice  ring, phase buffers and divider clock
*------------------------------------------------------------------------------
* PH(k+4) is PHk's complement: its buffer takes the pair the other way round.

*------------------------------------------------------------------------------
* converter and lane driver
*------------------------------------------------------------------------------
.subckt phase_buf INP INN PH VDD VSS
XC INP INN MID VDD VSS conv
XD MID PH VDD VSS pbuf_drv
.ends phase_buf

*------------------------------------------------------------------------------
* oscillator
*------------------------------------------------------------------------------
.subckt vco VCTRL B0 B1 B2 B3 IB_RING TAIL_HOLD PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 DIVCLK VDD VSS
* TAIL_HOLD high ties the ring's tail filter to IB_RING (reset, BIAS_WAIT)
* ring's own current, for benches
VIRING VDD VDDR 0
XRING VCTRL B0 B1 B2 B3 IB_RING TAIL_HOLD O0P O0N O1P O1N O2P O2N O3P O3N VDDR VSS ring
* eight phase buffers
XPB0 O0P O0N PH0 VDD VSS phase_buf
XPB1 O1P O1N PH1 VDD VSS phase_buf
XPB2 O2P O2N PH2 VDD VSS phase_buf
XPB3 O3P O3N PH3 VDD VSS phase_buf
XPB4 O0N O0P PH4 VDD VSS phase_buf
XPB5 O1N O1P PH5 VDD VSS phase_buf
XPB6 O2N O2P PH6 VDD VSS phase_buf
XPB7 O3N O3P PH7 VDD VSS phase_buf
* divider clock, in phase with PH0
XDIV O0P O0N DIVCLK VDD VSS conv
* dummies: three converters on every stage
XDM1 O1P O1N DUM1 VDD VSS conv
XDM2 O2P O2N DUM2 VDD VSS conv
XDM3 O3P O3N DUM3 VDD VSS conv
.ends vco
