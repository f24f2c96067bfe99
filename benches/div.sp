*------------------------------------------------------------------------------
* div.sp  feedback divider bench
*------------------------------------------------------------------------------
* Prints div4_fmax_ok, div4_ok_3g6, n24/n28/n32_from_*, fb_duty_*_pct, nsel_change_ok, div_pass.
* Every copy's HOLD is low; the hold and its release are bench div_hold's.
* tck: div678 CLK period, 450 MHz = 1.8 GHz / 4, the top of its input range
.param tck=2.2222n
* two runs: (a) with only the tspc_div4 clocks on (tda = 0.5 ns, tdb never), then (b) and (c) with only
* div678's clock on, so that each run's time step fits its clock
.param tda=0.5n tdb=1
.options method=trap
* KLU: about a fifth less CPU on these some 800 devices; the checks are counts
.options klu

VDD vdd 0 {vdd}

* (a) tspc_div4 fed by CMOS clocks: 1.8 GHz (the fastest band asked at ff_cold, also run at every
* other corner) and 3.6 GHz (2x margin), each a 40 ps-edge pulse through a kit clock inverter.
VC18 ck18s 0 PULSE({vdd} 0 {tda} 40p 40p {0.5/1.8g-40p} {1/1.8g} 100)
VC36 ck36s 0 PULSE({vdd} 0 {tda} 40p 40p {0.5/3.6g-40p} {1/3.6g} 100)
XD18 ck18s 0 0 vdd vdd ck18 sky130_fd_sc_hd__clkinv_4
XD36 ck36s 0 0 vdd vdd ck36 sky130_fd_sc_hd__clkinv_4
* copy  CLK  HOLD OUT
XA18 ck18 0    o18 vdd 0 tspc_div4
XA36 ck36 0    o36 vdd 0 tspc_div4
CA18 o18 0 15f
CA36 o36 0 15f

* (b) div678 clocked at 450 MHz (1.8 GHz / 4, the top of its input range), each copy forced into a
* start state by .ic on the kit flip-flops' slave latch (dfrtp: a_1108_47# = Q, a_1283_21# = not Q);
* the clock starts low, so the masters follow D and the slaves hold the forced state until the first
* edge.
* Each copy's clock comes from a 100 ps-edge pulse through a kit clock inverter of its own.
VCK cks 0 PULSE({vdd} 0 {tdb} 100p 100p {tck/2-100p} {tck})
XDB1 cks 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkinv_4
XDB2 cks 0 0 vdd vdd ck2 sky130_fd_sc_hd__clkinv_4
XDB3 cks 0 0 vdd vdd ck3 sky130_fd_sc_hd__clkinv_4
XDB4 cks 0 0 vdd vdd ck4 sky130_fd_sc_hd__clkinv_4
XDB5 cks 0 0 vdd vdd ck5 sky130_fd_sc_hd__clkinv_4
* copy CLK HOLD NSEL0 NSEL1 FB
XB1 ck1 0    0    0    fb1 vdd 0 div678
XB2 ck2 0    0    0    fb2 vdd 0 div678
XB3 ck3 0    vdd  0    fb3 vdd 0 div678
XB4 ck4 0    0    vdd  fb4 vdd 0 div678
XB5 ck5 0    vdd  vdd  fb5 vdd 0 div678
.subckt fbload FB
* the PFD input and the logic's FB-domain flip-flops, as a lump
C1 FB 0 10f
.ends
XL1 fb1 fbload
XL2 fb2 fbload
XL3 fb3 fbload
XL4 fb4 fbload
XL5 fb5 fbload
* start states, written FB Q2 Q1 Q0: XB1 1110 (state 6, unused at N = 24), XB2 1111 (7, unused at 24),
* XB3 1111 (7, unused at 28), XB4 1000 (N = 32, FB disagrees with Q2), XB5 0111 (NSEL = 3, FB
* disagrees); N = 32 uses all eight counter states, so its unused states are those where FB != Q2

