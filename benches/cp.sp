*------------------------------------------------------------------------------
* cp.sp  pump, filter and trim bench
*------------------------------------------------------------------------------
* Four circuits share the deck.
*  A (DC): cp alone, VCTRL held by VCT and swept 0.55-1.15 V; FORCE_UP alone gives Iup (sunk from VCTRL),
*    FORCE_DN alone gives Idn (sourced into it), at codes 52 and 127. UGB offset = V(DUM) - V(VCTRL)
*    while the buffer sinks or sources the idle leg's current.
*  B (tran): sc_filter alone with two-phase clocks at 25 MHz from kit inverters; 10 uA pulled from VCTRL
*    for five periods, then released. Req from VC1's step per period, against nominal C1 (so it reads T/Csc
*    through the ratio C1/Csc); ripple of VCTRL once settled, peak to peak (ripple_mv, with the sub-ns
*    edge glitches) and as the step from late phi1 to phi2 (ripple_step_mv, what the spur sees); the
*    charge pulled over the settled voltage step gives the capacitance the trim ramps (C1 + C2 + Csc).
*  C (tran): cp + sc_filter, TRIM_SHORT = 1, CP_EN = 0, FORCE_DN for 8 REF periods at code 52; VCTRL's
*    step against 8 Idn T / Ctot, with Idn from A and Ctot from B (R2 of the design review).
*  D: the net charge a REF period with the pump idle is bench sc_charge's.
*  E (tran): the detector and a pump at code 41 (10.25 uA), VCTRL held at the window's
*    middle (0.85 V at 1.8 V, following VDD). REF_D and FB come through kit inverters, FB's
*    period 100 ps longer, so each REF period carries its own error, from -1.3 ns (warm-up) through
*    -1.0 to +1.0 ns. The charge a period against the error at the detector's inputs goes to
*    cp_slope.txt with the DC current at the same code and VCTRL; benches/cp_post.py fits each leg.
* Phases: phi2 while REF is high, phi1 while REF is low; 1 ns non-overlap, early phases fall 0.5 ns first.

.param tref=40n code=52 fu=0 fd=0
.param vcm=0.85

* ---------------- A: the pump in DC ----------------
IBCP vdd ibcp 10u
IBUGB vdd ibugb 10u
VCT vct 0 0.85
VUP up 0 0
VUPB upb 0 {vdd}
VDN dn 0 0
VDNB dnb 0 {vdd}
VEN en 0 0
VFU fu 0 {fu*vdd}
VFD fd 0 {fd*vdd}
VB0 b0 0 {vdd*(code-2*floor(code/2))}
VB1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VB3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VB4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VB5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VB6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
XCP up upb dn dnb en fu fd b0 b1 b2 b3 b4 b5 b6 ibcp ibugb vct vdd 0 cp
VDD vdd 0 {vdd}

