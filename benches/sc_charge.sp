*------------------------------------------------------------------------------
* sc_charge.sp  net charge into the filter, pump idle
*------------------------------------------------------------------------------
* V6: cp idle (CP_EN = 0) and sc_filter clocked by noc from REF at 25 MHz, VCTRL and VC1 both
* held at 0.85 V by sources; the charge each source takes over one settled REF period is the net
* charge that side receives (qnet_vctrl_fc from the filter, qnet_pump_fc from the idle pump,
* qnet_vc1_fc). No switch conducts from VCTRL, CT and VC1 to a rail, so the two filter figures
* are one exchange through Csc and qnet_sum_fc is zero; in the loop VC1 floats and settles
* qnet_vc1_fc / Csc away from VCTRL instead, leaving the pump nothing to take back.
* Part D of the cp bench until it ran alone, so that the phi2 fault reruns this deck only.
.param tref=40n code=52
.param vcm=0.85

VDD vdd 0 {vdd}
VVCM vcm 0 {vcm}
VTS0 ts0 0 0

* ---------------- pump idle: no force, no enable, code 52 ----------------
VUP up 0 0
VUPB upb 0 {vdd}
VDN dn 0 0
VDNB dnb 0 {vdd}
VEN en 0 0
VB0 b0 0 {vdd*(code-2*floor(code/2))}
VB1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VB3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VB4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VB5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VB6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
IBCP3 vdd ibcp3 10u
IBUGB3 vdd ibugb3 10u
XCPQ up upb dn dnb en 0 0 b0 b1 b2 b3 b4 b5 b6 ibcp3 ibugb3 vcpq vdd 0 cp

* ---------------- clocks: REF through noc ----------------
* REF through 200 Ohm with 200 ps edges; rises at 2 ns + k T
VREFQ refs 0 PULSE(0 {vdd} 2n 200p 200p 19.8n {tref})
RREFQ refs refq 200
XNOCQ refq refdq q1 q1b q2 q2b q1e q1eb q2e q2eb vdd 0 noc
* REF_D's load, the detector
XPFDQ refdq 0 upq upbq dnq dnbq vdd 0 pfd

* ---------------- filter held at VCM on both sides ----------------
* ammeter: the idle pump's share of VCTRL's charge
VAMPQ vcpq vctq 0
VHOLDC vctq 0 {vcm}
VHOLD1 vc1q 0 {vcm}
XFQ vctq vc1q q1 q1b q2 q2b q1e q1eb q2e q2eb ts0 ts0 vcm vdd 0 sc_filter
* charge integrators, 1 mV per fC: each copies a source's current into 1 pF, so the sum follows
* the solver's own integration; meas integ over the saved points did not (its sides missed zero)
FQC 0 qc VHOLDC 1
CQC qc 0 1p
RQC qc 0 1G
FQ1 0 q1n VHOLD1 1
CQ1 q1n 0 1p
RQ1 q1n 0 1G
FQP 0 qp VAMPQ 1
CQP qp 0 1p
RQP qp 0 1G

.control
set num_threads=1
* fC-level switch charges need reltol 1e-4: at 1e-3 the filter read 0.96 fC where 0.02 is settled
option reltol=1e-4
tran 0.1n 880n 0 50p
* the 21st REF period, mid phi1 to mid phi1 (REF fall + 10 ns)
meas tran qc0 find v(qc) at=832n > /dev/null
meas tran qc1 find v(qc) at=872n > /dev/null
meas tran q10 find v(q1n) at=832n > /dev/null
meas tran q11 find v(q1n) at=872n > /dev/null
meas tran qp0 find v(qp) at=832n > /dev/null
meas tran qp1 find v(qp) at=872n > /dev/null
let qnet_pump_fc = (qp1-qp0)*1e3
let qnet_vctrl_fc = (qc1-qc0)*1e3 - qnet_pump_fc
let qnet_vc1_fc = (q11-q10)*1e3
let qnet_sum_fc = qnet_vctrl_fc + qnet_vc1_fc
echo "qnet_vctrl_fc = $&qnet_vctrl_fc"
echo "qnet_vc1_fc = $&qnet_vc1_fc"
echo "qnet_pump_fc = $&qnet_pump_fc"
echo "qnet_sum_fc = $&qnet_sum_fc"
.endc
.end
