*------------------------------------------------------------------------------
* loop_behav.sp  behavioural loop lock at N = 32
*------------------------------------------------------------------------------
* behavioural PLL loop: lock at N = 32 from VC_MID
* The analog top (spice/pll.spice, spice/vco.spice) on the behavioural leaves (behav/): no
* transistor models, so it runs on plain ngspice without the kit. It starts with VCTRL = VC1 =
* VC_MID (VC_FORCE = 1, CP_EN = 0), then closes the loop on REF_D's edges as the sequencer does:
* VC_FORCE low and DIV_HOLD high for one REF cycle (CLOSE, from the edge at 191.6 ns), then
* DIV_HOLD low (231.6 ns). pll_core retimes DIV_HOLD on REF_D, so the dividers are held from
* 231.6 ns and released on the edge at 271.6 ns; CP_EN rises on that releasing edge, when FB's
* first rise (about 2 ns later) clears the UP that the edge sets in the PFD. pll_seq raises CP_EN a
* REF cycle earlier, with the dividers held, and then pumps UP for a whole cycle when REF_D led FB
* (doc/failures.md), so this deck does not show that first pulse. At each REF_D
* rising edge the phase error is t(first FB rising edge after REF_D - T/2) - t(REF_D rising edge);
* lock is |error| < 50 ps for 32 REF edges in a row. 5.5 us at 20 ps steps, ~110 s on one thread.
* Figures: locked, lock_us (the first of those 32 edges), vctrl_v (mean VCTRL over the last REF
* period), err_end_ps (largest |error| over the last 32 edges), icp_ua, band, behav_pass (locked,
* and the final VCTRL within 20 mV of the behavioural ring's value for fout).
* It also writes loop_behav_edges.txt in the working folder: one line per REF edge, time (s),
* phase error (s), VCTRL (V), read by benches/plot_lock_behav.py.
.include ../behav/bias_cgm.spice
.include ../behav/noc.spice
.include ../behav/pfd.spice
.include ../behav/cp.spice
.include ../behav/sc_filter.spice
.include ../behav/vc_ref.spice
.include ../behav/vc_mon.spice
.include ../behav/ring.spice
.include ../behav/conv.spice
.include ../behav/pbuf_drv.spice
.include ../behav/tspc_div4.spice
.include ../behav/div678.spice
.include ../behav/kit_cells.spice
* the levels above, as the transistor decks use them
.include ../spice/vco.spice
.include ../spice/pll.spice

.param vdd=1.8
* loop design point (architecture, design point at tt, N = 32)
.param fref=25e6 nfb=32 fout={nfb*fref}
.param c1=20p c2=1p csc=1p fc=800e3
* alpha from the behavioural noc's timing: (T/2 - 4 ns + 1.6 ns)/T
.param alpha={(0.5/fref - 4n + 1.6n)*fref}
* behavioural ring: f_b = 800 MHz * 1.09^(7 - BAND) at VC_MID, f = f_b*(1 - 0.30*(VCTRL - 0.85))
.param fnom=800e6 fstep=1.09 kv=0.30 vmid=0.85
* the band nearest fout at VC_MID, and its gain |Kvco| = kv * f_b
.param band={floor(7 - ln(fout/fnom)/ln(fstep) + 0.5)}
.param fb_band={fnom*pow(fstep, 7 - band)}
.param kvco={kv*fb_band}
* Reff = T/Csc + alpha*T/C2; Icp = fc*2*pi*N*(C1+C2)/(|Kvco|*Reff*C1), to the 0.25 uA unit
.param reff={1/(fref*csc) + alpha/(fref*c2)}
.param icp={fc*2*3.14159265*nfb*(c1+c2)/(kvco*reff*c1)}
.param code={floor(icp/0.25e-6 + 0.5)}
* VCTRL at lock for this ring model
.param vexp={vmid + (1 - fout/fb_band)/kv}
.csparam vdd={vdd}
.csparam fref={fref}
.csparam code={code}
.csparam band={band}
.csparam vexp={vexp}

VDD vdd 0 {vdd}
* REF: 25 MHz, 50 % duty, first rising edge at 27.5 ns, 200 ps edges through 100 Ohm into the REF
* net's 50 fF; the deck runs without the kit, so a resistor stands for the driver. REF_D rises
* 4 ns after REF, at 31.5 ns + k 40 ns.
VREF refs 0 pulse(0 {vdd} 27.5n 200p 200p {0.5/fref - 200p} {1/fref})
RREF refs ref 100
CREF ref 0 50f
VB0 b0 0 {vdd*(band - 2*floor(band/2))}
VB1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
VB2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
VB3 b3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
VI0 i0 0 {vdd*(code - 2*floor(code/2))}
VI1 i1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VI2 i2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VI3 i3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VI4 i4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VI5 i5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
VI6 i6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
* NSEL = 2: N = 4 * 8 = 32
VN0 ns0 0 0
VN1 ns1 0 {vdd}
* the sequencer's registered outputs, 0.5 ns after REF_D's edges at 191.6 ns (CLOSE), 231.6 ns
* (DIV_HOLD low) and 271.6 ns (CP_EN high, on the release)
VEN cpen 0 pwl(0 0 272n 0 272.1n {vdd})
VFU fu 0 0
VFD fd 0 0
VTS ts 0 0
VVF vcf 0 pwl(0 {vdd} 192n {vdd} 192.1n 0)
VDH dh 0 pwl(0 0 192n 0 192.1n {vdd} 232n {vdd} 232.1n 0)
* TAIL_HOLD = 1 for the first 0.1 us (the logic's BIAS_WAIT, shortened), then 0
VTH th 0 pwl(0 {vdd} 0.1u {vdd} 0.1002u 0)

XPLL ref b0 b1 b2 b3 i0 i1 i2 i3 i4 i5 i6 ns0 ns1 cpen fu fd vcf ts dh th
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vclow vchigh vctrl vdd 0 pll

.option method=trap
.control
set num_threads=1
save v(xpll.ref_d) v(fb) v(vctrl) v(xpll.hold) v(cpen)
* 20 ps steps: the XSPICE bridges place each digital edge on the next time step, so 20 ps bounds
* that error below the 50 ps lock criterion (62 steps per 800 MHz cycle)
tran 20p 5.5u 0 20p
let tstop = 5.5u
let tref = 1/fref
let vth = vdd/2
meas tran tr1 when v(xpll.ref_d)=$&vth rise=1 > /dev/null
* REF_D edges with a full half period of FB after them
let nedge = floor((tstop - tref/2 - tr1)/tref) + 1
shell rm -f loop_behav_edges.txt
let locked = 0
let lock_us = -1
let run = 0
let tstart = 0
let err_end = 0
let i = 1
while i <= nedge
  meas tran tr when v(xpll.ref_d)=$&vth rise=$&i > /dev/null
  let tlo = tr - tref/2
  if tlo < 0
    let tlo = 0
  end
  meas tran tf when v(fb)=$&vth td=$&tlo rise=1 > /dev/null
  meas tran vc find v(vctrl) at=$&tr > /dev/null
  let err = tf - tr
  echo "$&tr $&err $&vc" >> loop_behav_edges.txt
  if abs(err) < 50p
    if run = 0
      let tstart = tr
    end
    let run = run + 1
  else
    let run = 0
  end
  if run = 32
    if locked = 0
      let locked = 1
      let lock_us = tstart*1e6
    end
  end
  if i > nedge - 32
    if abs(err) > err_end
      let err_end = abs(err)
    end
  end
  let i = i + 1
end
let tlast = tstop - tref
meas tran vctrl_v avg v(vctrl) from=$&tlast to=$&tstop > /dev/null
let err_end_ps = err_end*1e12
let icp_ua = code*0.25
let behav_pass = 0
if locked = 1
  if abs(vctrl_v - vexp) < 0.02
    let behav_pass = 1
  end
end
echo "locked = $&locked"
echo "lock_us = $&lock_us"
echo "vctrl_v = $&vctrl_v"
echo "err_end_ps = $&err_end_ps"
echo "icp_ua = $&icp_ua"
echo "band = $&band"
echo "behav_pass = $&behav_pass"
.endc
.end
