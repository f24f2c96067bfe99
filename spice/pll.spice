*------------------------------------------------------------------------------
* pll.spice  analog top of the receive-clock PLL
*------------------------------------------------------------------------------
* Inner nets never reuse a port's name: SPICE is case-blind, so ph1 would join PH1.

*------------------------------------------------------------------------------
* core: bias, reference path, detector, pump, filter, monitor
*------------------------------------------------------------------------------
.subckt pll_core REF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 ICP6 CP_EN FORCE_UP FORCE_DN VC_FORCE
+ TRIM_SHORT FB VC_LOW VC_HIGH VCTRL VC1 REF_D IB_RING DIV_HOLD HOLD VDD VSS
xbias ib_cp ib_ugb IB_RING ib_mon VDD VSS bias_cgm

* REF_D delayed for the detector (R1)
xnoc REF REF_D phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb VDD VSS noc
xpfd REF_D FB up upb dn dnb VDD VSS pfd
xcp up upb dn dnb CP_EN FORCE_UP FORCE_DN ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 ICP6 ib_cp ib_ugb VCTRL
+ VDD VSS cp

* C2 on VCTRL, Csc to VC1, C1 on VC1
xflt VCTRL VC1 phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb VC_FORCE TRIM_SHORT vcm VDD VSS
+ sc_filter
xref vcm VDD VSS vc_ref
xmon VCTRL ib_mon VC_LOW VC_HIGH VDD VSS vc_mon

* divider release on REF_D (W5): the logic's DIV_HOLD retimed by one flip-flop
* beside the detector, so HOLD falls a clock-to-Q after the REF_D edge it compares
xhold REF_D DIV_HOLD VSS VSS VDD VDD HOLD sky130_fd_sc_hd__dfxtp_1
.ends pll_core

*------------------------------------------------------------------------------
* whole PLL
*------------------------------------------------------------------------------
.subckt pll REF B0 B1 B2 B3 ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 ICP6 NSEL0 NSEL1 CP_EN FORCE_UP FORCE_DN
+ VC_FORCE TRIM_SHORT DIV_HOLD TAIL_HOLD PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 FB VC_LOW VC_HIGH VCTRL VDD
+ VSS
xcore REF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 ICP6 CP_EN FORCE_UP FORCE_DN VC_FORCE TRIM_SHORT FB
+ VC_LOW VC_HIGH VCTRL vc1 ref_d ib_ring DIV_HOLD hold VDD VSS pll_core

* ring, eight phase buffers, DIVCLK
xvco VCTRL B0 B1 B2 B3 ib_ring TAIL_HOLD PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 divclk VDD VDD VSS vco

* feedback divider, both held by the retimed hold
xd4 divclk hold clk4 VDD VSS tspc_div4
xd678 clk4 hold NSEL0 NSEL1 FB VDD VSS div678
.ends pll
