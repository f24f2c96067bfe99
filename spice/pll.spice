* pll.spice - analog top of the multiphase receive-clock PLL (hand-written level above the leaves).
* The logic's signals (BAND, ICP, NSEL, CP_EN, FORCE_*, VC_FORCE, TRIM_SHORT) are pins, driven by
* the bench until the logic exists. Ports and conventions: doc/blocks.md. Needs spice/vco.spice
* and the leaves' netlists (build/xschem/*.spice) included by the deck.
*
*   REF -> noc (phi1/phi2, early phases, REF_D = REF + t_d) -> pfd -> cp -> VCTRL
*   VCTRL: C2, Csc <-> VC1 (C1), VC_FORCE / TRIM_SHORT switches; vc_mon watches it
*   vco (ring, 8 phase buffers, DIVCLK converter, 3 dummies) -> tspc_div4 -> div678 -> FB
.subckt pll REF B0 B1 B2 B3 ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 ICP6 NSEL0 NSEL1 CP_EN FORCE_UP FORCE_DN
+ VC_FORCE TRIM_SHORT PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 FB VC_LOW VC_HIGH VCTRL VDD VSS
* Inner nets never reuse a port's name: SPICE is case-blind, so ph1 would join PH1.
* bias: one constant-gm core, a mirror leg per consumer
xbias ib_cp ib_ugb ib_ring ib_mon VDD VSS bias_cgm
* reference path: non-overlap clocks for the SC resistor, and REF_D for the detector (R1)
xnoc REF ref_d phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb VDD VSS noc
xpfd ref_d FB up upb dn dnb VDD VSS pfd
xcp up upb dn dnb CP_EN FORCE_UP FORCE_DN ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 ICP6 ib_cp ib_ugb VCTRL
+ VDD VSS cp
* loop filter: C2 on VCTRL, Csc between VCTRL and VC1, C1 on VC1
xflt VCTRL vc1 phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb VC_FORCE TRIM_SHORT vcm VDD VSS
+ sc_filter
xref vcm VDD VSS vc_ref
xmon VCTRL ib_mon VC_LOW VC_HIGH VDD VSS vc_mon
* oscillator and its buffers
xvco VCTRL B0 B1 B2 B3 ib_ring PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 divclk VDD VSS vco
* feedback divider: /4 (TSPC) then /6, /7, /8
xd4 divclk clk4 VDD VSS tspc_div4
xd678 clk4 NSEL0 NSEL1 FB VDD VSS div678
.ends pll
