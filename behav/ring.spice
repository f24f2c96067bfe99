*------------------------------------------------------------------------------
* ring.spice  behavioural banded differential ring
*------------------------------------------------------------------------------
* Frequency (the band's f steps 9 % per code, BAND = 0 fastest; f falls as VCTRL rises):
*   f = f_b * (1 - kv*(VCTRL - vmid)),  f_b = fnom * 1.09^(7 - BAND),  floor 0.1*f_b
* so band 7 gives 800 MHz at VC_MID = 0.85 V with -240 MHz/V.
* The phase phi (in cycles) is the voltage of a 1 pF capacitor charged by f * 1 pF (f in Hz, so
* dphi/dt = f); it starts at 0 (no current at t = 0, when the operating point is found).
* Outputs: OkP = VDD - vdrop + amp * lim(sin(2 pi (phi - k/8))), OkN its mirror about VDD - vdrop,
* lim a tanh with gain 2.5 normalised to 1: stage k lags stage k-1 by T/8, O0P follows O3N by T/8.
* IB_RING only loads the bias (f does not depend on it here); TAIL_HOLD (the tail filter's hold) and
* the filter are not modelled, so the input only sees a gate's load.
.subckt ring VCTRL B0 B1 B2 B3 IB_RING TAIL_HOLD O0P O0N O1P O1N O2P O2N O3P O3N VDD VSS
+ fnom=800e6 fstep=1.09 kv=0.30 vmid=0.85 amp=0.35 vdrop=0.45
RIB   IB_RING VSS 24k           $ replica bias diode: 0.6 V at 25 uA
CTH   TAIL_HOLD VSS 10f         $ hold switch gates
BBAND band 0 V = 0.5*(1+tanh(40*(V(B0,VSS)/V(VDD,VSS)-0.5)))
+              + 1*(1+tanh(40*(V(B1,VSS)/V(VDD,VSS)-0.5)))
+              + 2*(1+tanh(40*(V(B2,VSS)/V(VDD,VSS)-0.5)))
+              + 4*(1+tanh(40*(V(B3,VSS)/V(VDD,VSS)-0.5)))
* frequency in GHz as a voltage
BF    fghz 0 V = 1e-9*fnom*pow(fstep, 7-V(band))*max(1 - kv*(V(VCTRL,VSS)-vmid), 0.1)
BPHI  0 phi I = time > 0 ? 1e-3*V(fghz) : 0
CPHI  phi 0 1p
RPHI  phi 0 1e15                $ DC path only: leaks 1e-8 of the charging current at 8000 cycles
BO0P O0P VSS V = V(VDD,VSS) - vdrop + amp*tanh(2.5*sin(2*pi*(V(phi)-0/8)))/tanh(2.5)
BO0N O0N VSS V = 2*(V(VDD,VSS) - vdrop) - V(O0P,VSS)
BO1P O1P VSS V = V(VDD,VSS) - vdrop + amp*tanh(2.5*sin(2*pi*(V(phi)-1/8)))/tanh(2.5)
BO1N O1N VSS V = 2*(V(VDD,VSS) - vdrop) - V(O1P,VSS)
BO2P O2P VSS V = V(VDD,VSS) - vdrop + amp*tanh(2.5*sin(2*pi*(V(phi)-2/8)))/tanh(2.5)
BO2N O2N VSS V = 2*(V(VDD,VSS) - vdrop) - V(O2P,VSS)
BO3P O3P VSS V = V(VDD,VSS) - vdrop + amp*tanh(2.5*sin(2*pi*(V(phi)-3/8)))/tanh(2.5)
BO3N O3N VSS V = 2*(V(VDD,VSS) - vdrop) - V(O3P,VSS)
.ends ring