* ---------------- clocks for B and C (0.1 ns-edge pulses through kit inverters) ----------------
* Each source is the complement of its phase and drives a sky130_fd_sc_hd__clkinv_4 on VDD, which
* drives the switches of both filters. Times below are the phases' (the sources' inverses).
* PH1 starts high (so the DC point has CT on VCTRL), falls at 0, rises at 21 ns: high 21.1-40 ns.
VPH1 ph1s 0 PULSE(0 {vdd} 0 0.1n 0.1n 20.9n {tref})
VPH1B ph1bs 0 PULSE({vdd} 0 0 0.1n 0.1n 20.9n {tref})
VPH2 ph2s 0 PULSE({vdd} 0 1n 0.1n 0.1n 18.9n {tref})
VPH2B ph2bs 0 PULSE(0 {vdd} 1n 0.1n 0.1n 18.9n {tref})
* early phases: rise with their phase, fall 0.5 ns before it
VPH1E ph1es 0 PULSE(0 {vdd} 39.5n 0.1n 0.1n 21.4n {tref})
VPH1EB ph1ebs 0 PULSE({vdd} 0 39.5n 0.1n 0.1n 21.4n {tref})
VPH2E ph2es 0 PULSE({vdd} 0 1n 0.1n 0.1n 18.4n {tref})
VPH2EB ph2ebs 0 PULSE(0 {vdd} 1n 0.1n 0.1n 18.4n {tref})
XDPH1 ph1s 0 0 vdd vdd ph1 sky130_fd_sc_hd__clkinv_4
XDPH1B ph1bs 0 0 vdd vdd ph1b sky130_fd_sc_hd__clkinv_4
XDPH2 ph2s 0 0 vdd vdd ph2 sky130_fd_sc_hd__clkinv_4
XDPH2B ph2bs 0 0 vdd vdd ph2b sky130_fd_sc_hd__clkinv_4
XDPH1E ph1es 0 0 vdd vdd ph1e sky130_fd_sc_hd__clkinv_4
XDPH1EB ph1ebs 0 0 vdd vdd ph1eb sky130_fd_sc_hd__clkinv_4
XDPH2E ph2es 0 0 vdd vdd ph2e sky130_fd_sc_hd__clkinv_4
XDPH2EB ph2ebs 0 0 vdd vdd ph2eb sky130_fd_sc_hd__clkinv_4
VVCM vcm 0 {vcm}
* VC_FORCE holds both filters at VCM until 110 ns (its source inverted, through a kit inverter)
VVCF vcfs 0 PWL(0 0 110n 0 110.1n {vdd})
XDVCF vcfs 0 0 vdd vdd vcf sky130_fd_sc_hd__clkinv_4
VTS0 ts0 0 0
VTS1 ts1 0 {vdd}

* ---------------- B: the filter alone ----------------
* 10 uA pulled from VCTRL from 160 ns (start of the 5th period) for five periods
IPULL vctb 0 PWL(0 0 160n 0 160.1n 10u 360n 10u 360.1n 0)
XFB vctb vc1b ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vcf ts0 vcm vdd 0 sc_filter

* ---------------- C: forced trim pass, pump + filter ----------------
IBCP2 vdd ibcp2 10u
IBUGB2 vdd ibugb2 10u
* FORCE_DN for 8 REF periods, from 200 ns (REF rise) to 520 ns (source inverted, kit inverter)
VFD2 fd2s 0 PWL(0 {vdd} 200n {vdd} 200.1n 0 520n 0 520.1n {vdd})
XDFD2 fd2s 0 0 vdd vdd fd2 sky130_fd_sc_hd__clkinv_4
XCP2 up upb dn dnb en 0 fd2 b0 b1 b2 b3 b4 b5 b6 ibcp2 ibugb2 vctc vdd 0 cp
XFC vctc vc1c ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vcf ts1 vcm vdd 0 sc_filter

* ---------------- E: charge a REF period against the phase error ----------------
.param slope_code=41
* REF_D and FB: sources inverted, 200 Ohm, kit inverters. Both start high, so the detector's
* operating point is its reset state; REF_D rises at 19.9 ns + k T, FB 1.3 ns earlier at k = 0
* and 100 ps later each period.
VREFE refes 0 PULSE(0 {vdd} 0 200p 200p 19.6n {tref})
RREFE refes refei 200
XDREFE refei 0 0 vdd vdd refde sky130_fd_sc_hd__clkinv_4
VFBE fbes 0 PULSE(0 {vdd} 0 200p 200p 18.3n {tref+100p})
RFBE fbes fbei 200
XDFBE fbei 0 0 vdd vdd fbe sky130_fd_sc_hd__clkinv_4
XPFDE refde fbe upde upbde dnde dnbde vdd 0 pfd
VENE ene 0 {vdd}
VE0 e0 0 {vdd*(slope_code-2*floor(slope_code/2))}
VE1 e1 0 {vdd*(floor(slope_code/2)-2*floor(slope_code/4))}
VE2 e2 0 {vdd*(floor(slope_code/4)-2*floor(slope_code/8))}
VE3 e3 0 {vdd*(floor(slope_code/8)-2*floor(slope_code/16))}
VE4 e4 0 {vdd*(floor(slope_code/16)-2*floor(slope_code/32))}
VE5 e5 0 {vdd*(floor(slope_code/32)-2*floor(slope_code/64))}
VE6 e6 0 {vdd*(floor(slope_code/64)-2*floor(slope_code/128))}
IBCP4 vdd ibcp4 10u
IBUGB4 vdd ibugb4 10u
XCPE upde upbde dnde dnbde ene 0 0 e0 e1 e2 e3 e4 e5 e6 ibcp4 ibugb4 vcpe vdd 0 cp
VAMPE vcpe vcte 0
VHOLDE vcte 0 {0.85*vdd/1.8}
FQE 0 qe VAMPE 1
CQE qe 0 1p
RQE qe 0 1G
* the integrator counts from zero, not from the operating point's current
.ic v(qe)=0

