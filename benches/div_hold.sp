*------------------------------------------------------------------------------
* div_hold.sp  divider hold and release on REF_D
*------------------------------------------------------------------------------
* The dividers held and released as in the loop (W5). REF from a kit clock inverter through noc
* (REF_D, with noc's loads); the logic's DIV_HOLD from a kit clock inverter, retimed on REF_D by
* the flip-flop pll_core uses (sky130_fd_sc_hd__dfxtp_1, one a copy); HOLD to a tspc_div4 and a
* div678 with 10 fF of wire. DIVCLK is 800 MHz (N fref at N = 32) from a 50 ps-edge pulse through
* a kit clock inverter, one a copy. REF_D's first rise (about 6 ns) sets HOLD, DIV_HOLD falls at
* 20 ns, and REF_D's second rise (about 46 ns) releases. Four copies, N = 24, 28, 32, 32, whose
* DIVCLK falls 1/4, 3/4, 0 and 1/2 of a period after the others', so that the release lands at four
* points of the DIVCLK cycle (the first FB rise does not depend on N).
* Figures (ns; REF_D, HOLD and FB at 0.9 V):
*   fb_held_v, fb_held_max_mv   FB's mean (N = 32) and highest level (every copy) while held
*   hold_clk_to_q_ns            the retiming flip-flop: releasing REF_D edge to HOLD's fall
*   release_to_fb_ns_n*         releasing REF_D edge to FB's first rise (the first phase error)
*   release_latency_ns_n*       FB's second rise less the releasing edge less N DIVCLK periods
*                               (the error at the next REF_D edge with the ring at N fref)
*   release_to_fb_min/max_ns    over the four copies (four DIVCLK phases)
*   tlat_ns                     HOLD's fall to FB's first rise, mean of the four (osc_fb's tlat)
*   release_order_ns            div678 out of reset before the /4's first output rise, worst case
*   hold_ok                     every copy: FB low while held, first rise within one DIVCLK period
*                               + 2.5 ns of the release, second rise N DIVCLK periods later, and
*                               release_order_ns above the kit's 0.2 ns of recovery
.param tdiv=1.25n
.options method=trap
* KLU: 119 s of CPU against 169 and the same tlat_ns (the release deck at ff_cold, run by hand)
.options klu

VDD vdd 0 {vdd}

* reference path
VREF refs 0 PULSE({vdd} 0 1n 100p 100p {20n-100p} 40n)
XDREF refs 0 0 vdd vdd ref sky130_fd_sc_hd__clkinv_4
XNOC ref refd ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd 0 noc
* noc's loads: the SC filter's transmission gates and wire
CN1 ph1 0 40f
CN2 ph1b 0 40f
CN3 ph2 0 40f
CN4 ph2b 0 40f
CN5 ph1e 0 40f
CN6 ph1eb 0 40f
CN7 ph2e 0 40f
CN8 ph2eb 0 40f
* REF_D's other loads: the PFD's input and the logic's clock, as a lump
CRD refd 0 10f

* the logic's DIV_HOLD: high from the start, low at 20 ns
VDH dhs 0 PWL(0 0 20n 0 20.1n {vdd})
XDDH dhs 0 0 vdd vdd dh sky130_fd_sc_hd__clkinv_4

* the pll's divider: tspc_div4 into div678, HOLD to both with its wire
.subckt chain CLK HOLD NSEL0 NSEL1 FB VDD
XD4 CLK HOLD clk4 VDD 0 tspc_div4
XD678 clk4 HOLD NSEL0 NSEL1 FB VDD 0 div678
CH HOLD 0 10f
CF FB 0 10f
.ends

* DIVCLK: phase 0, 1/4, 1/2, 3/4 of a period
VDK1 dks1 0 PULSE({vdd} 0 0.3n 50p 50p {tdiv/2-50p} {tdiv})
VDK2 dks2 0 PULSE({vdd} 0 {0.3n+tdiv/4} 50p 50p {tdiv/2-50p} {tdiv})
VDK3 dks3 0 PULSE({vdd} 0 {0.3n+tdiv/2} 50p 50p {tdiv/2-50p} {tdiv})
VDK4 dks4 0 PULSE({vdd} 0 {0.3n+3*tdiv/4} 50p 50p {tdiv/2-50p} {tdiv})
* copy 1: N = 24, phase 1/4; 2: N = 28, phase 3/4; 3: N = 32, phase 0; 4: N = 32, phase 1/2
XDK1 dks2 0 0 vdd vdd dk1 sky130_fd_sc_hd__clkinv_4
XDK2 dks4 0 0 vdd vdd dk2 sky130_fd_sc_hd__clkinv_4
XDK3 dks1 0 0 vdd vdd dk3 sky130_fd_sc_hd__clkinv_4
XDK4 dks3 0 0 vdd vdd dk4 sky130_fd_sc_hd__clkinv_4
* retiming flip-flops, as in pll_core
XR1 refd dh 0 0 vdd vdd hd1 sky130_fd_sc_hd__dfxtp_1
XR2 refd dh 0 0 vdd vdd hd2 sky130_fd_sc_hd__dfxtp_1
XR3 refd dh 0 0 vdd vdd hd3 sky130_fd_sc_hd__dfxtp_1
XR4 refd dh 0 0 vdd vdd hd4 sky130_fd_sc_hd__dfxtp_1
* copy DIVCLK HOLD NSEL0 NSEL1 FB
XH1 dk1 hd1 0   0   fh1 vdd chain
XH2 dk2 hd2 vdd 0   fh2 vdd chain
XH3 dk3 hd3 0   vdd fh3 vdd chain
XH4 dk4 hd4 0   vdd fh4 vdd chain

.control
set num_threads=1
* 25 ps steps (50 a DIVCLK cycle), 94 ns: FB's second rise at N = 32 comes near 90 ns
tran 25p 94n
let tdiv = 1.25e-9
let vdv = mean(v(vdd))
let okd = 1
meas tran trd1 when v(refd)=0.9 rise=1 > /dev/null
meas tran trd2 when v(refd)=0.9 rise=2 > /dev/null
let fbhi = 0
let order = 100
let tlsum = 0
let rmin = 100
let rmax = -100
let nk = vector(5)
let nk[1] = 24
let nk[2] = 28
let nk[3] = 32
let nk[4] = 32
foreach k 1 2 3 4
  let n = nk[$k]
  * held: FB from 5 ns after REF_D's first edge (which sets HOLD) to the releasing REF_D edge
  let tw = trd1 + 5n
  meas tran fbmax max v(fh$k) from=$&tw to=$&trd2 > /dev/null
  meas tran fbavg avg v(fh$k) from=$&tw to=$&trd2 > /dev/null
  if fbmax > fbhi
    let fbhi = fbmax
  end
  * released: HOLD's fall and FB's first two rises after the releasing REF_D edge
  meas tran thf when v(hd$k)=0.9 fall=1 td=$&trd2 > /dev/null
  meas tran tfb1 when v(fh$k)=0.9 rise=1 td=$&trd2 > /dev/null
  meas tran tfb2 when v(fh$k)=0.9 rise=2 td=$&trd2 > /dev/null
  let rel = (tfb1 - trd2)*1e9
  let lat = (tfb2 - trd2)*1e9 - n*tdiv*1e9
  let per = (tfb2 - tfb1)/tdiv
  let tlsum = tlsum + (tfb1 - thf)*1e9
  if rel < 0
    let okd = 0
  end
  if rel > tdiv*1e9 + 2.5
    let okd = 0
  end
  if abs(per - n) gt 0.1
    let okd = 0
  end
  if rel < rmin
    let rmin = rel
  end
  if rel > rmax
    let rmax = rel
  end
  * order: div678 out of reset (HOLDN up) before the /4's first output rise, worst case: the CLK
  * fall that counts (the last before that rise) coming as X of stage A falls, so the margin is
  * X's fall less HOLDN's rise plus that fall's delay to the /4's output
  meas tran trb when v(xh{$k}.xd678.holdn)=0.9 rise=1 td=$&trd2 > /dev/null
  meas tran tk4 when v(xh{$k}.clk4)=0.9 rise=1 td=$&trd2 > /dev/null
  meas tran txa when v(xh{$k}.xd4.max)=0.9 fall=1 td=$&trd2 > /dev/null
  let tk4a = tk4 - tdiv
  meas tran tck when v(dk$k)=0.9 fall=1 td=$&tk4a > /dev/null
  let marg = ((txa - trb) + (tk4 - tck))*1e9
  if marg < order
    let order = marg
  end
  set relv = "$&rel"
  set latv = "$&lat"
  if $k eq 1
    echo "release_to_fb_ns_n24 = $relv"
    echo "release_latency_ns_n24 = $latv"
  end
  if $k eq 2
    echo "release_to_fb_ns_n28 = $relv"
    echo "release_latency_ns_n28 = $latv"
  end
  if $k eq 3
    echo "release_to_fb_ns_n32 = $relv"
    echo "release_latency_ns_n32 = $latv"
    set fbv = "$&fbavg"
    echo "fb_held_v = $fbv"
    let hq = (thf - trd2)*1e9
    set hqv = "$&hq"
    echo "hold_clk_to_q_ns = $hqv"
  end
  if $k eq 4
    echo "release_to_fb_ns_n32_half = $relv"
    echo "release_latency_ns_n32_half = $latv"
  end
end
let fbhi_mv = fbhi*1e3
let tlat_ns = tlsum/4
set v1 = "$&fbhi_mv"
set v2 = "$&rmin"
set v3 = "$&rmax"
set v4 = "$&tlat_ns"
set v5 = "$&order"
echo "fb_held_max_mv = $v1"
echo "release_to_fb_min_ns = $v2"
echo "release_to_fb_max_ns = $v3"
echo "tlat_ns = $v4"
echo "release_order_ns = $v5"
if fbhi > 0.1*vdv
  let okd = 0
end
* the kit's recovery time of RESET_B before CLK is below 0.2 ns for sharp edges at every corner
if order < 0.2
  let okd = 0
end
set okdv = "$&okd"
echo "hold_ok = $okdv"
.endc
.end
