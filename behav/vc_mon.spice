*------------------------------------------------------------------------------
* vc_mon.spice  behavioural VCTRL window comparators
*------------------------------------------------------------------------------
* VC_LOW = 1 while VCTRL < 0.60 V, VC_HIGH = 1 while VCTRL > 1.10 V, each with 20 mV of
* hysteresis (ideal switches with vh = 10 mV about the threshold). Thresholds are absolute,
* referred to VSS. Each output is a 100 ohm switch to VDD against a 100 kohm pull-down.
.subckt vc_mon VCTRL IB_MON VC_LOW VC_HIGH VDD VSS
RIB  IB_MON VSS 120k             $ stands for the comparators' bias diode: 0.6 V at 5 uA
BLO  reflo VSS V = 0.60          $ low threshold (VC_LO + 50 mV)
BHI  refhi VSS V = 1.10          $ high threshold (VC_HI - 50 mV)
* VC_LOW: on when reflo - VCTRL > +10 mV, off when < -10 mV
SLO  VDD VC_LOW reflo VCTRL swmon
RLO  VC_LOW VSS 100k
* VC_HIGH: on when VCTRL - refhi > +10 mV, off when < -10 mV
SHI  VDD VC_HIGH VCTRL refhi swmon
RHI  VC_HIGH VSS 100k
.model swmon sw(vt=0 vh=0.01 ron=100 roff=1e12)
.ends vc_mon
