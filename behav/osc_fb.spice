*------------------------------------------------------------------------------
* osc_fb.spice  ring and dividers as one phase integrator
*------------------------------------------------------------------------------
* f(VCTRL) is the cubic fitted to the transistor band, x = VCTRL - vmid held
* inside the fit's span. phi = fref*t + psi is FB's phase in FB cycles; FB
* rises where phi crosses an integer. psi stays small (the holds and the
* ring's error only) and keeps its precision over a long run.
* Hold: while HOLD is high, and until tlat - phold N/f after it falls, phi is
* pulled to phold short of an integer (FB low, as the transistor divider holds
* it at its terminal count); it then runs at f/N, so FB first rises tlat after
* HOLD falls and then every N ring periods. tlat is the dividers' latency
* from HOLD's fall (bench div, tlat_ns).
.subckt osc_fb VCTRL IB_RING HOLD FB VDD VSS
+ f0=800e6 f1=-250e6 f2=0 f3=0 vmid=0.85 vlo=0.50 vhi=1.20 n=32 fref=25e6 tlat=2e-9
+ phold=0.005 kfrz=0.5e9

* ring's bias input, as its replica diode
XMB IB_RING IB_RING VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1

* FB frequency error, relative
BX    x   0 V = min(max(V(VCTRL,VSS), vlo), vhi) - vmid
BERR  err 0 V = (f0 + f1*V(x) + f2*V(x)*V(x) + f3*V(x)*V(x)*V(x))/(n*fref) - 1

* time since HOLD fell, in ns; 0 while HOLD is high (1 ns reset)
BTIM  0   tim I = V(HOLD,VSS) > 0.5*V(VDD,VSS) ? -1e-3*V(tim) : (time > 0 && V(tim) < 1e4 ? 1e-3 : 0)
CTIM  tim 0   1p
RTIM  tim 0   1e15

* held: HOLD high, or the latency not yet run out
BHLD  hld 0   V = (V(HOLD,VSS) > 0.5*V(VDD,VSS) || V(tim) < 1e9*(tlat - phold/(fref*(1 + V(err))))) ? 1 : 0

* phase integrator, idle in the operating point; held, phi is pulled to an
* integer less phold with a 1/(2 pi kfrz) = 0.3 ns time constant
BPSI  0   psi I = time > 0 ? 1e-12*(V(hld) > 0.5 ? -fref - kfrz*sin(2*pi*(fref*time + V(psi) + phold)) : fref*V(err)) : 0
CPSI  psi 0   1p
RPSI  psi 0   1e15

* divider output through its driver's resistance
BFB   fbi VSS V = V(VDD,VSS)*0.5*(1 + tanh(150*sin(2*pi*(fref*time + V(psi)))))
RFB   fbi FB  500
.ends osc_fb