* (c) NSEL changed while running, as the logic does it: a request re-timed by a flip-flop on FB
* (the logic's FB-domain synchroniser), so NSEL moves just after an FB rising edge.
* XC1 runs 8 -> 6 (NSEL 2 -> 0), XC2 runs 6 -> 8 (NSEL 0 -> 2); the request, through a kit inverter,
* flips at 25 ns.
VR1 req1s 0 PWL(0 0 25n 0 25.1n {vdd})
VR2 req2s 0 PWL(0 {vdd} 25n {vdd} 25.1n 0)
XDR1 req1s 0 0 vdd vdd req1 sky130_fd_sc_hd__clkinv_4
XDR2 req2s 0 0 vdd vdd req2 sky130_fd_sc_hd__clkinv_4
XS1 fbc1 req1 0 0 vdd vdd nsc1 sky130_fd_sc_hd__dfxtp_1
XS2 fbc2 req2 0 0 vdd vdd nsc2 sky130_fd_sc_hd__dfxtp_1
XDC1 cks 0 0 vdd vdd ckc1 sky130_fd_sc_hd__clkinv_4
XDC2 cks 0 0 vdd vdd ckc2 sky130_fd_sc_hd__clkinv_4
XC1 ckc1 0 0 nsc1 fbc1 vdd 0 div678
XC2 ckc2 0 0 nsc2 fbc2 vdd 0 div678
XL8 fbc1 fbload
XL9 fbc2 fbload

* forced start states (slave latch of each kit flip-flop)
.ic v(xb1.xfb.a_1108_47#)={vdd} v(xb1.xfb.a_1283_21#)=0 v(xb1.xf2.a_1108_47#)={vdd} v(xb1.xf2.a_1283_21#)=0
+ v(xb1.xf1.a_1108_47#)={vdd} v(xb1.xf1.a_1283_21#)=0 v(xb1.xf0.a_1108_47#)=0 v(xb1.xf0.a_1283_21#)={vdd}
.ic v(xb2.xfb.a_1108_47#)={vdd} v(xb2.xfb.a_1283_21#)=0 v(xb2.xf2.a_1108_47#)={vdd} v(xb2.xf2.a_1283_21#)=0
+ v(xb2.xf1.a_1108_47#)={vdd} v(xb2.xf1.a_1283_21#)=0 v(xb2.xf0.a_1108_47#)={vdd} v(xb2.xf0.a_1283_21#)=0
.ic v(xb3.xfb.a_1108_47#)={vdd} v(xb3.xfb.a_1283_21#)=0 v(xb3.xf2.a_1108_47#)={vdd} v(xb3.xf2.a_1283_21#)=0
+ v(xb3.xf1.a_1108_47#)={vdd} v(xb3.xf1.a_1283_21#)=0 v(xb3.xf0.a_1108_47#)={vdd} v(xb3.xf0.a_1283_21#)=0
.ic v(xb4.xfb.a_1108_47#)={vdd} v(xb4.xfb.a_1283_21#)=0 v(xb4.xf2.a_1108_47#)=0 v(xb4.xf2.a_1283_21#)={vdd}
+ v(xb4.xf1.a_1108_47#)=0 v(xb4.xf1.a_1283_21#)={vdd} v(xb4.xf0.a_1108_47#)=0 v(xb4.xf0.a_1283_21#)={vdd}
.ic v(xb5.xfb.a_1108_47#)=0 v(xb5.xfb.a_1283_21#)={vdd} v(xb5.xf2.a_1108_47#)={vdd} v(xb5.xf2.a_1283_21#)=0
+ v(xb5.xf1.a_1108_47#)={vdd} v(xb5.xf1.a_1283_21#)=0 v(xb5.xf0.a_1108_47#)={vdd} v(xb5.xf0.a_1283_21#)=0
.ic v(xc1.xfb.a_1108_47#)=0 v(xc1.xfb.a_1283_21#)={vdd} v(xc1.xf2.a_1108_47#)=0 v(xc1.xf2.a_1283_21#)={vdd}
+ v(xc1.xf1.a_1108_47#)=0 v(xc1.xf1.a_1283_21#)={vdd} v(xc1.xf0.a_1108_47#)=0 v(xc1.xf0.a_1283_21#)={vdd}
.ic v(xc2.xfb.a_1108_47#)=0 v(xc2.xfb.a_1283_21#)={vdd} v(xc2.xf2.a_1108_47#)=0 v(xc2.xf2.a_1283_21#)={vdd}
+ v(xc2.xf1.a_1108_47#)=0 v(xc2.xf1.a_1283_21#)={vdd} v(xc2.xf0.a_1108_47#)=0 v(xc2.xf0.a_1283_21#)={vdd}
.ic v(xs1.a_891_413#)={vdd} v(xs1.a_1059_315#)=0 v(xs2.a_891_413#)=0 v(xs2.a_1059_315#)={vdd}

.control
set num_threads=1
* (a) 1.8 and 3.6 GHz: 10 ps steps, 52 ns (22 output edges at 1.8 GHz)
tran 10p 52n

* (a) every output period of tspc_div4 over 20 cycles must be 4 input periods
foreach f 18 36
  let fin = $f * 1e8
  let ok = 1
  meas tran ta when v(o$f)=0.9 rise=2 > /dev/null
  foreach k 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
    meas tran tb when v(o$f)=0.9 rise=$k > /dev/null
    let p = (tb - ta) * fin
    if abs(p - 4) gt 0.1
      let ok = 0
    end
    let ta = tb
  end
  set okv = "$&ok"
  if $f eq 18
    echo "div4_fmax_ok = $okv"
    set pass_a = "$&ok"
  else
    echo "div4_ok_3g6 = $okv"
  end
end

* (b), (c): div678 at 450 MHz, 40 ps steps (55 a cycle), 100 ns
alterparam tda=1
alterparam tdb=1n
reset
tran 40p 100n
let pass = $pass_a
* (b) FB period in CLK cycles after three FB periods, from each forced start state
* tin: the period of DIVCLK ahead of the /4, so that FB periods read as N = 24, 28, 32
let tin = 2.2222e-9 / 4
let nexp = vector(6)
let nexp[1] = 24
let nexp[2] = 24
let nexp[3] = 28
let nexp[4] = 32
let nexp[5] = 32
foreach c 1 2 3 4 5
  meas tran t2 when v(fb$c)=0.9 rise=2 > /dev/null
  meas tran t3 when v(fb$c)=0.9 rise=3 > /dev/null
  meas tran t4 when v(fb$c)=0.9 rise=4 > /dev/null
  meas tran tf when v(fb$c)=0.9 fall=1 td=$&t3 > /dev/null
  let p1 = (t3 - t2) / tin
  let p2 = (t4 - t3) / tin
  let n = nexp[$c]
  if abs(p1 - n) gt 0.1
    let pass = 0
  end
  if abs(p2 - n) gt 0.1
    let pass = 0
  end
  let duty = 100 * (tf - t3) / (t4 - t3)
  set pv = "$&p2"
  set dv = "$&duty"
  if $c eq 1
    echo "n24_from_s6 = $pv"
    echo "fb_duty_n24_pct = $dv"
  end
  if $c eq 2
    echo "n24_from_s7 = $pv"
  end
  if $c eq 3
    echo "n28_from_s7 = $pv"
    echo "fb_duty_n28_pct = $dv"
  end
  if $c eq 4
    echo "n32_from_s0_fb1 = $pv"
    echo "fb_duty_n32_pct = $dv"
  end
  if $c eq 5
    echo "n32_from_s7_fb0_nsel3 = $pv"
  end
end

* (c) NSEL changed while running: every FB period is the old N until the change, then the new N
let okc = 1
foreach c 1 2
  if $c eq 1
    let nold = 32
    let nnew = 24
  else
    let nold = 24
    let nnew = 32
  end
  let seen = 0
  meas tran ta when v(fbc$c)=0.9 rise=1 > /dev/null
  foreach k 2 3 4 5 6
    meas tran tb when v(fbc$c)=0.9 rise=$k > /dev/null
    let p = (tb - ta) / tin
    let ta = tb
    if abs(p - nnew) lt 0.1
      let seen = 1
    else
      if abs(p - nold) gt 0.1
        let okc = 0
      end
      if seen eq 1
        let okc = 0
      end
    end
  end
  if seen eq 0
    let okc = 0
  end
end
set okcv = "$&okc"
echo "nsel_change_ok = $okcv"
let pass = pass * okc
set passv = "$&pass"
echo "div_pass = $passv"
.endc
.end
