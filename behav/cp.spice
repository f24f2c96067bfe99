*------------------------------------------------------------------------------
* cp.spice  behavioural steering charge pump and DAC
*------------------------------------------------------------------------------
* Icp = code * 0.25 uA * I(IB_CP)/10 uA, code = ICP[6:0]. UP sinks Icp from VCTRL, DN sources it
* from VDD (the ring's f falls as VCTRL rises). CP_EN = 0 steers the detector's pulses to the
* dummy branch (no charge on VCTRL); FORCE_UP / FORCE_DN drive the pump whatever CP_EN is:
*   up = min(1, UP*CP_EN + FORCE_UP),  dn = min(1, DN*CP_EN + FORCE_DN)   (inputs / VDD)
* Inputs are read as fractions of VDD, exact for CMOS levels; a switch edge then weighs the
* current in proportion, so a pulse delivers Icp times its width at VDD/2 and needs no thresholds
* (cheap: the pump is evaluated at every Newton iteration of a loop run).
* Compliance: the sink fades within ~0.15 V of VSS, the source within ~0.2 V of VDD (tanh).
* UP and DN are matched exactly; UPB, DNB and IB_UGB are only loaded.
.subckt cp UP UPB DN DNB CP_EN FORCE_UP FORCE_DN ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 ICP6 IB_CP IB_UGB
+ VCTRL VDD VSS
RIBCP  IB_CP  VSS 60k   $ DAC reference diode: 0.6 V at 10 uA, so V(IB_CP)/0.6 V = I(IB_CP)/10 uA
RIBUGB IB_UGB VSS 60k   $ unity-gain buffer's bias diode
* the code, and the unit current 0.25 uA scaled by the reference
BCODE code 0 V = (V(ICP0,VSS) + 2*V(ICP1,VSS) + 4*V(ICP2,VSS) + 8*V(ICP3,VSS) + 16*V(ICP4,VSS)
+               + 32*V(ICP5,VSS) + 64*V(ICP6,VSS))/V(VDD,VSS)
BICP icp 0 V = 0.25e-6*V(code)*V(IB_CP,VSS)/0.6
BUPE upe 0 V = min(1, (V(UP,VSS)*V(CP_EN,VSS)/V(VDD,VSS) + V(FORCE_UP,VSS))/V(VDD,VSS))
BDNE dne 0 V = min(1, (V(DN,VSS)*V(CP_EN,VSS)/V(VDD,VSS) + V(FORCE_DN,VSS))/V(VDD,VSS))
BSINK VCTRL VSS I = V(icp)*V(upe)*tanh(max(V(VCTRL,VSS),0)/0.15)
BSRC  VDD VCTRL I = V(icp)*V(dne)*tanh(max(V(VDD,VCTRL),0)/0.2)
.ends cp
