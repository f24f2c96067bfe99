*------------------------------------------------------------------------------
* vco.sp  band ceiling of the drawn oscillator
*------------------------------------------------------------------------------
* The osc bench's set-up around the drawn vco: the monitor's trip points first, then band 0 with
* VCTRL at the low trip, where the ring runs fastest within the window.
.include $ROOT/build/xschem/bias_cgm.spice
.include $ROOT/build/xschem/vc_mon.spice

VDD vdd 0 {vdd}
* bias: bias_cgm, its other outputs into diode loads like their consumers'
XBIAS ibcp ibugb ibr ibmon vdd 0 bias_cgm
XLCP ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XLUGB ibugb ibugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
* ammeter on IB_RING
VIBM ibr ib 0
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
VC vctrl 0 PWL(0 0.85 1 0.85)
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
* ammeter on the ring's own rail
VIRING vdd vddr 0
XVCO vctrl b0 b1 b2 b3 ib hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk vddr vdd 0 vco
* lane stand-ins
CL0 ph0 0 150f
CL1 ph1 0 150f
CL2 ph2 0 150f
CL3 ph3 0 150f
CL4 ph4 0 150f
CL5 ph5 0 150f
CL6 ph6 0 150f
CL7 ph7 0 150f
* TAIL_HOLD from a kit inverter, high from 0 until osc_hold (set below)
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
save v(xvco.o0p) v(xvco.o0n) v(vctrl) v(vclow) v(vchigh)
let vdv = @vdd[dc]
let vscale = vdv/1.8
* window ends and 0.85 V; the trips fill levels 1 and 3
let osc_lev = vector(5)
let osc_lev[0] = 0.55*vscale
let osc_lev[2] = 0.85
let osc_lev[4] = 1.15*vscale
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
* each trip is the first rise in its ramp
meas tran trip_hi find v(vctrl) when v(vchigh)=$&half rise=1 > /dev/null
meas tran trip_lo find v(vctrl) when v(vclow)=$&half rise=1 td=42u > /dev/null
let osc_lev[1] = trip_lo
let osc_lev[3] = trip_hi
destroy $curplot
alter viring dc = 0

*------------------------------------------------------------------------------
* band 0 at the low trip
*------------------------------------------------------------------------------
let osc_hold = 90e-9
let osc_open = 5e-9
let hr = osc_hold + 0.2e-9
alter @vthi[pwl] = [ 0 0 $&osc_hold 0 $&hr $&vdv ]
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
let tds = osc_hold + osc_open
let tse = tds + osc_seg*2.0e-9
let vcl = osc_lev[1]
alter @vc[pwl] = [ 0 $&vcl $&tse $&vcl ]
let tstep = 1.1e-9/50
tran $&tstep $&tse 0 $&tstep
let vd = v(xvco.o0p) - v(xvco.o0n)
meas tran t1 when vd=0 cross=1 td=$&tds
meas tran tn when vd=0 cross=$&osc_cross td=$&tds
let fmax_mhz = osc_cyc/(tn - t1)/1e6
print fmax_mhz
print vcl
.endc
.end
