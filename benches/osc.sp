*------------------------------------------------------------------------------
* osc.sp  oscillator bands over the VCTRL window
*------------------------------------------------------------------------------
* Each run starts the ring from .ic (O0P and O0N 5 mV apart) with TAIL_HOLD high, as the logic's
* BIAS_WAIT holds it, through the whole run: RF carries no DC current, so VBNF sits at IB_RING's
* level as with the hold open, and the kicks of the start and of VCTRL's steps (the tails' Cgd)
* decay through the hold in tens of ns instead of the filter's microseconds. Released after the
* first window, the hold left those kicks on VBNF (0.9 to 1.8 mV at ss_hot, about 0.45 % of f a
* mV, in either direction with the levels' order). vkick reads V(VBNF) - V(IB_RING) each window.
* The monitor's trips read about 0.5 mV outside the static ones at the 10 mV/us ramp.
.include $ROOT/spice/vco.spice

VDD vdd 0 {vdd}
* bias: bias_cgm, its other outputs into diode loads like their consumers'
XBIAS ibcp ibugb ibr ibmon vdd 0 bias_cgm
XLCP ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XLUGB ibugb ibugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
* ammeter on IB_RING, and the +-1 uA step for df/dIB_RING
VIBM ibr ib 0
IDIB vdd ib 0
* 1 Tohm from every node to ground: the operating point of each run starts from the last run's
* oscillating state, from where Newton can run off to a spurious far solution of the 2.4 Mohm poly
* resistor's model (V(VBNF) ~ 1e14 V); the shunts remove it and move no node by more than uV
.option rshunt=1e12
* and VBNF's guess: a supply step's operating point from the last run's state once ran off to
* V(VBNF) = 10.2 V (extracted vco, ss_hot, VDD + 10 mV), the ring stuck at 10.7 mA
.nodeset v(xvco.xring.vbnf)=0.7
* truncation-error tolerance twice ngspice's 7, as the loop benches' band decks: about a fifth less
* CPU, the ring 0.025 % slower (loaded ring, ff_cold, band 6); KLU, as they do
.option trtol=14 klu
* AC 1 for the control line's settling; the operating point takes the PWL's first value
VC vctrl 0 AC 1 PWL(0 0.85 1 0.85)
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
* ammeters on the ring's own rail and the converters' rail, each stepped alone for df/dVDD
VIRING vdd vddr 0
VICONV vdd vddc 0
XVCO vctrl b0 b1 b2 b3 ib hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk vddr vddc 0 vco
* lane stand-ins
CL0 ph0 0 150f
CL1 ph1 0 150f
CL2 ph2 0 150f
CL3 ph3 0 150f
CL4 ph4 0 150f
CL5 ph5 0 150f
CL6 ph6 0 150f
CL7 ph7 0 150f
* TAIL_HOLD from a kit inverter, high through the band runs (set below)
VTHI holdi 0 PWL(0 0 150n 0 150.2n {vdd})
XTH holdi 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1
* start: one ring pair 5 mV apart near its balanced level
.ic v(xvco.o0p)={vdd-0.4475} v(xvco.o0n)={vdd-0.4525}
* window monitor, into the logic's synchronizer flops
XMON vctrl ibmon vclow vchigh vdd 0 vc_mon
XSYL 0 vclow 0 0 vdd vdd lowsync sky130_fd_sc_hd__dfxtp_1
XSYH 0 vchigh 0 0 vdd vdd highsync sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(xvco.o0p) v(xvco.o0n) i(viring) i(vibm) v(ib) v(xvco.xring.vbnf) v(vctrl) v(vclow) v(vchigh)
let vdv = @vdd[dc]
let vscale = vdv/1.8
* levels: window ends, trips, 0.85 V; predicted periods (s) of this band (osc_te), measured periods
* of the last two bands (osc_t1b); window starts and segment ends; cycles a window (osc_cyc)
let osc_lev = vector(5)
let osc_lev[0] = 0.55*vscale
let osc_lev[2] = 0.85
let osc_lev[4] = 1.15*vscale
let osc_trip = vector(4)
let osc_edges = 0
let osc_te = vector(5)
let osc_te[0] = 1.36e-9
let osc_te[1] = 1.37e-9
let osc_te[2] = 1.48e-9
let osc_te[3] = 1.58e-9
let osc_te[4] = 1.60e-9
let osc_t1b = vector(5)
* The levels run from the window's high end down, so that the control line's slowest level
* (the least V-to-I current) is the first, read after the hold. Least settling after the step
* into each later level (ramp included), the ring's own: steps near 0.05 V 1.7 ns, near 0.25 V
* 3.2 ns; the control line's settling, measured below, is added to it.
let osc_set = vector(5)
let osc_set[4] = 0
let osc_set[0] = 1.7e-9
let osc_set[1] = 3.2e-9
let osc_set[2] = 3.2e-9
let osc_set[3] = 1.7e-9
let osc_tau = vector(5)
let osc_ts = vector(5)
let osc_tend = vector(5)
let osc_f085 = vector(16)
let osc_cyc = 3
let osc_cross = 2*osc_cyc + 1
let osc_seg = osc_cyc + 0.6

*------------------------------------------------------------------------------
* monitor's trip points
*------------------------------------------------------------------------------
* A missing trip fails its measure and voids the run.
alter viring dc = $&vdv
let half = vdv/2
let vmid = 0.85*vscale
let vtop = 1.25*vscale
let vbot = 0.45*vscale
alter @vc[pwl] = [ 0 $&vmid 2e-6 $&vmid 42e-6 $&vtop 122e-6 $&vbot 162e-6 $&vmid ]
tran 10n 162u 0 10n
* each trip is the first rise in its ramp, each release the first fall after the turn, so that
* a glitch at a trip (VC_LOW at ff_cold) does not read as a release
meas tran trip_hi find v(vctrl) when v(vchigh)=$&half rise=1 > /dev/null
meas tran release_hi find v(vctrl) when v(vchigh)=$&half fall=1 td=42u > /dev/null
meas tran trip_lo find v(vctrl) when v(vclow)=$&half rise=1 td=42u > /dev/null
meas tran release_lo find v(vctrl) when v(vclow)=$&half fall=1 td=122u > /dev/null
* edges of both outputs over the ramp, four when neither glitches
let lowstate = v(vclow) gt half
let highstate = v(vchigh) gt half
let npoint = length(lowstate)
let last = npoint - 1
let before = npoint - 2
let osc_edges = mean(abs(lowstate[1,$&last] - lowstate[0,$&before]))*last
let osc_edges = osc_edges + mean(abs(highstate[1,$&last] - highstate[0,$&before]))*last
let osc_trip[0] = trip_lo
let osc_trip[1] = trip_hi
let osc_trip[2] = release_lo
let osc_trip[3] = release_hi
let osc_lev[1] = trip_lo
let osc_lev[3] = trip_hi
destroy $curplot
alter viring dc = 0

*------------------------------------------------------------------------------
* control line's settling
*------------------------------------------------------------------------------
* The control line's pole at each level: the -3 dB point of the ring rail's current against
* VCTRL in an AC run at the ring's balanced point (TAIL_HOLD high as in reset). The tails carry
* 17 times the V-to-I's own current through VBNV, so that point sits on VBNV's pole within 1 %,
* and the rail's current names no net inside the cell, whose names the extraction changes.
* A window opens once the line is left where five time constants leave a 0.25 V step: five for
* the 0.25 V steps, 5 + ln(dV/0.25 V) (at least three) for the smaller ones. A missing pole
* leaves tau negative, which the post script refuses.
foreach k 0 1 2 3 4
  let lk = osc_lev[$k]
  alter @vc[pwl] = [ 0 $&lk 1e-6 $&lk ]
  ac dec 20 1e5 1e10
  let gv = abs(i(viring))
  let g3 = gv[0]/sqrt(2)
  let fp = -1
  meas ac fp when gv=$&g3 fall=1 > /dev/null
  let osc_tau[$k] = 1/(2*pi*fp)
  destroy $curplot
end
foreach k 0 1 2 3
  let dlev = abs(osc_lev[$k] - osc_lev[$k + 1])
  let ntau = 5 + ln(dlev/0.25)
  if ntau lt 3
    let ntau = 3
  end
  let osc_set[$k] = osc_set[$k] + ntau*osc_tau[$k]
end

*------------------------------------------------------------------------------
* bands
*------------------------------------------------------------------------------
* hold: the first window opens osc_open after osc_hold, by when the start's kick has decayed
* through the hold (1.1 mV in 43, 56 and 36 ns at tt, ss_hot and ff_cold); TAIL_HOLD stays high.
let osc_hold = 90e-9
let osc_open = 5e-9
alter @vthi[pwl] = [ 0 0 1 0 ]
echo "# vdd $&vdv" > osc_raw.txt
echo "# hold $&osc_hold" >> osc_raw.txt
echo "# trip trip_lo trip_hi release_lo release_hi edges" >> osc_raw.txt
let tlo = osc_trip[0]
let thi = osc_trip[1]
let rlo = osc_trip[2]
let rhi = osc_trip[3]
let edg = osc_edges
echo "trip $&tlo $&thi $&rlo $&rhi $&edg" >> osc_raw.txt
echo "# tau level vctrl tau settle" >> osc_raw.txt
foreach k 0 1 2 3 4
  let lk = osc_lev[$k]
  let tk = osc_tau[$k]
  let sk = osc_set[$k]
  echo "tau $k $&lk $&tk $&sk" >> osc_raw.txt
end
echo "# cycles $&osc_cyc" >> osc_raw.txt
echo "# band level vctrl t1 t2 tn tdstart tsegend iring ibring tstart vbnf-vib" >> osc_raw.txt

foreach bnd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bv = $bnd
  let b0v = vdv*(bv - 2*floor(bv/2))
  let b1v = vdv*(floor(bv/2) - 2*floor(bv/4))
  let b2v = vdv*(floor(bv/4) - 2*floor(bv/8))
  let b3v = vdv*(floor(bv/8) - 2*floor(bv/16))
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  alter vb3 dc = $&b3v
  * windows: level 4 osc_open after the hold opens; each lower one osc_set after VCTRL's step
  let osc_ts[4] = osc_hold + osc_open
  let osc_tend[4] = osc_ts[4] + osc_seg*osc_te[4]
  foreach k 3 2 1 0
    let osc_ts[$k] = osc_tend[$k + 1] + osc_set[$k]
    let osc_tend[$k] = osc_ts[$k] + osc_seg*osc_te[$k]
  end
  let e4 = osc_tend[4]
  let r3 = e4 + 0.2e-9
  let e3 = osc_tend[3]
  let r2 = e3 + 0.2e-9
  let e2 = osc_tend[2]
  let r1 = e2 + 0.2e-9
  let e1 = osc_tend[1]
  let r0 = e1 + 0.2e-9
  let e0 = osc_tend[0]
  let l0 = osc_lev[0]
  let l1 = osc_lev[1]
  let l2 = osc_lev[2]
  let l3 = osc_lev[3]
  let l4 = osc_lev[4]
  alter @vc[pwl] = [ 0 $&l4 $&e4 $&l4 $&r3 $&l3 $&e3 $&l3 $&r2 $&l2 $&e2 $&l2 $&r1 $&l1 $&e1 $&l1 $&r0 $&l0 $&e0 $&l0 ]
  * about 50 steps a cycle at the fastest level
  let tstep = osc_te[0]/50
  tran $&tstep $&e0 0 $&tstep
  let vd = v(xvco.o0p) - v(xvco.o0n)
  let vkick = v(xvco.xring.vbnf) - v(ib)
  meas tran tst when vd=0.2 rise=1 > /dev/null
  foreach k 0 1 2 3 4
    let tds = osc_ts[$k]
    let tse = osc_tend[$k]
    meas tran t1 when vd=0 cross=1 td=$&tds > /dev/null
    meas tran t2 when vd=0 cross=3 td=$&tds > /dev/null
    meas tran tn when vd=0 cross=$&osc_cross td=$&tds > /dev/null
    meas tran ir avg i(viring) from=$&t1 to=$&tn > /dev/null
    meas tran ibr avg i(vibm) from=$&t1 to=$&tn > /dev/null
    meas tran vbf avg vkick from=$&t1 to=$&tn > /dev/null
    let vcl = osc_lev[$k]
    echo "$bnd $k $&vcl $&t1 $&t2 $&tn $&tds $&tse $&ir $&ibr $&tst $&vbf" >> osc_raw.txt
    * next band's period: band 0 + 9 %, then extrapolated from the last two bands, + 2 %
    let tm = (tn - t1)/osc_cyc
    if $bnd eq 0
      let osc_te[$k] = 1.09*tm
    else
      let osc_te[$k] = 1.02*(2*tm - osc_t1b[$k])
    end
    let osc_t1b[$k] = tm
    if $k eq 2
      let osc_f085[$bnd] = osc_cyc/(tn - t1)
    end
  end
  destroy $curplot
end

* df/dIB_RING: the band nearest 800 MHz at VCTRL = 0.85 V, with IB_RING + 1 uA and - 1 uA
let bs = 0
let dbest = 1e12
foreach bnd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if abs(osc_f085[$bnd] - 800e6) lt dbest
    let dbest = abs(osc_f085[$bnd] - 800e6)
    let bs = $bnd
  end
end
let b0v = vdv*(bs - 2*floor(bs/2))
let b1v = vdv*(floor(bs/2) - 2*floor(bs/4))
let b2v = vdv*(floor(bs/4) - 2*floor(bs/8))
let b3v = vdv*(floor(bs/8) - 2*floor(bs/16))
alter vb0 dc = $&b0v
alter vb1 dc = $&b1v
alter vb2 dc = $&b2v
alter vb3 dc = $&b3v
let tp = 1.02/osc_f085[bs]
let tds = osc_hold + osc_open
let e0 = tds + osc_seg*tp
alter @vc[pwl] = [ 0 0.85 $&e0 0.85 ]
let tstep = tp/50
foreach di 1e-6 -1e-6
  alter idib dc = $di
  tran $&tstep $&e0 0 $&tstep
  let vd = v(xvco.o0p) - v(xvco.o0n)
  meas tran tst when vd=0.2 rise=1 > /dev/null
  meas tran t1 when vd=0 cross=1 td=$&tds > /dev/null
  meas tran t2 when vd=0 cross=3 td=$&tds > /dev/null
  meas tran tn when vd=0 cross=$&osc_cross td=$&tds > /dev/null
  meas tran ibr avg i(vibm) from=$&t1 to=$&tn > /dev/null
  echo "dib $&bs $di 0.85 $&t1 $&t2 $&tn $&tds $&e0 0 $&ibr $&tst" >> osc_raw.txt
  destroy $curplot
end

* df/dVDD: the same band, + 10 mV and - 10 mV on every rail (dvdd), on the ring's rail alone
* (dvddr: ring, replica, V-to-I, band switches) and on the converters' rail alone (dvddc). VCTRL
* moves with the ring's rail (0.85 V + dv), as the filter holds it with C1 and C2 on that rail
* (sc_filter, W2), and the band bits follow it.
alter idib dc = 0
foreach rail 0 1 2
  foreach dv 10e-3 -10e-3
    let vds = vdv + $dv
    let mdv = 0 - $dv
    let vcs = 0.85 + $dv
    let vbits = vds
    alter vdd dc = $&vdv
    alter viring dc = 0
    alter viconv dc = 0
    if $rail eq 0
      set rname = dvdd
      alter vdd dc = $&vds
    end
    if $rail eq 1
      set rname = dvddr
      alter viring dc = $&mdv
    end
    if $rail eq 2
      set rname = dvddc
      let vcs = 0.85
      let vbits = vdv
      alter viconv dc = $&mdv
    end
    alter @vc[pwl] = [ 0 $&vcs $&e0 $&vcs ]
    let b0v = vbits*(bs - 2*floor(bs/2))
    let b1v = vbits*(floor(bs/2) - 2*floor(bs/4))
    let b2v = vbits*(floor(bs/4) - 2*floor(bs/8))
    let b3v = vbits*(floor(bs/8) - 2*floor(bs/16))
    alter vb0 dc = $&b0v
    alter vb1 dc = $&b1v
    alter vb2 dc = $&b2v
    alter vb3 dc = $&b3v
    tran $&tstep $&e0 0 $&tstep
    let vd = v(xvco.o0p) - v(xvco.o0n)
    meas tran tst when vd=0.2 rise=1 > /dev/null
    meas tran t1 when vd=0 cross=1 td=$&tds > /dev/null
    meas tran t2 when vd=0 cross=3 td=$&tds > /dev/null
    meas tran tn when vd=0 cross=$&osc_cross td=$&tds > /dev/null
    echo "$rname $&bs $dv $&vcs $&t1 $&t2 $&tn $&tds $&e0 $&vds" >> osc_raw.txt
    destroy $curplot
  end
end
.endc
.end
