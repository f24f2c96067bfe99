*------------------------------------------------------------------------------
* osc_div.sp  divider counting the extreme bands
*------------------------------------------------------------------------------
* The vco as in osc (bias_cgm, 150 fF on each phase) with DIVCLK driving tspc_div4 and div678 at
* NSEL = 2 (/8), i.e. /32 in all. Two runs, each started from .ic (one ring pair 5 mV apart) with
* TAIL_HOLD high until 20 ns: BAND 0 at VCTRL = 0 (the fastest the ring can go) and BAND 15 at
* VCTRL = VDD (the slowest). In each, the ring's frequency from 64 zero crossings of O0P-O0N (32
* periods) that start at FB's 3rd rise, and FB's frequency from its 3rd to 4th rise; div_ok_fast /
* div_ok_slow = 1 when 32 f_FB is within 0.5 % of f_ring.
* HOLD is low on both dividers (counting).
.include $ROOT/spice/vco.spice
VDD vdd 0 {vdd}
XBIAS ibcp ibugb ibr ibmon vdd 0 bias_cgm
XLCP ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XLUGB ibugb ibugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XLMON ibmon ibmon 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
* see osc.sp: 1 Tohm shunts keep the operating point off the poly resistor's spurious solution
.option rshunt=1e12
* KLU and twice ngspice's truncation-error tolerance, as osc.sp: the check is a count
.option trtol=14 klu
VC vctrl 0 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
XVCO vctrl b0 b1 b2 b3 ibr hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk vdd vdd 0 vco
* TAIL_HOLD from a kit inverter; the count starts at FB's 3rd rise (after 60 ns)
VTHI holdi 0 PWL(0 0 20n 0 20.2n {vdd})
XTH holdi 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1
.ic v(xvco.o0p)={vdd-0.4475} v(xvco.o0n)={vdd-0.4525}
CL0 ph0 0 150f
CL1 ph1 0 150f
CL2 ph2 0 150f
CL3 ph3 0 150f
CL4 ph4 0 150f
CL5 ph5 0 150f
CL6 ph6 0 150f
CL7 ph7 0 150f
XD4 divclk 0 d4 vdd 0 tspc_div4
VN0 nsel0 0 0
VN1 nsel1 0 {vdd}
XD678 d4 0 nsel0 nsel1 fb vdd 0 div678
* the PFD's input
CFB fb 0 10f
.control
set num_threads=1
save v(xvco.o0p) v(xvco.o0n) v(fb)
let vdv = @vdd[dc]
let vh = vdv/2
* run 1: BAND 0, VCTRL = 0 (0.9 ns at tt), its window sized to 1.3 ns; run 2: BAND 15, VCTRL = VDD
* (3.2 ns at tt), sized to 6.5 ns. On the drawn ring at ss_hot, 0.8 and 4.5 ns ran FB's 4th rise
* past the window's end.
foreach run 1 2
  if $run eq 1
    alter vc dc = 0
    alter vb0 dc = 0
    alter vb1 dc = 0
    alter vb2 dc = 0
    alter vb3 dc = 0
    let tp = 1.3e-9
  else
    alter vc dc = $&vdv
    alter vb0 dc = $&vdv
    alter vb1 dc = $&vdv
    alter vb2 dc = $&vdv
    alter vb3 dc = $&vdv
    let tp = 6.5e-9
  end
  * start-up (~15 periods) and four FB periods
  let tstop = (15 + 4*32 + 4)*tp
  let tstep = tp/50
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(xvco.o0p) - v(xvco.o0n)
  meas tran tf3 when v(fb)=$&vh rise=3 > /dev/null
  meas tran tf4 when v(fb)=$&vh rise=4 > /dev/null
  meas tran tr1 when vd=0 cross=1 td=$&tf3 > /dev/null
  meas tran tr65 when vd=0 cross=65 td=$&tf3 > /dev/null
  let fring = 32/(tr65 - tr1)
  let fdiv = 1/(tf4 - tf3)
  let err = abs(32*fdiv/fring - 1)
  let ok = err lt 0.005
  let fr_mhz = fring/1e6
  let fd_mhz = fdiv/1e6
  let err_pct = 100*err
  if $run eq 1
    echo "ring_fast_mhz = $&fr_mhz"
    echo "fb_fast_mhz = $&fd_mhz"
    echo "div_err_fast_pct = $&err_pct"
    echo "div_ok_fast = $&ok"
  else
    echo "ring_slow_mhz = $&fr_mhz"
    echo "fb_slow_mhz = $&fd_mhz"
    echo "div_err_slow_pct = $&err_pct"
    echo "div_ok_slow = $&ok"
  end
  destroy $curplot
end
.endc
.end
