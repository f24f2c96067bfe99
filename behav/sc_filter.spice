*------------------------------------------------------------------------------
* sc_filter.spice  behavioural switched-capacitor loop filter
*------------------------------------------------------------------------------
* C2 = 1 pF on VCTRL; C1 = 20 pF on VC1; Csc = 1 pF whose top plate goes to VCTRL on phi1 (PH1)
* and to VC1 on phi2 (PH2), and whose bottom plate goes to VSS on PH1E or PH2E (bottom-plate
* switching: the early phase opens first, so the top-plate switch opens on a floating plate).
* Csc switched at fref is Req = T/Csc = 40 kohm in series with C1. VC_FORCE ties VCTRL and VC1 to
* VCM; TRIM_SHORT ties VCTRL to VC1. PHxB are unused.
* Switches: a conductance that goes smoothly (tanh, +-5 % of VDD about VDD/2) from 1 pS off to
* 10 mS on (100 ohm: Ron*Csc = 0.1 ns against ~18 ns phases). Ideal S switches here stalled the
* time step when a phase closed two of them at once.
.subckt sc_filter VCTRL VC1 PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VC_FORCE TRIM_SHORT VCM VDD VSS
+ gon=10m goff=1p
C2   VCTRL VSS 1p
C1   VC1   VSS 20p
CSC  top   bot 1p
CPT  top   VSS 1f    $ plate parasitics: in the 1 ns non-overlap gap both plates float, and
CPB  bot   VSS 1f    $ these keep them defined
BS1  VCTRL top I = (goff + gon*0.5*(1+tanh(20*(V(PH1,VSS)/V(VDD,VSS)-0.5))))*V(VCTRL,top)
BS2  top   VC1 I = (goff + gon*0.5*(1+tanh(20*(V(PH2,VSS)/V(VDD,VSS)-0.5))))*V(top,VC1)
BS1E bot   VSS I = (goff + gon*0.5*(1+tanh(20*(V(PH1E,VSS)/V(VDD,VSS)-0.5))))*V(bot,VSS)
BS2E bot   VSS I = (goff + gon*0.5*(1+tanh(20*(V(PH2E,VSS)/V(VDD,VSS)-0.5))))*V(bot,VSS)
BSF1 VCTRL VCM I = (goff + gon*0.5*(1+tanh(20*(V(VC_FORCE,VSS)/V(VDD,VSS)-0.5))))*V(VCTRL,VCM)
BSF2 VC1   VCM I = (goff + gon*0.5*(1+tanh(20*(V(VC_FORCE,VSS)/V(VDD,VSS)-0.5))))*V(VC1,VCM)
BSTR VCTRL VC1 I = (goff + gon*0.5*(1+tanh(20*(V(TRIM_SHORT,VSS)/V(VDD,VSS)-0.5))))*V(VCTRL,VC1)
.ends sc_filter
