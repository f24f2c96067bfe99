*------------------------------------------------------------------------------
* noc.sp  non-overlap clocks and detector pulse bench
*------------------------------------------------------------------------------
* REF at 25 MHz, 50 % duty, drives noc through a kit clock inverter; its outputs carry 40 fF each
* (the SC filter's transmission gates and wire). A first short run finds REF_D's first rise and the FB
* driver's delay; FB is then an edge aligned with it (pfd XP0, on the noc's own REF_D), 1 ns late (XP1:
* an UP pulse) and 1 ns early (XP2: a DN pulse). XP1 and XP2 take a copy of REF_D from a driver of
* their own, so that REF_D drives one PFD as in the loop. Every clock comes from a pulse with 100 ps
* edges through a sky130_fd_sc_hd__clkinv_4 on VDD.
* Figures (cycle 5, ns and ps): td_ns REF rise to REF_D rise; m_start_ns REF_D rise minus phi2 fully
* on (PH2, PH2E at 90 %, PH2B, PH2EB at 10 %); m_end_ns PH2E fall minus the end of the later UP/DN
* pulse at +/-1 ns; gap12_ns/gap21_ns from the last phi1 (phi2) signal off to the first phi2 (phi1)
* signal on, true and complement, 50 %; lead1_ns/lead2_ns PH1E/PH2E fall (and PH1EB/PH2EB rise)
* before PH1/PH2 (PH1B/PH2B); ph1_ns/ph2_ns on time, 50 %; reset_ps/reset_max_ps the shorter/longer of
* the UP and DN pulses with REF_D and FB aligned; skew_up_ps/skew_dn_ps the worst UP-UPB (DN-DNB)
* crossing difference; noc_pass = 1 when every margin meets its budget.
.param T=40n duty=0.5
VDD vdd 0 {vdd}
VREF refs 0 pulse({vdd} 0 1n 100p 100p {duty*T-100p} {T})
XDREF refs 0 0 vdd vdd ref sky130_fd_sc_hd__clkinv_4
XNOC ref refd ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd 0 noc
* loads: the SC filter's transmission gates and wire
CP1 ph1 0 40f
CP2 ph1b 0 40f
CP3 ph2 0 40f
CP4 ph2b 0 40f
CP5 ph1e 0 40f
CP6 ph1eb 0 40f
CP7 ph2e 0 40f
CP8 ph2eb 0 40f
* FB: edges at REF_D's first rise (dfb, found by a first short run less the driver's delay), + 1 ns,
* - 1 ns; the late and early pair also get a REF_D copy, so that REF_D drives one PFD as in the loop
.param dfb=5n
VFB0 fb0s 0 pulse({vdd} 0 {dfb} 100p 100p {duty*T-100p} {T})
VFBL fbls 0 pulse({vdd} 0 {dfb+1n} 100p 100p {duty*T-100p} {T})
VFBE fbes 0 pulse({vdd} 0 {dfb-1n} 100p 100p {duty*T-100p} {T})
VRC refcs 0 pulse({vdd} 0 {dfb} 100p 100p {duty*T-100p} {T})
XDFB0 fb0s 0 0 vdd vdd fb0 sky130_fd_sc_hd__clkinv_4
XDFBL fbls 0 0 vdd vdd fbl sky130_fd_sc_hd__clkinv_4
XDFBE fbes 0 0 vdd vdd fbe sky130_fd_sc_hd__clkinv_4
XDRC refcs 0 0 vdd vdd refc sky130_fd_sc_hd__clkinv_4
* PFD on the noc's REF_D with FB aligned; two more on a copy of REF_D, FB late and early
XP0 refd fb0 up0 upb0 dn0 dnb0 vdd 0 pfd
XP1 refc fbl up1 upb1 dn1 dnb1 vdd 0 pfd
XP2 refc fbe up2 upb2 dn2 dnb2 vdd 0 pfd
* each PFD starts cleared (UP = DN = 0, both halves armed), so that a 1 ns error is read as 1 ns
* and not as the other state's 39 ns
.ic v(xp0.yu)={vdd} v(xp0.yd)={vdd} v(xp0.xu)={vdd} v(xp0.xd)={vdd}
.ic v(xp1.yu)={vdd} v(xp1.yd)={vdd} v(xp1.xu)={vdd} v(xp1.xd)={vdd}
.ic v(xp2.yu)={vdd} v(xp2.yd)={vdd} v(xp2.xu)={vdd} v(xp2.xd)={vdd}
* the pump's switch gates
CU0 up0 0 10f
CU1 upb0 0 10f
CU2 dn0 0 10f
CU3 dnb0 0 10f
CU4 up1 0 10f
CU5 upb1 0 10f
CU6 dn1 0 10f
CU7 dnb1 0 10f
CU8 up2 0 10f
CU9 upb2 0 10f
CU10 dn2 0 10f
CU11 dnb2 0 10f
.tran 10p 12n 0 10p
.control
set num_threads=1
run
meas tran vd find v(vdd) at=1n > /dev/null
let vh = vd/2
meas tran trd0 when v(refd)=$&vh rise=1 > /dev/null
meas tran tfb0 when v(fb0)=$&vh rise=1 > /dev/null
let dfbv = trd0 - (tfb0 - 5n)
alterparam dfb = $&dfbv
reset
tran 10p 212n 0 10p
meas tran vd find v(vdd) at=1n > /dev/null
let vh = vd/2
let v9 = 0.9*vd
let v1 = 0.1*vd
meas tran t0 when v(ref)=$&vh rise=5 > /dev/null
meas tran t0f when v(ref)=$&vh fall=5 > /dev/null
meas tran t1 when v(ref)=$&vh rise=6 > /dev/null
let a0 = t0 - 0.1n
let a0f = t0f - 0.1n
let a1 = t1 - 0.1n
meas tran trd when v(refd)=$&vh rise=1 td=$&a0 > /dev/null
* phase 2 on, after REF rise
meas tran p2r9 when v(ph2)=$&v9 rise=1 td=$&a0 > /dev/null
meas tran p2b1 when v(ph2b)=$&v1 fall=1 td=$&a0 > /dev/null
meas tran e2r9 when v(ph2e)=$&v9 rise=1 td=$&a0 > /dev/null
meas tran e2b1 when v(ph2eb)=$&v1 fall=1 td=$&a0 > /dev/null
meas tran p2r when v(ph2)=$&vh rise=1 td=$&a0 > /dev/null
meas tran p2br when v(ph2b)=$&vh fall=1 td=$&a0 > /dev/null
meas tran e2r when v(ph2e)=$&vh rise=1 td=$&a0 > /dev/null
meas tran e2br when v(ph2eb)=$&vh fall=1 td=$&a0 > /dev/null
* phase 1 off, after REF rise
meas tran p1f when v(ph1)=$&vh fall=1 td=$&a0 > /dev/null
meas tran p1bf when v(ph1b)=$&vh rise=1 td=$&a0 > /dev/null
meas tran e1f when v(ph1e)=$&vh fall=1 td=$&a0 > /dev/null
meas tran e1bf when v(ph1eb)=$&vh rise=1 td=$&a0 > /dev/null
* phase 2 off, phase 1 on, after REF fall
meas tran p2f when v(ph2)=$&vh fall=1 td=$&a0f > /dev/null
meas tran p2bf when v(ph2b)=$&vh rise=1 td=$&a0f > /dev/null
meas tran e2f when v(ph2e)=$&vh fall=1 td=$&a0f > /dev/null
meas tran e2bf when v(ph2eb)=$&vh rise=1 td=$&a0f > /dev/null
meas tran p1r when v(ph1)=$&vh rise=1 td=$&a0f > /dev/null
meas tran p1br when v(ph1b)=$&vh fall=1 td=$&a0f > /dev/null
meas tran e1r when v(ph1e)=$&vh rise=1 td=$&a0f > /dev/null
meas tran e1br when v(ph1eb)=$&vh fall=1 td=$&a0f > /dev/null
* phase 1 off at the next REF rise
meas tran p1f2 when v(ph1)=$&vh fall=1 td=$&a1 > /dev/null
meas tran p1bf2 when v(ph1b)=$&vh rise=1 td=$&a1 > /dev/null
* PFD: aligned, FB late (UP), FB early (DN)
meas tran u0r when v(up0)=$&vh rise=1 td=$&a0 > /dev/null
meas tran u0f when v(up0)=$&vh fall=1 td=$&a0 > /dev/null
meas tran d0r when v(dn0)=$&vh rise=1 td=$&a0 > /dev/null
meas tran d0f when v(dn0)=$&vh fall=1 td=$&a0 > /dev/null
meas tran ub0r when v(upb0)=$&vh fall=1 td=$&a0 > /dev/null
meas tran ub0f when v(upb0)=$&vh rise=1 td=$&a0 > /dev/null
meas tran db0r when v(dnb0)=$&vh fall=1 td=$&a0 > /dev/null
meas tran db0f when v(dnb0)=$&vh rise=1 td=$&a0 > /dev/null
meas tran u1r when v(up1)=$&vh rise=1 td=$&a0 > /dev/null
meas tran u1f when v(up1)=$&vh fall=1 td=$&a0 > /dev/null
meas tran ub1r when v(upb1)=$&vh fall=1 td=$&a0 > /dev/null
meas tran ub1f when v(upb1)=$&vh rise=1 td=$&a0 > /dev/null
meas tran d1f when v(dn1)=$&vh fall=1 td=$&a0 > /dev/null
meas tran d2r when v(dn2)=$&vh rise=1 td=$&a0 > /dev/null
meas tran d2f when v(dn2)=$&vh fall=1 td=$&a0 > /dev/null
meas tran db2r when v(dnb2)=$&vh fall=1 td=$&a0 > /dev/null
meas tran db2f when v(dnb2)=$&vh rise=1 td=$&a0 > /dev/null
meas tran u2f when v(up2)=$&vh fall=1 td=$&a0 > /dev/null
* margins (max and min of two by (a+b+|a-b|)/2, (a+b-|a-b|)/2)
let td_ns = (trd - t0)*1e9
let x = (p2r9 + p2b1 + abs(p2r9 - p2b1))/2
let y = (e2r9 + e2b1 + abs(e2r9 - e2b1))/2
let ton2 = (x + y + abs(x - y))/2
let m_start_ns = (trd - ton2)*1e9
let x = (u1f + d1f + abs(u1f - d1f))/2
let y = (u2f + d2f + abs(u2f - d2f))/2
let pend = (x + y + abs(x - y))/2
let m_end_ns = (e2f - pend)*1e9
let x = (p1f + p1bf + abs(p1f - p1bf))/2
let y = (e1f + e1bf + abs(e1f - e1bf))/2
let off1 = (x + y + abs(x - y))/2
let x = (p2r + p2br - abs(p2r - p2br))/2
let y = (e2r + e2br - abs(e2r - e2br))/2
let on2 = (x + y - abs(x - y))/2
let gap12_ns = (on2 - off1)*1e9
let x = (p2f + p2bf + abs(p2f - p2bf))/2
let y = (e2f + e2bf + abs(e2f - e2bf))/2
let off2 = (x + y + abs(x - y))/2
let x = (p1r + p1br - abs(p1r - p1br))/2
let y = (e1r + e1br - abs(e1r - e1br))/2
let on1 = (x + y - abs(x - y))/2
let gap21_ns = (on1 - off2)*1e9
let x = p1f - e1f
let y = p1bf - e1bf
let lead1_ns = (x + y - abs(x - y))/2*1e9
let x = p2f - e2f
let y = p2bf - e2bf
let lead2_ns = (x + y - abs(x - y))/2*1e9
let x = p1f2 - p1r
let y = p1bf2 - p1br
let ph1_ns = (x + y - abs(x - y))/2*1e9
let x = p2f - p2r
let y = p2bf - p2br
let ph2_ns = (x + y - abs(x - y))/2*1e9
let x = u0f - u0r
let y = d0f - d0r
let reset_ps = (x + y - abs(x - y))/2*1e12
let reset_max_ps = (x + y + abs(x - y))/2*1e12
let x = abs(u1r - ub1r)
let y = abs(u1f - ub1f)
let sk1 = (x + y + abs(x - y))/2
let x = abs(u0r - ub0r)
let y = abs(u0f - ub0f)
let sk0 = (x + y + abs(x - y))/2
let skew_up_ps = (sk1 + sk0 + abs(sk1 - sk0))/2*1e12
let x = abs(d2r - db2r)
let y = abs(d2f - db2f)
let sk1 = (x + y + abs(x - y))/2
let x = abs(d0r - db0r)
let y = abs(d0f - db0f)
let sk0 = (x + y + abs(x - y))/2
let skew_dn_ps = (sk1 + sk0 + abs(sk1 - sk0))/2*1e12
let ok = (m_start_ns ge 1) and (m_end_ns gt 0) and (gap12_ns ge 1) and (gap21_ns ge 1)
let ok = ok and (lead1_ns ge 0.5) and (lead2_ns ge 0.5) and (ph1_ns ge 15) and (ph2_ns ge 15)
let ok = ok and (reset_ps ge 300) and (reset_max_ps le 500) and (skew_up_ps le 20) and (skew_dn_ps le 20)
let noc_pass = ok
print td_ns m_start_ns m_end_ns gap12_ns gap21_ns lead1_ns lead2_ns ph1_ns ph2_ns
print reset_ps reset_max_ps skew_up_ps skew_dn_ps noc_pass
.endc
.end
