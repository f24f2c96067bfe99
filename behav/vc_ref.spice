*------------------------------------------------------------------------------
* vc_ref.spice  behavioural VC_MID reference
*------------------------------------------------------------------------------
* VCM is a fixed fraction of the supply, 0.85 V at VDD = 1.8 V, as the transistor cell's divider
* of VDD gives, through 100 ohm: with VC_FORCE on, C1 + C2 = 21 pF settle in ~4 ns (with the
* switches), and the pump's pulses during precharge move VCM by well under 1 mV.
.subckt vc_ref VCM VDD VSS
BVCM vcm_i VSS V = V(VDD,VSS)*0.85/1.8
ROUT vcm_i VCM 100
.ends vc_ref
