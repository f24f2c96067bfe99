*------------------------------------------------------------------------------
* osc_fb.spice  ring and dividers as one phase integrator
*------------------------------------------------------------------------------
* f(VCTRL) is the cubic fitted to the transistor band, x = VCTRL - vmid held
* inside the fit's span. psi is FB's phase against an ideal fref, in FB
* cycles, so it stays small and keeps its precision over a long run. FB rises
* where fref*t + psi + psi0 crosses an integer. psi integrates from tstart, so
* the phase at the loop's close is psi0 alone.
.subckt osc_fb VCTRL IB_RING FB VDD VSS
+ f0=800e6 f1=-250e6 f2=0 f3=0 vmid=0.85 vlo=0.50 vhi=1.20 n=32 fref=25e6 psi0=0 tstart=0

* ring's bias input, as its replica diode
XMB IB_RING IB_RING VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1

* FB frequency error, relative
BX    x   0 V = min(max(V(VCTRL,VSS), vlo), vhi) - vmid
BERR  err 0 V = (f0 + f1*V(x) + f2*V(x)*V(x) + f3*V(x)*V(x)*V(x))/(n*fref) - 1

* phase integrator, idle in the operating point
BPSI  0   psi I = time > tstart ? 1e-12*fref*V(err) : 0
CPSI  psi 0   1p
RPSI  psi 0   1e15

* divider output through its driver's resistance
BFB   fbi VSS V = V(VDD,VSS)*0.5*(1 + tanh(150*sin(2*pi*(fref*time + V(psi) + psi0))))
RFB   fbi FB  500
.ends osc_fb