.control
set num_threads=1
let vdv = @vdd[dc]
let vlock = 0.85*vdv/1.8
* ---- A: DC sweeps, code 52 then 127 ----
* Each sweep point starts a fresh operating point (HSPICE compatibility mode), which part E's
* detector makes costly; no plain Newton try first cut the iterations a point (with part D's logic
* then in the deck and REF held high: from about 1040 to 215 at ss_hot and from 440 to 195 at tt,
* though from 550 up to 645 at ff_cold). Part A does not see it, and reset undoes it.
alterparam code=52
alterparam fu=1
alterparam fd=0
reset
option noopiter
dc VCT 0.55 1.15 0.02
let iu = -i(vct)*1e6
let ou = (v(xcp.dum)-v(vct))*1e3
alterparam fu=0
alterparam fd=1
reset
option noopiter
dc VCT 0.55 1.15 0.02
let id = i(vct)*1e6
let od = (v(xcp.dum)-v(vct))*1e3
let mis52 = 200*abs(dc1.iu-id)/(dc1.iu+id)
let idn52 = id
alterparam code=127
alterparam fu=1
alterparam fd=0
reset
option noopiter
dc VCT 0.55 1.15 0.02
let iu = -i(vct)*1e6
let ou = (v(xcp.dum)-v(vct))*1e3
alterparam fu=0
alterparam fd=1
reset
option noopiter
dc VCT 0.55 1.15 0.02
let id = i(vct)*1e6
let od = (v(xcp.dum)-v(vct))*1e3
let mis127 = 200*abs(dc3.iu-id)/(dc3.iu+id)
let mis_pct_worst = vecmax(dc2.mis52)
if vecmax(mis127) > mis_pct_worst
  let mis_pct_worst = vecmax(mis127)
end
let o1 = vecmax(abs(dc1.ou))
let o2 = vecmax(abs(dc2.od))
let o3 = vecmax(abs(dc3.ou))
let o4 = vecmax(abs(od))
let ugb_off_mv = o1
if o2 > ugb_off_mv
  let ugb_off_mv = o2
end
if o3 > ugb_off_mv
  let ugb_off_mv = o3
end
if o4 > ugb_off_mv
  let ugb_off_mv = o4
end
* index 15 is VCTRL = 0.85 V (VC_MID)
let iup_ua_c52 = dc1.iu[15]
let idn_ua_c52 = dc2.id[15]
let iup_ua_c127 = dc3.iu[15]
let idn_ua_c127 = id[15]
let mis_pct_c52 = vecmax(dc2.mis52)
let mis_pct_c127 = vecmax(mis127)
echo "mis_pct_worst = $&mis_pct_worst"
echo "mis_pct_c52 = $&mis_pct_c52"
echo "mis_pct_c127 = $&mis_pct_c127"
echo "iup_ua_c52 = $&iup_ua_c52"
echo "idn_ua_c52 = $&idn_ua_c52"
echo "iup_ua_c127 = $&iup_ua_c127"
echo "idn_ua_c127 = $&idn_ua_c127"
echo "ugb_off_mv = $&ugb_off_mv"

* ---- E: DC current at code 41 and the lock VCTRL ----
alterparam code=41
alterparam fu=1
alterparam fd=0
reset
option noopiter
dc VCT $&vlock $&vlock 0.01
let iup_ua_c41 = -i(vct)*1e6
echo "iup_ua_c41 = $&iup_ua_c41"
* kept as text: the next reset leaves this plot behind
set iup_c41 = "$&iup_ua_c41"
alterparam fu=0
alterparam fd=1
reset
option noopiter
dc VCT $&vlock $&vlock 0.01
let idn_ua_c41 = i(vct)*1e6
echo "idn_ua_c41 = $&idn_ua_c41"
echo "# vdd $&vdv" > cp_slope.txt
echo "dc $iup_c41 $&idn_ua_c41" >> cp_slope.txt

