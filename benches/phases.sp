*------------------------------------------------------------------------------
* phases.sp  phase spacing and duty at the farthest lane inputs
*------------------------------------------------------------------------------
.include $ROOT/spice/vco.spice
.include $ROOT/benches/lane_load.spice

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* bias: bias_cgm, its other outputs into diode loads like their consumers'
XBIAS ibcp ibugb ib ibmon vdd 0 bias_cgm
XLCP  ibcp  ibcp  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XLUGB ibugb ibugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XLMON ibmon ibmon 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
VC vctrl 0 PWL(0 0.85 1 0.85)
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
XVCO vctrl b0 b1 b2 b3 ib hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk vdd vdd 0 vco
XL0 ph0 vddl 0 lane_load
XL1 ph1 vddl 0 lane_load
XL2 ph2 vddl 0 lane_load
XL3 ph3 vddl 0 lane_load
XL4 ph4 vddl 0 lane_load
XL5 ph5 vddl 0 lane_load
XL6 ph6 vddl 0 lane_load
XL7 ph7 vddl 0 lane_load
* TAIL_HOLD from a kit inverter, high from 0 until 4 ns: the ring, started from .ic on one pair
* 5 mV apart, runs within 1 ns. Spacing and duty do not see the tail filter's slow kick (about 1 mV
* left at 4 ns, 2 us to decay), so the hold is not kept until the filter settles.
VTHI holdi 0 PWL(0 0 4n 0 4.2n {vdd})
XTH holdi 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1
.ic v(xvco.o0p)={vdd-0.4475} v(xvco.o0n)={vdd-0.4525}
* The other stages start balanced at the same level. Left free, the operating point puts stage 3
* 0.2 V apart, which the converters' coupling capacitors hold for tens of ns after the ring runs.
.ic v(xvco.o1p)={vdd-0.45} v(xvco.o1n)={vdd-0.45} v(xvco.o2p)={vdd-0.45} v(xvco.o2n)={vdd-0.45}
.ic v(xvco.o3p)={vdd-0.45} v(xvco.o3n)={vdd-0.45}
* DIVCLK into the divider's first stage, as in the PLL (HOLD low: counting)
XD4 divclk 0 clk4 vdd 0 tspc_div4

* 1 Tohm shunts keep Newton off the poly resistor's spurious far solution (as in osc)
.option rshunt=1e12

.control
set num_threads=1
set filetype=binary
let vdv = @vdd[dc]
let vmid = 0.85*vdv/1.8
let ftarget = 800e6

