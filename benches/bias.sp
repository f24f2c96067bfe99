*------------------------------------------------------------------------------
* bias.sp  bias, reference and window monitor bench
*------------------------------------------------------------------------------
* Own bench of the helper blocks bias_cgm, vc_ref and vc_mon (no row of the specification).
* Each block has a supply of its own so that its power is read alone.
*  - X1 bias_cgm, its four outputs into 0.6 V: ib_*_ua (operating point), bias_cgm_uw
*  - X2 bias_cgm from all nodes at 0 with VDD ramped over 100 us, into NMOS diodes:
*    startup_ok = 1 when its IB_RING ends within 10 % of X1's, startup_us when it reaches 90 %
*  - X3 vc_ref: vcm_v; at 2 us 21 pF at 0 V is switched on (100 Ohm), vcm_settle_ns is the time to
*    stay within 1 % of the final VCM; at 6 us (first load off at 5 us) 21 pF at VDD: vcm_settle_dn_ns
*  - X4 vc_mon with an ideal 5 uA into IB_MON, VCTRL ramped 0.4 -> 1.3 -> 0.4 V (x VDD/1.8) over
*    2 x 100 us (9 mV/us): the four trip points, and the same scaled to VDD = 1.8 V (_at18_v)

VDD1 vdd1 0 {vdd}
X1 ocp ougb oring omon vdd1 0 bias_cgm
VCP ocp 0 0.6
VUGB ougb 0 0.6
VRING oring 0 0.6
VMON omon 0 0.6

VDD2 vdd2 0 pwl 0 0 1u 0 101u {vdd}
X2 scp sugb sring smon vdd2 0 bias_cgm
* consumers' diodes; VSR senses IB_RING
XD1 scp scp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XD2 sugb sugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
VSR sring sring2 0
XD3 sring2 sring2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
XD4 smon smon 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1

VDD3 vdd3 0 {vdd}
X3 vcm vdd3 0 vc_ref
* switch controls: c1 closes load 1 (at 0 V) from 2 us to 5 us, c2 closes load 2 (at VDD) from 6 us
VC1 c1 0 pwl 0 0 2u 0 2.001u 1 5u 1 5.001u 0
VC2 c2 0 pwl 0 0 6u 0 6.001u 1
* 100 Ohm switches as conductances; each load is held at its start voltage while its switch is open
B1 vcm ld1 I = v(vcm,ld1)*(1e-12 + 0.01*v(c1))
BH1 ld1 0 I = v(ld1)*0.01*(1 - v(c1))*(1 - v(c2))
CL1 ld1 0 21p
B2 vcm ld2 I = v(vcm,ld2)*(1e-12 + 0.01*v(c2))
BH2 ld2 vdd3 I = v(ld2,vdd3)*0.01*(1 - v(c2))
CL2 ld2 0 21p

VDD4 vdd4 0 {vdd}
IMON vdd4 ibmon 5u
VCT vctrl 0 pwl 0 {0.4*vdd/1.8} 20u {0.4*vdd/1.8} 120u {1.3*vdd/1.8} 220u {0.4*vdd/1.8}
X4 vctrl ibmon vclow vchigh vdd4 0 vc_mon

.control
set num_threads=1
op
let ib_cp = i(vcp)*1e6
let ib_ugb = i(vugb)*1e6
let ib_ring = i(vring)*1e6
let ib_mon = i(vmon)*1e6
let pw1 = -i(vdd1)*vdd1*1e6
let vcm0 = v(vcm)
let pw3 = -i(vdd3)*vdd3*1e6
echo "ib_cp_ua = $&ib_cp"
echo "ib_ugb_ua = $&ib_ugb"
echo "ib_ring_ua = $&ib_ring"
echo "ib_mon_ua = $&ib_mon"
set ibring = $&ib_ring
echo "bias_cgm_uw = $&pw1"
echo "vcm_v = $&vcm0"
echo "vc_ref_uw = $&pw3"
* the four loads at the opposite extremes check the mirrors' compliance
alter vcp dc=0.3
alter vring dc=1.0
op
let ib_cp03 = i(vcp)*1e6
let ib_ring10 = i(vring)*1e6
echo "ib_cp_at_0v3_ua = $&ib_cp03"
echo "ib_ring_at_1v0_ua = $&ib_ring10"
alter vcp dc=0.6
alter vring dc=0.6

tran 10n 230u
let half = vdd4[0]/2
let t = time
* start-up
let ir = i(vsr)*1e6
let ir_end = ir[length(ir)-1]
let ok = abs(ir_end/$ibring - 1) lt 0.1
let late = (ir lt 0.9*$ibring)*t
let t90 = vecmax(late)*1e6
echo "startup_ok = $&ok"
echo "startup_us = $&t90"
* vc_ref precharge, upward (load at 0 V, switched at 2 us) and downward (load at VDD, at 6 us)
let w1 = (t gt 4.9u) and (t lt 5u)
let vf1 = vecmax(v(ld1)*w1)
let bad1 = (abs(v(ld1) - vf1) gt 0.01*vf1) and (t gt 2u) and (t lt 5u)
let ts1 = (vecmax(bad1*t) - 2u)*1e9
echo "vcm_settle_ns = $&ts1"
let w2 = (t gt 9.9u) and (t lt 10u)
let vf2 = vecmax(v(ld2)*w2)
let bad2 = (abs(v(ld2) - vf2) gt 0.01*vf2) and (t gt 6u) and (t lt 10u)
let ts2 = (vecmax(bad2*t) - 6u)*1e9
echo "vcm_settle_dn_ns = $&ts2"
* vc_mon: VCTRL rises from 20 to 120 us and falls from 120 to 220 us
let up = (t gt 20u) and (t lt 120u)
let dn = (t gt 120u) and (t lt 220u)
let lrise = vecmin(v(vctrl) + 10*(1 - (up and (v(vclow) lt half))))
let hrise = vecmin(v(vctrl) + 10*(1 - (up and (v(vchigh) gt half))))
let hfall = vecmax(v(vctrl)*(dn and (v(vchigh) lt half)))
let lfall = vecmax(v(vctrl)*(dn and (v(vclow) gt half)))
let k = 1.8/vdd4[0]
let lfall18 = lfall*k
let lrise18 = lrise*k
let hrise18 = hrise*k
let hfall18 = hfall*k
echo "low_trip_fall_v = $&lfall"
echo "low_trip_rise_v = $&lrise"
echo "high_trip_rise_v = $&hrise"
echo "high_trip_fall_v = $&hfall"
echo "low_trip_fall_at18_v = $&lfall18"
echo "low_trip_rise_at18_v = $&lrise18"
echo "high_trip_rise_at18_v = $&hrise18"
echo "high_trip_fall_at18_v = $&hfall18"
let pw4 = -mean(i(vdd4))*vdd4[0]*1e6
echo "vc_mon_uw = $&pw4"
.endc
.end