* ---- B, C and E: one transient at code 52, no force on the DC pump ----
alterparam code=52
alterparam fu=0
alterparam fd=0
reset
* fC-level switch charges need reltol 1e-4: at 1e-3 the filter read 0.96 fC where 0.02 is settled
option reltol=1e-4
tran 0.1n 1000n 0 50p
* B: Req from VC1's step in the 8th period (pull on): sample at PH1E's fall, VC1 at PH2E's falls
meas tran vs find v(vctb) at=319.4n > /dev/null
meas tran c1a find v(vc1b) at=299.4n > /dev/null
meas tran c1b find v(vc1b) at=339.4n > /dev/null
let req_kohm = 40e-9*(vs-c1b)/(20e-12*(c1b-c1a))/1e3
* B: capacitance from the pulled charge (2 pC) over the settled step, one-period averages
meas tran vb0 avg v(vctb) from=120n to=160n > /dev/null
meas tran vb1 avg v(vctb) from=920n to=960n > /dev/null
let ctot_pf = 10e-6*200e-9/(vb0-vb1)*1e12
* B: ripple of VCTRL, settled, no pump current: peak to peak over two periods
meas tran vbmax max v(vctb) from=920n to=1000n > /dev/null
meas tran vbmin min v(vctb) from=920n to=1000n > /dev/null
let ripple_mv = (vbmax-vbmin)*1e3
* B: the part that sets the spur: VCTRL in phi2 (the pump's and the ring's time) less VCTRL late in phi1
meas tran vbp2 avg v(vctb) from=922n to=939n > /dev/null
meas tran vbp1 avg v(vctb) from=950n to=959.4n > /dev/null
let ripple_step_mv = (vbp2-vbp1)*1e3
* C: VCTRL's step over the forced pass, one-period averages before and after
meas tran vc0 avg v(vctc) from=160n to=200n > /dev/null
meas tran vc1 avg v(vctc) from=920n to=960n > /dev/null
let trim_step_mv = (vc1-vc0)*1e3
* expected 8 Idn T / Ctot, Idn (code 52) at the ramp's middle voltage from sweep A
let vmid = (vc0+vc1)/2
let kmid = floor((vmid-0.55)/0.02+0.5)
let idn_mid = dc2.idn52[kmid]
let trim_expect_mv = 8*40e-9*idn_mid*1e-6/(ctot_pf*1e-12)*1e3
let trim_step_err_pct = 100*(trim_step_mv-trim_expect_mv)/trim_expect_mv
echo "req_kohm = $&req_kohm"
echo "ripple_mv = $&ripple_mv"
echo "ripple_step_mv = $&ripple_step_mv"
echo "ctot_pf = $&ctot_pf"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_expect_mv = $&trim_expect_mv"
echo "trim_step_err_pct = $&trim_step_err_pct"
* E: REF periods 3 to 23 (-1.0 to +1.0 ns), each from 15 ns before its REF_D edge to 25 ns after;
* the last 10 ns of the window show whether its charge has settled
let half = vdv/2
let k = 3
while k < 24
  let ta = 5n + k*40n
  let tb = ta + 40n
  let tc = tb - 10n
  let edge = k + 1
  meas tran qea find v(qe) at=$&ta > /dev/null
  meas tran qeb find v(qe) at=$&tb > /dev/null
  meas tran qec find v(qe) at=$&tc > /dev/null
  meas tran err trig v(refde) val=$&half rise=$&edge targ v(fbe) val=$&half rise=$&edge > /dev/null
  let err_ps = err*1e12
  let q_fc = (qeb-qea)*1e3
  let tail_fc = (qeb-qec)*1e3
  echo "period $&k $&err_ps $&q_fc $&tail_fc" >> cp_slope.txt
  let k = k + 1
end
.endc
.end