* Tuning: band 1 runs nearest 800 MHz at VC_MID at ss_hot on the drawn vco, and a band that
* misses by more than 4 % at VC_MID is stepped once at a time. Each try runs twice from the .ic,
* at VC_MID and at VC_MID - 50 mV, each level held from the start: the control line (VBNV)
* settles with a time constant of 10-25 ns, which a step inside one run would have to wait out.
* From 2 ns after O0P - O0N first reaches 0.2 V, and not before 2 ns after the hold opens, each
* run reads 4 cycles, and VCTRL for 800 MHz comes from the line through the two points. The
* ring's period settles within a cycle of its start. A window that runs past the run's end (a
* late start-up) retries with a longer run.
let band = 1
let tries = 0
let tuned = 0
let trun = 16n
while tuned eq 0
  let b0v = vdv*(band - 2*floor(band/2))
  let b1v = vdv*(floor(band/2) - 2*floor(band/4))
  let b2v = vdv*(floor(band/4) - 2*floor(band/8))
  let b3v = vdv*(floor(band/8) - 2*floor(band/16))
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  alter vb3 dc = $&b3v
  let vlow = vmid - 0.05
  let late = 0
  foreach lv 0 1
    let vlev = vmid - 0.05*$lv
    alter @vc[pwl] = [ 0 $&vlev 1 $&vlev ]
    save v(xvco.o0p) v(xvco.o0n)
    * trap at 10 ps (125 steps a cycle) read both frequencies as Gear at 5 ps did, within 1 kHz
    * (sample 1, ss_hot)
    tran 10p $&trun 0 10p
    let vd = v(xvco.o0p) - v(xvco.o0n)
    let tstart = 1
    meas tran tstart when vd=0.2 rise=1 > /dev/null
    let tda = tstart + 2n
    if tda lt 6n
      let tda = 6n
    end
    * a failed measure keeps the value set ahead of it, which reads as a late window
    let t1 = 0
    let t5 = 1
    meas tran t1 when vd=0 cross=1 td=$&tda > /dev/null
    meas tran t5 when vd=0 cross=9 td=$&tda > /dev/null
    let fl = 4/(t5 - t1)
    * measures live in the tran plot, which destroy empties: keep them as variables
    set keep_f$lv = $&fl
    set keep_t5 = $&t5
    set keep_tstart = $&tstart
    destroy all
    let t5 = $keep_t5
    if t5 gt trun
      let late = 1
    end
  end
  let fa = $keep_f0
  let fb = $keep_f1
  let tstart = $keep_tstart
  let tries = tries + 1
  if late eq 1
    if tries ge 4
      echo "tuning window ran past the run's end (band $&band, start $&tstart)"
      quit 1
    end
    let trun = trun + 8n
  else
    if fa gt 1.04*ftarget
      if band lt 15
        let band = band + 1
      else
        let tuned = 1
      end
    else
      if fa lt 0.96*ftarget
        if band gt 0
          let band = band - 1
        else
          let tuned = 1
        end
      else
        let tuned = 1
      end
    end
    if tries ge 4
      let tuned = 1
    end
  end
end
let vtune = vmid + (ftarget - fa)*(vlow - vmid)/(fb - fa)
let tstart_tune_ns = tstart*1e9
print band vtune tstart_tune_ns

* measuring run: start-up, 3 ns to settle (and 3 ns after the hold opens), then at least 17 cycles
* The stop is rounded up to a whole ns: a stop a hair past the last step (tstart + 26 ns as printed)
* left a 3e-24 s step there and "timestep too small" (samples 17 and 18 at ss_hot).
let tfirst = tstart + 3n
if tfirst lt 7n
  let tfirst = 7n
end
let tstop = 1n*ceil((tfirst + 23n)/1n)
alter @vc[pwl] = [ 0 $&vtune 1 $&vtune ]
save v(xl0.t4) v(xl1.t4) v(xl2.t4) v(xl3.t4) v(xl4.t4) v(xl5.t4) v(xl6.t4) v(xl7.t4) v(xvco.o0p) v(xvco.o0n) v(xvco.o1p) v(xvco.o1n) v(xvco.o2p) v(xvco.o2n) v(xvco.o3p) v(xvco.o3n) i(vdd)
* trap at 5 ps (250 steps a cycle) agreed with Gear at 2.5 ps within 0.01 ps of spacing error and
* 0.001 % of duty (sample 1, ss_hot)
tran 5p $&tstop 0 5p
let vd = v(xvco.o0p) - v(xvco.o0n)
meas tran tstart when vd=0.2 rise=1 > /dev/null
let tmeas = tstart + 3n
if tmeas lt 7n
  let tmeas = 7n
end
meas tran t1 when vd=0 rise=1 td=$&tmeas > /dev/null
meas tran t17 when vd=0 rise=17 td=$&tmeas > /dev/null
meas tran iv avg i(vdd) from=$&t1 to=$&t17 > /dev/null
let f_mhz = 16/(t17 - t1)/1e6
let power_mw = -iv*vdv*1e3
print f_mhz power_mw
write phases.raw v(xl0.t4) v(xl1.t4) v(xl2.t4) v(xl3.t4) v(xl4.t4) v(xl5.t4) v(xl6.t4) v(xl7.t4) v(xvco.o0p) v(xvco.o0n) v(xvco.o1p) v(xvco.o1n) v(xvco.o2p) v(xvco.o2n) v(xvco.o3p) v(xvco.o3n)
echo "vdd $&vdv" > phases_run.txt
echo "tmeas $&tmeas" >> phases_run.txt
.endc
.end
