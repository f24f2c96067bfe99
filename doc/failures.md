# Design failures

Each failure met while designing, in short: what failed, its cause, its fix. The run named is the
one that showed it (scratch runs were plain ngspice decks at the corner named; bench runs were
`signoff sim signoff/pll.toml BENCH --corner X`).

## bias_cgm, vc_ref, vc_mon (bench `bias`)

- **Start-up hung at ff_cold.** What: the core stayed near 0.4 nA for ~20 us after VDD settled and
  left only through leakage (scratch start-up run, ff_cold). Cause: the kick pulled PB low, but the
  cascode gate PC, made by a diode fed from NB, floated to ~1.1 V with NB low, so every cascode stayed
  off. Fix: a second start-up device (MS4) pulls PC towards NB with the same start-up node.
- **vc_ref overshot by ~20 mV and took ~1 us.** Cause: the OTA sensed VCM itself and wound its whole
  tail current into the compensation capacitor while the 21 pF load charged. Fix: the OTA servoes a
  quarter-size replica of the output stage, so the load is outside the loop; settling 110-190 ns.
- **A plain five-transistor follower settled in ~1.3 us at 40 uA.** Cause: slew limited (tail current
  over 21 pF) with a resistor-fed tail in triode. Fix: a class-AB output stage (diamond follower).
- **VC_LOW tripped ~10 mV late on a falling VCTRL.** Cause: the tap switch was gated by a slow inner
  node; it turned off before the trip and its gate charge pulled the floating reference down. Fix: the
  tap switches are gated from full-swing complements of the outputs; the trip lands on its tap.
- **VC_LOW glitched once at its trip at ff_cold.** What: on the falling ramp it rose, fell and rose
  again within 10 ns at 0.6285 V, and bench `osc` read the glitch's fall as the release (bench `osc`
  at ff_cold, commit a4acf29). A deck that differed only by a start-up pulse into the stopped ring
  tripped clean at 0.6302 V (same bench, commit 57da029). Not fixed in the circuit: the logic answers
  VC_LOW only after it has held for 64 cycles. The bench reads each release after its ramp's turn and
  prints monitor_edges (4 without a glitch).
- **Scratch decks stopped with "Undefined parameter [swx_nrds]".** Cause: short top-level .param names
  (wn, ln, ...) collide with the kit's FET subcircuit parameters. Fix: prefixed parameter names.

## cp, sc_filter (bench `cp`)

- **The cascode bias VCP railed at -0.05 V.** Cause: a W1/L4 PMOS diode at 2.5 uA needs about 1.1 V
  of gate drive; no headroom. Fix: the diode at the cascode's density (W4/L1) and a shorter triode
  device (L = 2); VCP sits at 0.39-0.46 V.
- **UGB offset of +/-2.4 mV with 32 uA of load.** Cause: too little output transconductance at 50 uA.
  Fix: output W/L doubled to 40 with the mirror load at the same density; offset <= 1.7 mV at all
  corners.
- **VCTRL dropped 3.6 mV at every phi1 end** (a square wave at fref). Cause: once the bottom plate
  floats, the bottom switch's channel charge couples through Csc onto VCTRL while the top gate is
  still on. Fix: half-size dummies on the bottom-plate node, driven by PH1EB/PH2EB.
- **VCTRL stepped -1.8 mV to +2.4 mV at phi1's end, depending on VCTRL.** Cause: about half of the phi1
  gate's channel charge and feedthrough lands on VCTRL. Fix: dummy devices on VCTRL (0.55x NMOS,
  0.68x PMOS, sized by simulation); residual <= 0.61 mV over the window and corners.
- **The filter seemed to leave about 1 fC on VCTRL each REF period.** What: with VCTRL and VC1 held
  at 0.85 V, the holding sources' charge read +1.04 / -0.16 fC at tt and +6.7 / -2.3 fC at ss_hot
  (bench `cp`, meas integ, reltol 1e-3). Cause: meas integ's trapezoids over the saved points do
  not follow the solver's own integration (its two sides did not even add to zero), and at reltol
  1e-3 the solver does not resolve the switch edges (an integrator inside the solver read
  +0.96 / -0.96 fC at tt, then -0.015 fC with 5 ps steps).
  Fix: integrators inside the solver and reltol 1e-4 for the bench's transient; the exchange through
  Csc is at most 0.051 fC at every corner. Dummies on VC1 were tried and moved it by 0.016 fC: their
  terminals share one node, so they move charge within the period and never add any to it.
- **The bench's DC sweeps took most of its time** (about 370 of 474 CPU s at ss_hot). Cause: in the
  HSPICE compatibility mode every sweep point starts a fresh operating point, and part D's logic sent
  each through gmin stepping (about 1040 iterations a point at ss_hot, 440 at tt, 550 at ff_cold).
  Fix: REF held high and `option noopiter` during the sweeps (215, 195 and 645 iterations); every
  figure is unchanged in its printed digits, and the runs took 3.7, 3.8 and 5.9 CPU min at tt,
  ss_hot and ff_cold.
- **The charge of a pump pulse hung on the pulses before it** (W3). What: with code 41 and VCTRL
  held at the window's middle, the charge a REF period against the phase error through the detector
  (bench `cp`, part E, commit 64dfd4a) had not settled at the end of its 40 ns window: its last
  10 ns still carried up to 1.54, 0.54 and 3.98 fC at tt, ss_hot and ff_cold, against 0.51 fC
  allowed, so the run failed. The unsettled fits read UP 0.00999 and DN 0.00984 fC/ps at tt,
  0.01023 and 0.01027 at ss_hot, and 0.01026 and 0.00832 (21 % apart) at ff_cold, against 0.01025
  from the DC current. Cause: the dummy branch's buffer was close to oscillating. Its output pole,
  held low by the 0.8 pF gate of MU6 on O1, sat under its unity-gain frequency (gm1/Cc about
  2π·35 MHz with Cc = 0.5 pF), and an AC run of the schematic peaked 17, 13 and 25 dB at 23, 18 and
  26 MHz. Each step of one leg on or off DUM (10 µA) set DUM ringing by about ±10 mV for more than
  100 ns. The charge a pulse moves depends on DUM at its edges, because MU3's 0.3 pF gate couples
  TAIL's swing into VCTRL (1.2-1.3 µA during a pulse) and NXU, which holds the 127 cascode drains of
  the UP DAC behind triode switches, follows DUM. Fix: Cc of about 2 pF, gm1/Cc near
  2π·9 MHz under the output pole, with peaking of 1.5, 0.7 and 2.2 dB (0.55 and 1.9 dB at ss, -40 °C
  and ff, 125 °C, both at 1.71 V, in scratch AC runs). After (bench `cp`, commit 159d014): UP 0.010213
  and DN 0.010238 fC/ps, 0.24 % apart, at tt; 0.010214 and 0.010223, 0.09 %, at ss_hot; 0.010261
  and 0.010018, 2.40 %, at ff_cold; 0.01025 fC/ps from the DC current; at most 0.15 fC in a
  window's last 10 ns. DC match and UGB offset (1.29, 1.66, 1.15 mV) are unchanged; vc1_charge
  reads -0.0086, -0.0065 and -0.0064 fC (0.0076, -0.00002 and 0.0048 before part E shared the
  transient, commit d3ed56e). In
  scratch runs that held each error for ten periods, the charges agreed with the sweep's within
  0.02-0.06 fC. With part E the bench took 5.0-6.8, 5.1-6.7 and 7.6-7.7 CPU min at tt, ss_hot and
  ff_cold, measured on a loaded machine.
- **Held-error scratch runs read the charge up to 4 % high.** Cause: `reset` between the runs also
  dropped `option reltol=1e-4`, and at reltol 1e-3 the switch edges are not resolved. Fix: the
  option is set again after every reset. At reltol 1e-5, or with 10 ps steps, the charge of a
  period moved by under 0.2 %.
- **At ss, -40 °C and 1.71 V, part E read no charge** (a scratch run of the bench's deck at that
  crossing, commit 1a90c1d). Cause: the detector never fires there, because its arming node XU
  reaches only 0.65 V. Not fixed in `cp`; cp_post fails the run where a slope is under a quarter of
  the DC current's charge per ps. At ff, 125 °C and 1.71 V the same deck read 0.853 % (UGB offset
  3.75 mV).

## noc, pfd (bench `noc`)

- **The bench's FB copies stopped the run with "Timestep too small" at 93 ns.** Cause: FB was made from
  REF_D through 39-41 ns lossless delay lines with sharp edges. Fix: a short first run finds REF_D's
  first edge, then `alterparam` places ideal FB pulses aligned and at +/-1 ns.
- **A PFD of kit flip-flops gave reset pulses of 531, 723 and 362 ps (tt, ss_hot, ff_cold)** against the
  300-500 ps budget. Cause: gate and RC delays both slow by 1.6-2x from ff_cold to ss_hot, and the
  starver's gate voltage, from a divider of VDD, fell at ss_hot. Fix: a PFD of our own transistors with
  a shorter reset path, and a starver biased by a PMOS diode over xhigh-poly whose current rises when
  hot; 345-431 ps over the corners.
- **UP lagged UPB by 17.5 ps at ss_hot** once the netlist carried junction areas. Fix: the splitter
  inverter widened to 0.5/1.2 um; skew <= 4.4 ps.
- **The drawn schematic's reset pulse was 413-457 ps against the prototype's 375-389 ps** (junction
  areas). Fix: the starver widened from 6 to 8 um.
- **A mismatch sample started with one half of the PFD set** and read +1 ns as 39 ns. Cause: with
  keepers, the starting state is whatever the DC solution gives. Fix: the bench starts every PFD
  cleared with .ic; in the loop the detector recovers on the next edge.
- **ngspice's `meas` prints `name = value` lines**, which the sign-off reads as figures. Fix: the
  bench sends each measure's echo to /dev/null and prints only its figures.
- **The wire loads put the reset pulse at 431-526 ps, over 500 at ss_hot** (bench `noc` at tt,
  ss_hot, ff_cold: 457, 526, 431 ps; 366 ps at tt without them). Cause: 1-5 fF on upi, dni, n, RST
  and the armed halves' nodes lengthen every gate of the reset loop. Fix: the MIM on n cut from 2x2
  to 1x1 um; 366-464 ps over the corners.

## conv, pbuf_drv (bench `pbuf`)

- **A regular-PMOS mirror load put the input pair in triode.** Cause: regular PMOS |Vt| is about 1.0 V
  at these currents, so the diode node sat near 0.6 V. Fix: low-Vt PMOS loads.
- **A single-ended mirror load gave 57-65 % duty, and +/-3 % over corners after trimming.** Cause: only
  one output edge passes the mirror, whose turn-off is slow, while the other is clamped at the tail.
  Fix: a symmetric OTA with bleeders, in which both edges pass one mirror.
- **A resistor-loaded stage with followers and cross-coupled inverters gave 49.6-56.7 % duty over
  corners at 350-490 uA**, deciding on a 1.7 V/ns slope. Abandoned.
- **A cross-coupled PMOS latch load either stuck latched or collapsed**, by PMOS strength against the
  tail; its window is too narrow for the corners. Abandoned.
- **Fixed PMOS sources on both drains left the common mode undefined**; both drains fell to the tail.
  Would need common-mode feedback. Abandoned.
- **Minimum-size devices dominated the timing mismatch** (the kit's nfet sigma(Vt) is about 20 mV at
  W = 1, L = 0.15). Fix: enlarged; the budget is still unmet (a 20-sample Monte Carlo at tt gave
  6.4 ps sigma of delay for converter and drivers against R9's 1.25 ps; listed in signoff/pending).
- **Scratch models without junction areas ran ~50 ps fast.** Fix: the duty was trimmed again on the
  xschem netlist, which carries the areas.

## tspc_div4, div678 (bench `div`)

- **The bench read periods in the wrong unit** (div678 clocks against the overall N: it printed
  n24 = 6). Fix: periods are divided by the DIVCLK period, a quarter of div678's clock.
- **The bench took ~15 min at tt.** Cause: a 320 ns span at 10 ps steps on ~2000 devices, sized in the
  overall N. Fix: a 100 ns span in two runs with steps fitted to each clock (10 ps for the /4 at 1.8 and
  3.6 GHz, 40 ps for div678 at 450 MHz); 3.5 min at tt.
- **A scratch fmax sweep passed falsely at 7 GHz (ss_hot).** Cause: a failed `meas` keeps its old
  value. Fix: the vector is cleared before each `meas`.
- **With the wire loads the /4 stopped counting above 2.9 GHz at ss_hot** (was 4.6 GHz), so the
  bench's 3.6 GHz check found no edges and voided the run (bench `div` at ss_hot; scratch fmax
  sweeps at ss_hot). Cause: 1 fF on stage A's X and Y roughly doubles those nodes at near-minimum
  sizes. Fix: stage A 3x wider and its clock inverter 2x; 4.0 / 4.7 / 5.4 GHz at ss_hot / tt /
  ff_cold (scratch sweeps, 40 ps edges), 152 uW at 1.2 GHz, tt, into 15 fF.
- **No circuit took the logic's DIV_HOLD (W5)**, so the first phase error at the close fell
  anywhere in 0-40 ns. Fix: a HOLD input on both dividers, driven by pll_core's retiming
  flip-flop (sky130_fd_sc_hd__dfxtp_1 on REF_D). While HOLD is high the /4's stage A takes QA = 1
  at every CLK fall (its X forced high, its foot cut), stage B's QB is set with CKB low, and
  div678 is reset to its terminal count with FB low (kit dfrtp cells). The ring keeps clocking
  CLK; HOLD touches no CLK node. HOLD reaches the /4 through three inverters, so div678 is out
  of reset at least 0.48 ns before the /4's first output edge. On release the first CLK fall
  makes the /4's output rise, div678 loads N/4 - 1 from NSEL and FB rises: 1.1-2.6 ns after the
  releasing REF_D edge, then every N DIVCLK periods.
- **The first held state tried made the pump run UP for a whole REF period.** That state (FB held
  high, so that FB's first rise came N DIVCLK periods after the release, 1.28-2.22 ns late at tt,
  bench `div` with the hold run inside, uncommitted) left the UP that the releasing REF_D edge
  sets in the PFD standing until that FB edge: in the behavioural loop VCTRL fell from 0.85 to
  0.59 V in that cycle and the loop had not locked by 5.5 us (benches/loop_behav.sp by hand,
  err_end 247 ps). Fix: FB held low, so its first rise 1.1-2.6 ns after the release clears that
  UP; the first comparison after it sees the same 1.1-2.6 ns. One cell differs (FB's flip-flop
  reset instead of set).
- **CP_EN a REF cycle before the release lets the pump run while the dividers are held** (by
  reading, not a run: the behavioural loop's close phase never left an UP pending). The logic
  raises CP_EN on the REF_D edge where DIV_HOLD falls, and pll_core's retiming releases the
  dividers one REF_D edge later; an UP that the detector holds when HOLD rises then pumps for up
  to a whole period. Not fixed here (the logic's): CP_EN must rise on the releasing edge, one
  edge after DIV_HOLD falls, as benches/loop_behav.sp drives it. The long pulse has since been
  measured outside the project's runs, on the lock bench's kind of loop and on the whole
  transistor loop at N = 32 with REF_D leading FB before CLOSE: an UP of about one reference
  period and a step on VCTRL, after which the loop still locked. Those runs were not repeated
  here, and that deck cannot show the pulse. The datasheet (section 4), doc/logic.md (section 2)
  and review row W5 had said the first pulse is always short. They now say that it is short only
  when FB led. The logic is unchanged (`signoff/pending`, close-first-pulse).
- **The hold run inside bench `div` took 21.7 min at tt** (against 3.5 min before). Cause: each
  run evaluated the other runs' idle copies, the hold circuit (noc, six divider chains) doubling
  the deck. Fix: a bench of its own, `div_hold` (four copies, 25 ps steps, 94 ns): 2.0 min at tt.
- **A vector name built as `v(xh$k.xd678.holdn)` read as `v(xh)`**: ngspice took `k.xd678.holdn`
  as the variable's name. Fix: `{$k}`.
- **release_order_ns read -0.61 ns at tt** (bench `div_hold`, first form). Cause: its worst case
  took the CLK fall after X's crossing as the counted one, where the counted fall came with it.
  Fix: the counted fall is the last before the /4's output rise; 0.63 ns at tt.
- **The behavioural retiming flip-flop gave an unknown HOLD.** Cause: its digital node `q` and
  its port `Q` are one net in case-blind SPICE. Fix: `dq`.

Hold and release figures, schematic with wire loads, commit 4bd4e64 (`signoff sim
signoff/pll.toml div_hold --corner X`; DIVCLK 800 MHz; four copies, the release at four points
of the DIVCLK cycle). FB while held stays below 0.1 mV at every corner.

| corner | release to FB, ns | tlat_ns (HOLD's fall to FB) | REF_D to HOLD, ns | release order, ns | CPU |
|---|---|---|---|---|---|
| tt | 1.22-2.16 | 1.46 | 0.23 | 0.63 | 2.0 min |
| ss_hot | 1.70-2.64 | 1.85 | 0.32 | 0.86 | 2.9 min |
| ff_cold | 1.12-2.06 | 1.41 | 0.18 | 0.48 | 2.0 min |

Bench `div` on the same commit: div_pass = 1 and div4_ok_3g6 = 1 at tt, ss_hot and ff_cold
(6.6, 6.3 and 5.6 min beside one other run); bench `osc_div` at tt: div_ok_fast = div_ok_slow =
1 (ring 1251.5 and 371.0 MHz).

## ring, vco (bench `osc`)

- **The first ring's loads were too weak:** VBP at 0.58 V and the tails in triode (tail node 0.21 V).
  Cause: `pfet_01v8` has |Vt| of about 0.9-1.0 V at L >= 0.3 um in this kit. Fix: low-Vt loads and a
  low-Vt V-to-I device.
- **ss_hot runs aborted with BSIM4's "Pclm negative"** for nfets of total W = 4 um (nf = 4, and nf = 2 at
  L = 1). Cause: a bad model bin at that size and temperature. Fix: unit devices with `mult`.
- **The ring ran ~35 % slow with its real load.** Cause: the converters' inputs (~24 fF each, three a
  node) and a pair at twice the minimum length. Fix: the pair at minimum length (2*Lmin cost ~20 % of
  f at equal power), the current set for ~4.5 mW.
- **VCTRL steps settled with a ~1.2 ns time constant.** Cause: the V-to-I node drove 57 tail units of
  2/1 um. Fix: 1/0.5 um units and a 6-unit diode; ~0.4 ns.
- **f read 1.7 % high for microseconds after start-up.** Cause: as the ring starts, the tails' mean drain
  voltage rises ~0.13 V and their gate-drain capacitance kicks the high-impedance filtered tail gate
  by ~5 mV. Fix: a 4.2 pF MOS capacitor on that gate, the resistor cut from 2.4 to 0.6 MOhm so that
  the pole stays near 50 kHz (R8); the kick is ~1.9 mV (~0.2 % of f).
- **The kick still moves f by 0.21-0.45 %** (settled against the 55 ns band runs: 3345, 2134, 4507
  ppm slower at tt, ss_hot, ff_cold, bench `steps`). Bands, Kvco and the fits of every bench are read
  on the kicked ring, so they stand that much fast of the settled loop. Not fixed in the circuit
  (a switch across XRF while the logic waits, or a smaller R with a larger C); the steps bench holds
  the filter until the ring runs (below), and the item stood in `signoff/pending` (tail-filter-kick) until the review table's K1 bounded it.
  A scratch band run at tt (band 3, VCTRL held at 0.85 V by a source, loaded ring) with the filter
  held by the same switch until 20 ns read 0.15 % below the run without it, so the rest of the
  0.33 % comes from the loop's own nodes (VCTRL on its filter among them): holding the tail filter
  in the band runs alone would not put the fits onto the loop. Since commit e30e554 the ring holds
  the filter itself (TAIL_HOLD, below); the decks of the command benches still have to follow.
- **Repeated runs in one deck failed** (an operating point with the filtered gate at ~5e14 V, then
  "timestep too small"). Cause: each operating point starts from the previous run's oscillating state
  and Newton ran off to a spurious solution of the poly resistor's model. Fix: `.option rshunt=1e12`
  in decks that run several analyses.
- **Measurement windows were too short** (rising-only crossings can need 9 periods to fit 8). Fix:
  both crossing directions are counted.
- **An ngspice control loop never ended.** Cause: a `let` counter made after an analysis belongs to that
  analysis' plot. Fix: `foreach` loops, state vectors made before the first analysis.
- **Band 6 at ss_hot read 885 MHz at the monitor's low trip** (bench `osc` at ss_hot, commit a4acf29).
  Cause: left to start from round-off, the ring started 34 ns into the run, past its first window, so
  the next window fell inside the start-up. The bench printed osc_windows_ok = 0 but still gave the
  band rows their figures. Fix: a 0.3 ns, 200 uA pulse into O0P starts every run, the first window
  opens 6 cycles after start-up (3 since the windows were cut, below), and the post script fails the
  run on any unclean window; the clean bands moved by 0.05 MHz or less (commit 57da029). The pulse
  was an ideal part inside the IP; since commit e30e554 runs start from `.ic` (below).
- **The divider check doubled the cost of every `osc` run.** Fix: it is a bench of its own, `osc_div`.
- **`osc` takes 6.6-9.9 min a corner** against the ~5 min target (about 0.37 s a ring cycle for ~360
  BSIM4 devices, half of them in the twelve converters). Not fixed: the bench's limit is 20 min.
  With the monitor's trip ramp (about 1 min) the runs of commit 57da029 took 11.1, 9.9 and 14.2 min
  at tt, ss_hot and ff_cold on a shared machine. Windows of 3 cycles in place of 8, the first opening
  3 cycles after start-up in place of 6, and start-up allowances cut to match (8 cycles for band 0,
  at least 5 after) took about half the band runs' time points away: 6.4, 4.9 and 6.8 CPU min at tt,
  ss_hot and ff_cold beside other runs. Every band's frequency stayed within 0.07 % of the 8-cycle
  run at ff_cold, the band floor and ceiling within 0.03 % at every corner, and the overlap within
  0.35 points (33.34 against 33.69 % at ss_hot). The trip ramp stays at 10 ns steps, since 20 and
  40 ns steps moved the trips by up to 0.6 mV and counted 6 and 8 monitor edges at ff_cold where
  10 ns steps count 4.
- **Ideal parts acted inside the IP during runs** (review W6): the 200 uA, 200 ps pulse into O0P,
  and a 10 Ohm bench switch across RF in the steps bench. Fix (commit e30e554): the ring holds its
  own filter: MH, 2 units of 2/0.15 across RF, closed while a new input TAIL_HOLD is high (the
  logic's reset and BIAS_WAIT, 512 REF cycles), and every deck that starts the ring (`osc`,
  `osc_div`, `phases`) sets O0P and O0N 5 mV apart by `.ic` near their balanced level and drives
  TAIL_HOLD through a kit inverter. The ring runs 0.3-0.9 ns after t = 0 at every band and corner
  (startup_max_ns 0.61, 0.72, 0.48 at tt, ss_hot, ff_cold; 0.41-0.88 ns in `phases`).
- **A switch across RF does not settle the filter at once.** The start's kick lifts VBNF and IB_RING
  together by about 1.1 mV (its charge lands on the filter's 5.9 pF either way) and drains through
  MB1's diode, about 6 kOhm: 43, 56 and 36 ns with the hold at tt, ss_hot and ff_cold (scratch runs,
  band 3, VCTRL = 0.85 V), against 2 us without it. A hold of a few ns, like the steps bench's switch
  until 50 ns, leaves 0.3-1 mV. Fix: `osc` holds each band run for 150 ns; the first window opens
  5 ns later. While the hold is closed, V(VBNF) - V(IB_RING) reads only the switch's IR drop (about
  a quarter of VBNF's offset at tt), so the first estimates of charge injection, read against it,
  were wrong by up to 0.1 mV; VBNF is read against IB_RING after the opening.
- **A plain NMOS switch injects too much charge when it opens.** 1/0.15 alone moved VBNF by about
  -0.08 and -0.10 mV at tt and ff_cold and held at ss_hot in 234 ns; 4/0.15 alone about -0.4 mV at
  tt. Fix: MHD, a half-size dummy with source and drain on VBNF, driven by TAIL_HOLD's inverse:
  -0.014, -0.006 and -0.044 mV with the final sizes (scratch runs: hold opened at 300 ns, VBNF
  against IB_RING's value after the opening).
- **The switch's diffusions leaked through RF at ss_hot.** With MH's and MHD's bodies on VSS (at twice
  the final widths), VBNF sat 0.12 mV below IB_RING at ss_hot with the hold open (operating point), 2 uV at tt: junction leakage
  of the diffusions on VBNF. Fix: both bodies on IB_RING (an isolated p-well when drawn): the
  diffusions sit at zero bias, the offset is below 1e-5 uV at all three corners, and the lost body
  effect makes the switch faster at ss_hot.
- **The first window read IB_RING's recovery.** Opening the hold dips IB_RING by about 30 mV; it is
  back within 0.3 mV after 3 ns and 0.03 mV after 5 ns (ss_hot), so with the window 2 ns after the
  opening the first level's vkick read 0.15-0.40 mV at ss_hot (f unaffected: the tails sit on VBNF).
  Fix: the first window opens 5 ns after the hold (commit a09b0a0).
- **`osc` takes about four times as long.** The 150 ns hold in each of the 20 runs took the corners
  to 26, 21 and 37 minutes (tt, ss_hot, ff_cold, commit a09b0a0, beside other runs on a machine
  loaded 10-14 of 8 cores), and a tt run of the same commit was stopped by a SIGTERM from outside
  after 31 minutes. The bench's limit is now 60 minutes.
- **VCTRL's steps still kick the filter.** The first window after the hold reads V(VBNF) - V(IB_RING)
  of 0.017-0.025, 0.088-0.100 and -0.034..-0.018 mV (tt, ss_hot, ff_cold); the later levels read up to
  0.54, 0.65 and 0.52 mV, the tails' Cgd kick from the steps of VCTRL between levels (0.55 to
  1.15 V at tt), which decays with the filter's 2 us. The static tuning curve at the upper levels is
  therefore read up to 0.20-0.28 % fast. Not fixed: a settled curve needs the filter settled at each
  level (a hold around each step, or runs per level).
- **The band figures moved by what the settled filter explains.** Against the runs of commit d3ed56e
  (the kick pulse, no hold; the same machine), every window read 0.43-0.64 %, 0.29-0.43 % and
  0.55-0.89 % slower at tt, ss_hot and ff_cold, and V(VBNF) - V(IB_RING) fell by 1.33-1.40,
  1.23-1.29 and 1.42-1.53 mV. ∂f/∂V(VBNF), measured in scratch runs with VBNF started 1 mV off (band 3:
  0.32/0.38/0.44 %/mV at 0.55/0.85/1.15 V at tt, 0.24/0.28/0.31 at ss_hot, 0.39/0.46/0.55 at
  ff_cold), times the fall explains every window within 0.053, 0.046 and 0.071 % (rms 0.020,
  0.022 and 0.027 %).
- **New figures** (bench `osc`, commit a09b0a0, against commit d3ed56e): fmin 397.09, 359.37 and
  491.56 MHz (399.54, 360.88, 495.83); fmax 1077.97, 998.34 and 1279.86 MHz (1082.95, 1001.60,
  1288.16); overlap 56.62, 33.98 and 75.66 % (56.37, 33.34, 75.34); Kvco at the band nearest 800 MHz
  -270.3, -202.7 and -320.1 MHz/V (-269.7, -202.5, -319.1); vbnf_kick_max_mv 0.544, 0.653 and 0.517
  (1.928, 1.924, 2.027). `osc_div` at tt (commit e30e554): div_ok_fast and div_ok_slow 1, ring
  1249.4 and 369.89 MHz. `phases` at ss_hot, 3 samples (commit e30e554): it runs; spacing error
  22.6-34.1 ps, duty 47.2-54.0 %, as the 30-sample run before (W1 is open).
- **Attempt 3 on W1's ring part: pairs at L = 0.3, loads still low-Vt.** The pairs went from
  12/0.15 to 20/0.3 (nf = 4) and the loads from 20/0.35 to 23/0.4, lvt. Each tail grew from 24 + 16
  to 28 + 24 units (fixed + VCTRL part; the replica follows at a quarter), and the band bank's unit
  from 2.45 to 2.85 um square (about 13.5 to 18 fF). The architecture asks for standard-Vt loads at
  L >= 0.5. Scratch runs (the osc deck's ring, converters and bias at a held VCTRL, TAIL_HOLD high,
  band 0 at the low trip; the adopted row's frequencies are the osc bench's) show why they were
  not taken:

  | loads | pair | tail units | band 0, tt, MHz | band 0, ss_hot, MHz | swing at tt, V |
  |---|---|---|---|---|---|
  | lvt 20/0.35 (before) | 12/0.15 | 24 + 16 | 1079 | 998 | 0.66 |
  | pfet_01v8 40/0.5 | 16/0.3 | 24 + 16 | 398 | 396 | 1.26 |
  | pfet_01v8 60/0.5 | 24/0.3 | 24 + 16 | 324 | 334 | 1.21 |
  | lvt 40/0.5 | 16/0.3 | 24 + 16 | 657 | 616 | 0.72 |
  | lvt 28/0.5 | 20/0.3 | 30 + 24 | | 762 | |
  | lvt 23/0.4 (adopted) | 20/0.3 | 28 + 24 | 923 | 839 | 0.75 |

  The standard-Vt PMOS has a threshold near 1 V at these lengths, and a symmetric load swings by
  its threshold plus overdrive, so the swing doubles and VBP falls to about 0.5 V. The band bank
  cannot give that back: with its capacitors shrunk to 0.3 um the old ring ran only 7.6 % faster
  (1161 against 1079 MHz). The lvt loads at L = 0.5 miss the 800 MHz ceiling at ss_hot by 5 % with 6 mW spent.
  The pair's gain sets a floor on its width: 12/0.3 against 30/0.35 loads swung only 34 mV at ff,
  125 C, 1.71 V, band 15, and 6/0.3 barely oscillated at ss_hot. The loads' W/L is held near the
  old 57 and the pair's near 67, so every stage keeps the old ring's gain.
- **The band floor at ff, 125 C, 1.71 V.** The resistor corner moves IB_RING from 13 to 34 uA
  (constant-gm bias), so the bank must cover a wider ratio than the three sign-off corners need.
  The larger unit puts band 15 at 561.5 MHz there (759.7 before). The step stays under 9 % of f at
  the sign-off corners (8.94 % at ss_hot, the largest), and the least overlap is 39.5 %.
- **Figures** (bench `osc`, netlist of commit abafddc; commit 941c84f changes only the schematic's
  text): `signoff sim signoff/pll.toml osc --corner tt,ss_hot,ff_cold -j 3` and
  `signoff sim sweeps/crossings.toml osc --corner ff_hot_lowv,ss_hot_rclow,ff_cold_rchigh -j 3`.
  The old figures (commits a09b0a0 and c0c4444) are in parentheses.

  | corner | fmin, MHz | fmax, MHz | overlap, % | band at 800 MHz, Kvco MHz/V | ring power at 800 MHz, mW |
  |---|---|---|---|---|---|
  | tt | 312.1 (397.1) | 923.1 (1078.0) | 59.2 (56.6) | 1, -293.4 (-270.3) | 5.81 |
  | ss_hot | 287.1 (359.4) | 838.7 (998.3) | 39.5 (34.0) | 0, -216.5 (-202.7) | 5.40 |
  | ff_cold | 371.0 (491.6) | 1070.3 (1279.9) | 71.1 (75.7) | 3, -358.5 (-320.1) | 6.56 |
  | ff_hot_lowv | 561.5 (759.7) | 1204.8 (1552.0) | 41.5 (57.3) | 7, -156.4 | 7.88 |
  | ss_hot_rclow | 458.0 (590.6) | 1000.0 (1238.1) | 35.0 (32.2) | 3, -157.0 | 7.41 |
  | ff_cold_rchigh | 218.9 (286.5) | 862.3 (1011.8) | 65.7 (64.3) | 0, -396.0 | 4.76 |

  df/dVDD reads +391.5, +355.4 and +463.6 MHz/V at tt, ss_hot and ff_cold (W2 is still open). The
  largest band step at ff_cold_rchigh is 11.1 % of f, over the plan's 9 %, with 65.7 % overlap.
  The ceiling at ss_hot keeps 4.8 % over 800 MHz, so 800 MHz there sits in band 0 with 5 % to
  the low trip. The osc deck's first period guesses grew by a fifth for the slower band 0, and the
  phases bench starts its band search at band 0, nearest 800 MHz at ss_hot.
- **The ceiling at ss, -40 C, 1.71 V (ss_cold_lowv) misses.** With the bias start-up of the main
  branch (its xschem/bias_cgm.sch copied into this clone for the run and not committed), `signoff
  sim sweeps/crossings.toml osc --corner ss_cold_lowv -j 1` on the ring of commit 941c84f starts
  every band, with IB_RING at 13.4 uA against 20.6 at ss_hot. Band 0 reads 605.6 MHz at the low
  trip, so no band reaches 800 MHz, and the upper levels of band 0 ran past their windows, so the
  run gives no figures. A scratch run of the old ring there (as above, band 0 at the low trip)
  reads 664.6 MHz, also short, so the break lies in the bias current and the cold slow lvt
  threshold as much as in this change. Not mended: the ring needs a third more frequency at this
  crossing, from more ring current (the bias) or a larger VCTRL share.
- **The ring's share of one phase path's spread** (`make mismatch-path CORNER=ss_hot` on the
  netlist of commit 941c84f, benches/mismatch_path.py with three workers). The ring rows of the
  contribution table follow, the old ones (commit c0c4444) in parentheses.

  | device | model | W/L x m | sigma Vt, mV | delay, ps | duty, % |
  |---|---|---|---|---|---|
  | XM06 | pfet_01v8_lvt | 23/0.4 x 1 | 3.59 (4.12) | +0.44 (+0.59) | -0.065 (-0.091) |
  | XM04 | pfet_01v8_lvt | 23/0.4 x 1 | 3.59 (4.12) | -0.37 (-0.57) | +0.077 (+0.106) |
  | XM01 | nfet_01v8 | 20/0.3 x 1 | 1.63 (3.60) | +0.21 (+0.56) | -0.034 (-0.090) |
  | XM05 | pfet_01v8_lvt | 23/0.4 x 1 | 3.59 (4.12) | +0.20 (+0.28) | -0.025 (-0.036) |
  | XM02 | nfet_01v8 | 20/0.3 x 1 | 1.63 (3.60) | -0.20 (-0.53) | +0.033 (+0.089) |
  | XM03 | pfet_01v8_lvt | 23/0.4 x 1 | 3.59 (4.12) | -0.11 (-0.18) | +0.032 (+0.046) |
  | XM08 | nfet_01v8 | 1/0.5 x 24 | 1.46 (1.79) | +0.05 (+0.07) | -0.004 (-0.004) |
  | XM07 | nfet_01v8 | 2/1 x 28 | 0.53 (0.57) | +0.03 (+0.06) | -0.003 (-0.004) |
  | root sum of squares | | | | 0.69 (1.18) | 0.12 (0.20) |

  The stage now holds 0.69 ps of the path's sigma, at the architecture's 0.7. The loads, still
  low-Vt, hold 0.62 ps of it and the pair 0.29. The whole path reads 10.98 ps (11.48 before), nearly
  all of it in this branch's old converter, which the converter's redesign replaces.
- **Swing at 800 MHz.** Scratch runs as above, with VCTRL set for 800 MHz in the band the loop
  takes, give the ring node levels below for the converter. Both sides of a stage read the same
  levels within 1 mV.

  | corner | band, VCTRL | f, MHz | bottom, V | top, V | swing a side, V | VBP, V |
  |---|---|---|---|---|---|---|
  | tt | 1, 0.779 V | 801.0 | 1.001 | 1.759 | 0.758 | 0.959 |
  | ss_hot | 0, 0.741 V | 800.8 | 0.929 | 1.662 | 0.733 | 0.875 |
- **The loop on the new bands** (bench `model`, `signoff sim signoff/pll.toml model --corner tt`
  on commit 941c84f, then `--corner ss_hot,ff_cold`, with the band guess refitted in
  benches/bands.py). The trim sets Icp from the measured Kvco, so the loop's figures hold. Each
  cell gives the band, the bandwidth in kHz, the phase margin in degrees and the jitter estimate in
  ps.

  | corner | N = 24 | N = 28 | N = 32 |
  |---|---|---|---|
  | tt | 5, 816.7, 63.3, 20.9 | 2, 783.3, 63.5, 20.8 | 1, 810.3, 63.3, 20.4 |
  | ss_hot | 3, 781.8, 63.7, 16.2 | 1, 772.2, 63.8, 15.8 | 0, 808.2, 63.5, 16.4 |
  | ff_cold | 7, 797.0, 63.2, 25.6 | 5, 804.5, 63.2, 24.9 | 3, 820.8, 63.1, 24.1 |

  Bandwidth and phase margin stay met. The jitter estimate stays over its 15 ps limit as before
  (the pending row jitter; 16.5 to 25.6 ps in the CI run of commit 52b7f83).
- **Supply sensitivity, attempt 1: the filter's capacitors on VDD** (W2, commit 7c3ddfd). C1 and
  C2 moved onto VDD, the rail of the V-to-I device, and the `osc` bench steps VCTRL with VDD in its
  df/dVDD runs. The row supply_sensitivity (|df/dVDD| over |Kvco| of the band nearest 800 MHz, at
  most 0.1) is missed at every corner. The hand estimate before the change (0.078, 0.32, 0.106) was
  optimistic at tt and ff_cold. Figures from the schematic, `signoff sim signoff/pll.toml osc
  --corner C -j 1`, run folders /work/h-sup-run/a1_tt, a1_ss_hot and a1_ff_cold:

  | corner | band, Kvco MHz/V | df/dVDD, MHz/V | supply_ratio | fmin, MHz | fmax, MHz | overlap, % | ring power, mW |
  |---|---|---|---|---|---|---|---|
  | tt | 1, -291.3 | +41.2 | 0.1415 | 295.04 | 994.69 | 46.76 | 5.242 |
  | ss_hot | 1, -202.5 | +52.9 | 0.2612 | 270.93 | 900.09 | 22.51 | 5.588 |
  | ff_cold | 3, -346.7 | +70.1 | 0.2022 | 352.82 | 1152.52 | 61.85 | 6.263 |

  Cause, from scratch operating points and short transients of the `osc` deck at ss_hot (band 1,
  VCTRL and VDD stepped together by 10 mV): the ring's current moves about 35 %/V (24 %/V averaged
  over the oscillation) while the V-to-I current holds. The tail node sits at about 0.35-0.37 V in
  the balanced state and follows VDD at 0.7 V/V, and M07 (2/1) needs a Vdsat of 0.31 V, so the
  fixed tail sits at the triode edge (gds 0.27 mS against 0.036 mS for M08). IB_RING adds about
  5 %/V, worth about 16 MHz/V through df/dIB_RING (15.8 MHz/µA).
- **Supply sensitivity, attempt 2: the fixed tail out of triode.** M07-M37, MR4 and MB1 went from
  2/1 to 8/1 (same units, four times the W/L), so M07's Vdsat falls to about 0.17 V at ss_hot and
  its gds to 0.08 mS (scratch operating point). Longer units at the old W/L were tried first in the
  same scratch runs: M07 at 4/2 and M08, MDV and MR5 at 3/1.5 moved the ring current 30 %/V against
  35, since a longer device keeps its Vdsat, and M08 at 2/1 cut its gds by only 14 % for four times
  the load on VBNV, so M08, MDV and MR5 stay at 1/0.5. The gate load on VBNF grows to about 22 pF
  (the RF pole near 18 kHz, estimate) and the start's kick reads somewhat higher. Figures from the
  schematic, run folders /work/h-sup-run/a2_tt, a2_ss_hot and a2_ff_cold (netlist of this change,
  on commit 7c3ddfd):

  | corner | band, Kvco MHz/V | df/dVDD, MHz/V | supply_ratio | fmin, MHz | fmax, MHz | overlap, % | ring power, mW |
  |---|---|---|---|---|---|---|---|
  | tt | 2, -258.4 | +38.5 | 0.1489 | 318.78 | 998.34 | 51.81 | 5.899 |
  | ss_hot | 1, -194.2 | +39.7 | 0.2046 | 290.64 | 902.80 | 28.17 | 5.603 |
  | ff_cold | 4, -314.9 | +69.8 | 0.2216 | 382.85 | 1172.33 | 65.42 | 6.503 |

  The bands stay met and move up by 2-8 %, since the wider mirror copies IB_RING more fully (the
  largest step falls to 8.7, 9.1 and 7.9 %). ss_hot gains a quarter; tt and ff_cold barely move,
  and their ratios read higher because the band nearest 800 MHz changed (Kvco is lower in the
  slower band). vbnf_open_max_mv reads 0.28, 0.46 and 0.16 mV (0.15, 0.37 and 0.07 before). Not
  enough: a scratch transient at ss_hot with IB_RING from an ideal source gave 22.0 MHz/V against
  42.3 with the bias, so the bias's share is now half.
- **Supply sensitivity, attempt 3: a cascode on the bias core** (with attempt 2). PB follows VDD,
  and so did the drain of MN2, the degenerated side of the constant-gm core, whose loop multiplies
  that device's output conductance: the core current, and every output of bias_cgm, moved about
  5 %/V at ss_hot. MN2C (8 x 4/1) now holds MN2's drain, its gate at NC from a 1/4 diode
  fed by one more PMOS unit (MOC, MOCC). NC sits at 1.05, 0.99 and 0.95 V and MN2's drain at 0.40,
  0.32 and 0.26 V at ss_hot, tt and ff_cold, and IB_RING moves about 0.3 %/V (scratch operating
  points). The core current falls about 2 % with MN2's lower drain voltage (IB_RING 19.64 µA at tt
  against 20.04).
  Figures from the schematic, run folders /work/h-sup-run/a3_tt, a3_ss_hot and a3_ff_cold (netlist
  of this change on attempt 2):

  | corner | band, Kvco MHz/V | df/dVDD, MHz/V | supply_ratio | fmin, MHz | fmax, MHz | overlap, % | ring power, mW |
  |---|---|---|---|---|---|---|---|
  | tt | 2, -260.4 | +19.9 | 0.0763 | 315.03 | 990.43 | 52.46 | 5.903 |
  | ss_hot | 1, -195.6 | +17.7 | 0.0903 | 288.41 | 898.47 | 28.96 | 5.606 |
  | ff_cold | 4, -318.7 | +51.2 | 0.1606 | 376.13 | 1159.64 | 66.47 | 6.511 |

  The row is met at tt and ss_hot and still missed at ff_cold, where attempt 2 had moved nothing
  either: there the 2/1 tail was already out of triode (node 0.44 V, Vdsat 0.19 V in attempt 1's
  operating point), and the remaining 51 MHz/V has not been traced (candidates: the tails' output
  conductance at L = 1 and 0.5, and the ring's and converters' capacitance against VDD). Scratch
  transients at ff_cold (band 4, this netlist) read 54.9 MHz/V with the ring current moving
  11 %/V; M08, MDV and MR5 at 2/1 gave 54.4 MHz/V and M07, MR4 and MB1 at 16/2 gave 79 MHz/V, so
  neither tail device's length is the lever there.
  The bands stay met at all three corners. The `bias` bench at tt on this netlist (run folder
  /work/h-sup-run/a3_bias_tt) starts (startup_ok 1, 78.4 µs) and gives IB_CP 9.818 µA, IB_RING
  19.637 µA and the monitor's trips at 0.6003/0.6220 and 1.1016/1.0789 V. The `bias`, `cp` and
  loop benches at ss_hot and ff_cold were not run on it.

## Integration

- **The analog top joined the non-overlap clocks to the phase outputs.** What: spice/pll.spice named
  the noc's clocks ph1, ph2, which SPICE, being case-blind, joined to the ports PH1, PH2 (found while
  wiring the behavioural loop to the top). Fix: the clocks are phi1 ... phi2eb inside `pll`; no inner
  net reuses a port's name.
- **The lock bench's band measurement read ~4 % above the loop's own frequency** (band 3 at tt: 810 MHz
  from the 6th-14th rising edges, 7-17 ns into the run; the loop's pre-run showed FB every 41.08 ns,
  779 MHz, 40-80 ns in). Cause: the window sat inside the ring's start-up (up to 14 ns, bench `osc`).
  Fix: the window starts at 30 ns.
- **A band deck failed with "Timestep too small; initial timepoint"** on its first of two analyses, and
  a symmetric ring on the sparse solver sat on its balanced DC point for the whole run. Cause: the
  operating point with stage 0 forced unbalanced by `.ic`; a perfectly balanced ring starts only from
  round-off. Fix: the bench starts the ring with a 0.3 ns current pulse into O0P at t = 0 (bench only)
  and, with several analyses in one deck, `rshunt=1e12` (see the ring's note).
- **The whole transistor loop ran at ~1.7 s per simulated ns at tt** (20 ns test of 6,464 equations,
  ~1,250 BSIM4 devices: 4.7 Newton iterations a time point, device load 70 % of the time). Cause: the
  device evaluations. Fix, in part: KLU (~15 %). Device bypass made it ~1.0 s/ns but was dropped
  (below: it moved the ring 4.5 % slow), so the loop runs at 1.3-2.3 s/ns. Larger steps did not
  help: two thirds of the steps are set by the local error, not by the 25 ps limit. Not fixed.
- **The datasheet let a user assume that one calibration holds lock over temperature.** Section
  4 said only that a window trip steps the band and trims again. Cause: the band and pump code
  are held from calibration while the bands move with temperature, so a change of temperature
  after calibration can leave no lock point inside the window in the held band. The window
  monitor then trips and LOCKED stays low through the band step, the trim and the relock. This
  was found outside the project's runs and not run here, and the specification asks no lock
  through a temperature change. Fix: datasheet section 4 states it. The design is unchanged.

## Bring-up of the loop: blocks swapped to transistors one at a time

`benches/loop_swap.py` runs the behavioural loop (`benches/loop_behav.sp`, N = 32 from VC_MID) with
the named blocks swapped for their transistor netlists, at tt. Each row adds blocks to the one above;
lock_us is the first of the 32 REF edges under 50 ps.

| run | transistor blocks | result |
|---|---|---|
| behavioural | none | locked, lock_us 3.51, 120 s (`tests/behav_loop.sh`) |
| s1 | bias_cgm, vc_ref, vc_mon | locked, lock_us 3.63, 711 s |
| s2 | + noc | locked, lock_us 3.87, 1079 s |
| s3 | + pfd | locked, lock_us 4.07, 1332 s |
| s4 | + cp | locked, lock_us 3.39, 1726 s |
| s5 | + sc_filter | locked, lock_us 3.35, 1815 s |
| d2 | tspc_div4 alone | locked, lock_us 2.59, 212 s |
| d1 | tspc_div4, div678 alone | locked, lock_us 3.03, 791 s |
| s6 | s5 + tspc_div4, div678 | **aborted** at 87.5 ns, "timestep too small" (named node: the VC_FORCE source); run twice, the same |
| lock | all blocks, ring included | the bench `lock` (benches/run.py); see doc/design_review.rst, R10 |

- **s6 aborts** where s5 and d1 each run. Cause: not found; the mix of behavioural converters (soft
  tanh edges) feeding the transistor divider alongside the transistor filter is a combination that
  only this bring-up deck has. Not fixed: the all-transistor loop (`lock`) does not contain it.
- **The first whole transistor loop ran away**: VCTRL fell from 0.85 to 0.26 V in 1.5 us while FB slowed
  from 761 to 659 MHz (as ring/32) and the phase error slipped cycles. Cause: the transient's initial
  solution was false (IB_RING at 1.44 V instead of 0.87 V, VCM at 0.40 V, 334 mA from VDD); it came
  from `.ic` on VCTRL and VC1 together with `.options bypass=1` (an `op` of the same deck, and the
  transient without either of the two, gave the right point). The ring's bias then relaxed over
  microseconds and its frequency fell whatever VCTRL did. Fix: no `.ic` in the loop deck; VC_FORCE = 1
  at t = 0 already holds VCTRL and VC1 at VCM in the operating point.
- **Device bypass moved the whole loop's ring 4.5 % slow.** What: in PRECHARGE the loop's ring ran at
  758.7 MHz (band 3, tt, DIVCLK over 60-90 ns) against 803.8 MHz in the band deck. Cause: with
  `bypass=1` ngspice skips device evaluations whose terminals moved little; in the 6,464-equation
  loop that error reached 4.5 %, and 25 ps against 10 ps steps moved the ring another ~1-2 %. Without
  bypass and with the same 25 ps limit in both decks: 794.7 MHz (band deck) and 794.3 MHz (loop).
  Fix: no bypass (KLU only), the same step limit in the band and loop decks.
- **In the CI run the lock bench hit its 60-minute limit at tt and ff_cold** (tt at 2.0 us of its
  2.5 us span, ff_cold before its first checkpoint at 1.5 us; ss_hot ran the whole span in 53
  minutes). Cause: the loop deck costs 1.3-2.3 s of CPU per simulated ns, most at ff_cold, with the
  corners, `osc`, the own benches and the behavioural loop sharing eight cores. Not fixed: the
  figures stood in signoff/pending (R10); the span needed for lock does not fit
  CI's 75 minutes at any span that would.

## Lock bench by two runs (bench `lock`)

- **The whole transistor loop could not show lock in CI** (the entry above). Fix: the two runs of
  the specification's lock definition. The settling run keeps every block in transistors except
  the ring and dividers, which become one phase integrator fitted to the band's f(VCTRL) measured
  in the same bench; at tt it costs 13.7 minutes of CPU for 14.1 us (about 0.06 s per ns against
  1.3-2.3 s for the whole loop). The transistor run covers 14 REF cycles in 6-8 minutes.
- **The transistor run's phase error grew from 181 to 252 ps** over its 14 cycles while VCTRL moved
  the right way (tt, first run of the bench). Cause: the band was fitted on a ring with nothing on
  DIVCLK and no lane loads; loaded by the divider and the lane trunks the ring ran 0.57 MHz
  (0.07 %) slower at the same VCTRL (scratch pair of band decks, band 3, 0.8809 V: 800.09 against
  799.52 MHz), which adds about 28 ps a cycle, more than the loop's proportional path takes back
  at that error. Fix: the band search and the fit run on the loaded ring (`bands.band_deck`,
  loaded), so the settling run's VCTRL is the loaded ring's lock point; the next run's error fell
  from 273 to 76 ps against a static offset of -25 ps.
- **The first judged edge missed its aim by 74 ps** (181 against 255 ps). Cause: the pre-run that
  finds FB's edges had REF starting 30 ns earlier than the run itself, so the switched capacitor
  moved VCTRL differently before the close. Fix: a second pre-run of the run's own deck up to the
  first judged edge; REF is moved by what that edge missed. The aim is now met within 4 ps (tt and
  ss_hot).
- **A deck run by hand gave the ring 1.7 % slow** (band 3 at VC_MID: 794.8 against 808.7 MHz).
  Cause: signoff's runs read a .spiceinit with `set ngbehavior=hsa`; the hand run had none. Fix:
  scratch decks copy the run folder's .spiceinit (noted for the lead in signoff/pending).
- **Lock detection rose 2.4 us after the loop had settled** (tt: settled 4.93 us after the close,
  LOCKED at 12.66 us). Cause: the detector's first window after reset holds the windows' start-up,
  so lock needs five window ends of 64 REF cycles. Not a fault: the settling run's span (14.1 us)
  covers it at every corner.
- **The settling run's static offset was read while the tail still moved** (first cut of the
  settled test: the mean of the first window of 32 edges within ±25 ps). Cause: the switched
  capacitor's zero leaves a slow tail, so the first window that passes can still drift by tens of
  ps, and the transistor run then aimed 300 ps from a stale offset. Fix: the offset is the mean of
  the last 32 edges of the settling run, once the settled test has passed.
- **The lock bench stopped when the loop model lost its pump rule** (merge of model/pll.py, which
  dropped the first-cut icp_code). Cause: the lock bench called the model's rule for the pump code.
  Fix: `lock_bench.pump_code` keeps the first-cut rule (current proportional to N/|Kvco|) as the
  bench's own stand-in for the trim, and the bench says so in a note.
- **The whole transistor loop from its precharged start** (`make lock-long`, tt, run once on the
  schematics of commit 6497d77 with the bench of commit b8fdf37, before the wire loads): the close
  came 16.2 ns from FB, the loop settled 5.17 us after the close (32 edges within ±25 ps, their
  mean +79.4 ps) and drew 14.66 mW over the next 0.5 us; the error was +31.9 ps at the end of the
  8.12 us span, so the tail was still moving. 1.58 hours of CPU (0.70 s per simulated ns). Not a
  failure; recorded because it is the run the two-run bench stands in for.

## Phases at the lanes (bench `phases`)

- **The first draft of the bench fed IB_RING from an ideal 20 uA source and started the ring with a
  current pulse into O0P.** Fix: bias_cgm feeds IB_RING as in the PLL, with its other outputs into
  diode loads, and the ring starts alone from its DC point on the sample's own mismatch (O0P - O0N
  reaches 0.2 V 5.5-6.6 ns into each run at ss_hot). DIVCLK drives tspc_div4 as in the PLL.
- **The draft's tuning loop lost its measures.** Cause: `meas` results belong to the transient's plot,
  which `destroy all` empties at the end of each try. Fix: they are kept as variables across it.
- **Runs stopped on "timestep too small" at their very end** (ss_hot: sample 1 with trap at
  31.55 ns, then samples 17 and 18 of 30 with Gear at 32.13 and 31.81 ns, 3e-24 s steps). Cause: the
  measuring run's stop, tstart + 26 ns, fell a hair past the last step. Fix: the stop is rounded up
  to a whole ns; samples 17 and 18 then ran. The 30-sample figures of commit 682f1af were made with
  Gear; sample 1 with trap at 2 ps steps agreed with Gear within 0.01 ps of spacing error. The bench
  later moved to trap, at 5 ps steps for the measuring run and 10 ps for the tuning runs, to halve
  its CPU time.

- **Spacing and duty miss their rows by far** (bench `phases`, ss_hot, 30 samples, schematics of
  commit 682f1af; samples 17 and 18 rerun alone with the stop fix, the rest from the signoff run).
  The worst pair's error at the lanes is 29.2 ps mean, 9.6 ps sigma, 58.0 ps mean + 3 sigma against 8;
  the lowest duty 47.4 % mean, 43.6 % mean - 3 sigma against 47; the highest 52.7 % mean, 56.0 %
  mean + 3 sigma against 53. The ring's own crossings alone give 4.0 ps mean, 8.7 ps mean + 3 sigma.
  Cause: the converter and drivers (design review, V1). Not fixed.
- **Larger converter devices barely help** (one redesign step of V1, screened on bench `pbuf`, ss_hot,
  30 samples, scratch copies of the schematics; sigma of one path's delay and the duty's range).
  The table gives each variant against the landed path.

| variant | delay sigma (ps) | duty (%) | power a path (mW) | input (fF) |
|---|---|---|---|---|
| landed | 10.8 | 46.2-52.2 | 0.87-0.90 | 22.4-23.0 |
| second stage and its inverters 2-3x in parallel | 11.7 | 45.1-51.5 | 1.09-1.14 | 21.9-22.5 |
| the same and the driver's first inverter 2x | 11.7 | 44.2-50.6 | 1.14-1.18 | 21.9-22.5 |
| first-stage loads and bleeders 2x | 18.5 | 42.5-52.5 | 0.85-0.87 | 21.4-21.8 |
| whole first stage 2x (pair, loads, bleeders, tail) | 9.1 | 47.2-52.3 | 0.98-1.01 | 43.7-44.7 |

  Only the whole first stage at twice its size lowers the sigma, by 16 %, at twice the current and
  twice the ring's load. Sizing alone comes nowhere near R9's 1.25 ps: even if the first stage held
  all of the mismatch, 1/sqrt(area) would need about 75 times its area. Not adopted; V1's other
  steps (complementary outputs from one converter, a fast decision node, a phase-averaging network)
  remain.
- **Attempt 2: each ring node AC-coupled into an inverter held at its own trip point (W1).** One
  converter now serves a ring stage's pair and gives PHk and PH(k+4) (ports `INP INN OUTP OUTN`).
  Each input passes a 10 x 10 um MIM capacitor (about 200 fF, bottom plate on the ring node) into
  an inverter of nfet 8/0.15 and pfet 16/0.15, whose output feeds its input back through 20 um of
  xhigh_po 0.35 (147 kOhm at tt, 169 kOhm at ss_hot). The two inverters' outputs are tied by
  cross-coupled inverters of nfet 0.5/0.15 and pfet 1/0.15, and each drives an output inverter
  of nfet 3/0.15 and pfet 6/0.15 into an unchanged `pbuf_drv`. The converter's own threshold
  offset sets its bias point as well as its decision level, so it drops out of the edge timing;
  what spreads is the drive strength of the inverters. The `vco` level has four phase pairs, the
  DIVCLK converter on O0 and a dummy converter on each of O1 to O3, so each ring node drives two
  converter inputs of about 30 fF (three of 22.6 fF before). Bench `pbuf` feeds two drivers and two
  lane trunks from one converter and prints delay and duty of both paths and the power of one.
  With no ring swing the input inverters rest at their trip point, and a converter with its two
  drivers drew 0.78 mA at tt in a scratch run (the drivers' outputs at a rail).
  Scratch screening at ss_hot (30 samples, scratch netlists) picked the sizes: input inverters at
  2/4 gave 3.4 ps sigma of delay, at 4/8 1.7 ps and at 8/16 1.15 ps; output inverters at 2/4, 3/6
  and 4/8 gave 1.15, 1.05 and 1.05 ps; cross-coupled inverters twice as strong raised the sigma
  from 1.7 to 2.0 ps, and a first driver inverter twice as wide did not lower it.
- **A 0.9 MOhm self-bias resistor left the converters unsettled in bench `phases`.** The first
  `phases` run of attempt 2 (ss_hot, the schematic of commit f69b5ce but with 150 um resistors,
  the bench's old start, stopped after six samples) gave spacing errors of 62 to 669 ps and duties of
  32.0 to 67.7 %. Cause: two effects, both seen in a scratch copy of sample 1's deck. The bench's
  operating point, with `.ic` on stage 0 alone, puts the later stages off balance (O3P and O3N
  0.2 V apart), and the coupling capacitors hold that offset after the ring runs. While the
  inverter switches, its bias loop has a gain of only about 2 (duty against input level), so the
  0.9 MOhm resistor settles with a time constant of about 75 ns (estimated), far past the bench's
  7 to 27 ns window. Fix: the bench starts every stage balanced (`.ic` on O1 to O3 at the level of
  O0), and the resistor is 20 um (about 12 ns, estimated). In the scratch deck with the balanced start and 16 um
  resistors, the sample's spacing error was 4.4 ps from the first cycles on, while the ring's
  common-mode step still moved PH0's duty from 52.2 to 50.4 % over 35 ns; with the old start it
  was 76 ps at 3 ns and 6.6 ps at 38 ns.
- **Attempt 2 meets R9 on one output and the duty rows, not the spacing row.** The figures below
  come from `signoff sim signoff/pll.toml BENCH --corner X` on the schematic of commit f69b5ce
  (pbuf and phases at ss_hot with `--samples 30`; mean and sample sigma of the runs' figures).
  PH is the path in phase with INP and PHC its complement.

| figure | ss_hot | tt | ff_cold |
|---|---|---|---|
| pbuf delay, PH / PHC, ps | 272.1 / 267.4 | 225.2 / 219.5 | 169.3 / 163.5 |
| pbuf sigma of delay, PH / PHC, ps | 1.04 / 1.40 | | |
| pbuf duty, PH / PHC, % | 50.23-50.65 / 50.98-51.43 | 50.54 / 51.37 | 50.70 / 51.48 |
| pbuf power a path, mW | 0.766-0.772 | 0.844 | 1.054 |
| pbuf cin a pin, fF | 29.7-29.9 | 29.5 | 28.9 |
| phases spacing error, mean / sigma / mean + 3 sigma, ps | 4.50 / 1.71 / 9.62 | | |
| the ring's own crossings, the same, ps | 4.59 / 1.77 / 9.91 | | |
| phases lowest duty, mean / mean - 3 sigma, % | 51.10 / 50.50 | | |
| phases highest duty, mean / mean + 3 sigma, % | 51.68 / 52.30 | | |

  Against attempt 1 (10.8 ps sigma of delay; spacing 48.2 ps and duty 44.0 / 56.4 % at mean and
  3 sigma in the CI run of commit 52b7f83) the converter no longer sets the spacing: the lanes'
  error now tracks the ring's own crossings, whose 9.9 ps mean + 3 sigma alone misses the 8 ps
  row. The PHC path's 1.40 ps sigma is over R9's 1.25 ps although the converter is symmetric. Its
  mean delay is 4.7 ps shorter and its duty 0.7 % higher, most likely because the sines start at
  their mean and the coupling has not settled by the bench's 10 ns (not checked by a longer run).
  The ring's swing moves little. With the sources at 0.5 and 0.9 V a side (`--at sw=0.5,0.9`,
  ss_hot, 30 samples) the delay is 289 and 261 ps, the sigma 1.17 / 1.55 and 0.98 / 1.29 ps,
  the duty within 0.2 % of the 0.7 V figures.
- **The converter's lighter load moved the ring's bands 12-14 % up** (bench `osc` at tt, commit
  f69b5ce against commit 9f20e14). Band 3 at VC_MID runs at 903.9 MHz against 805.8, the floor
  and ceiling are 429.0 and 1225.0 MHz against 397.1 and 1077.6, the overlap 49.7 % against
  56.8 %, and 800 MHz falls in band 5 (Kvco -243.9 MHz/V) in place of band 3 (-269.5). The rows
  band_floor, band_ceiling and band_overlap still hold, and `osc_div` at tt counts right at both
  ends (div_ok_fast and div_ok_slow 1, ring at 1398.2 and 401.3 MHz). Cause: each ring node
  drives two converter inputs of 29.9 fF where it drove three of 22.6 fF. A scratch copy of the
  phases deck (ss_hot, band 3, VCTRL 0.682 V) ran at 852.8 MHz and at 761.6 MHz with 20 fF more
  on every ring node, so about 10 fF more a converter input (about 40 fF) restores the old bands.
  The screening variant with MIM 12 x 12 um and input inverters 10/0.15 and 20/0.15 gave
  40.5 fF and 1.07 / 1.43 ps sigma of delay (against 1.05 / 1.38 ps for the adopted sizes in the
  same screening). Not done in this attempt.

## Logic against the model

- **The logic trimmed to another count target than the model** (design review, W4). `icp_trim` and
  the logic's bench used 215 counts, `model/pll.py` and the model bench 235, so the bandwidth row was
  judged on a pump about 9 % stronger than the logic sets; 235 typed into the RTL by hand made two
  logic scenarios miss (lock_n28_tt: code 45 against 40.8 for 800 kHz; search_trim_ss_hot: 60
  against 54.4; `bash tb/run_logic.sh`, scratch edit). Cause: 215 was typed in from the
  continuous-time formula on the first-cut design point (C1 + C2 + Csc = 22.0 pF, Reff 58.4 kOhm),
  the model's came from the model bench's tt measurements (C2 with its parasitics), and the
  real-number tables and the bench's check still held the first-cut capacitors and timing. Fix
  (commits 8325726 and 6937a6b): the target is computed once, by `model/pll.py` (`dc_target_for`)
  from the tt measurements in `tests/cases/trim_tt.txt` (bench `model`, tt, N = 32, commit d3ed56e:
  C2 1.117 pF, α 0.448, C_trim 22.17 pF, 235.16 counts); `make trim-target` generates
  `rtl/icp_trim_target.svh`, which `icp_trim` and the bench include and the model reads back; the
  tables carry the model bench's capacitors and pump timing at each corner; the logic's bench replays
  every trim on the model's trim with the same counts. `signoff sim signoff/pll.toml logic` at
  commit 6937a6b: failures 0, scenarios 21, every code equal to the model's (45 at tt, 66-67 at
  ss_hot, 33-34 at ff_cold). Still apart: the model's first pass tests code 52 (`CODE_TEST`), the
  logic's 40 (CODE_SET's reset); the check replays the logic's.
- **The logic counted FB twice** (found reading the change after the CI run of commit a424f58).
  Cause: lock_detect held its own fb_count, released by the REF-domain reset, beside the top's,
  released on FB. Fix (commit 6375b93): lock_detect takes the top's count as an input and the lock
  bench's co-simulation top holds the counter. `bash tb/run_logic.sh`: lint clean, 0 failures in
  21 scenarios; `signoff sim signoff/pll.toml lock --corner tt`: locked = 1, LOCKED from the RTL
  12.66 us after the close, as before.
- **The watchdog's trip reached REF_D registers without a synchroniser** (the flow's constraints on
  the merge of branch h-flow, `flow/pll_logic.sdc`). The trip, clocked by ÷4, cleared the lock
  detector's registers through loop_closed and drove STATUS bit 6, and bit 5 through LOCKED, with
  only a quarter of the REF period as their bound. Cause: loop_closed was formed from the CP_EN
  and TRIM_SHORT ports, which take the trip at once so that it acts without REF, and STATUS read
  the trip itself. Fix (commit 6742b79): loop_closed comes from the sequencer's registered
  controls, the trip clears the lock decision through a reset synchroniser (lock_reset) that
  asserts at once, so LOCKED still falls without REF, and releases on REF_D, and STATUS bit 6 reads
  the sequencer's trip_pipe. The constraints bound the trip only into trip_pipe, lock_reset and the
  two ports. `bash tb/run_logic.sh`: lint clean, failures 0, scenarios 21, every printed line as
  before the change (hold-over 66.0 and 66.8 ns after the last REF edge). `signoff sim
  signoff/pll.toml flow`: setup 0.2603 ns, hold 0.0874 ns, DRC 0, LVS 0. OpenSTA on its
  6_final.odb with 6_final.spef finds the trip's paths ending only on those five endpoints, where
  the same query on the synthesised netlist before the change also found the lock detector's seven
  registers, LOCKED and reg_read_data[5] and [6].

- **The logic's code on the RNMs came one or two above model/pll.py's** (52 against 51 at tt,
  76 against 74 at ss_hot, N = 32; `signoff sim model` at nine corners and N on commit e0a0079).
  Cause: the models interpolate f(VCTRL) linearly between the table's fixed levels (0.55, 0.60,
  0.85, 1.10, 1.15 V), which over the trim's swing of 0.78-0.92 V reads the gain about 2 % under
  the fitted curve, so the counts' difference comes out smaller. Not mended: the model bench takes
  the logic's code, which is the code the chip would set on a gain read that way; bandwidth moved
  from 815.4 to 829.9 kHz at tt, N = 32, inside its row (doc/logic.md, section 6).

## Reference spur and steps (benches `spur`, `steps`)

- **At ff_cold, N = 24, the spur bench's locked run did not settle within 120 REF periods** (first
  ff_cold run of the bench). Cause: at ff_cold the phase error wanders in 30-60 ps steps and VC1
  stands 3.2-3.7 mV above VCTRL; the wander is sensitive to small numerical differences, so a
  plain ngspice run of the same deck parted from the bench's after edge 64. Fix: up to 160 periods
  to settle (commit bb01885), after which N = 24 settled in 5.28 us. The wander follows a numerical charge
  that moves with the time points ("The spur bench's locked runs settled up to 80 ps off", below).
- **The steps bench missed both rows at tt** (51.3 % for the phase step, 34.5 % for the frequency
  step, commit 938dadb). Cause: the whole transistor loop started from the settling run's VCTRL and
  VC1 was not settled at the step: a run with no step drifted from -15 to +267 ps over 40 edges.
  The drifting node is the ring's tail filter (XRF, about 0.46 MOhm, on XMCF, about 4.2 pF: 2 us).
  When the ring starts, the tails' gate capacitance kicks it about 1.3 mV above IB_RING, and it
  relaxes over microseconds: with the loop open and VCTRL held, FB's period grew from 39.996 to
  40.018 ns in 320 ns (tt, scratch run). Held to IB_RING by a bench switch until 60 ns, the same
  run kept its period within 40.151-40.157 ns. The band runs that the fit reads (55 ns) see the
  kicked filter, so the settled ring runs slower than the fit at the same VCTRL: by 3345, 2134 and
  4507 ppm at tt, ss_hot and ff_cold (bench `steps`, ring.try0_error_ppm). Fix, in the bench: a
  10 Ohm switch holds the filter to IB_RING until 50 ns, and VCTRL and VC1 move together (by
  -9.7, -8.1 and -10.8 mV) until the open ring runs at N fref within 30 ppm. The rows then read
  18.3 and 17.9 % at tt, 12.6 and 10.3 % at ss_hot, 11.5 and 26.8 % at ff_cold (`signoff sim
  signoff/pll.toml steps --corner tt,ss_hot,ff_cold`, the bench of commit 6a3f66c before its
  align step took the last ring run as its pre-run, the same deck). The frequency step at ff_cold
  still misses: the transistors' error ends at 621 ps against the model's 402 (pending).
- **The steps bench took 74 minutes and 99 CPU minutes at tt**, too long for CI at three corners
  (two whole-loop runs of 1.69 us at 1.55 s of CPU a ns, beside a settling run of 17.8 CPU minutes).
  Fix: the lane trunks lumped to a pi (129 fF, 45 Ohm, 26 fF; `benches/lane_lumped.spice`), which
  the bench compares with the trunk and its four lane inputs at each corner (driver delay within
  0.67-0.82 %, supply charge within 0.20-0.40 %: own rows lane_delay and lane_charge, 2 %
  allowed): about 20 % off the whole loop's cost (400 ns scratch runs at tt, 288 against 359 s).
  With a 9 us settling run in place of 14 us and 6 edges before the step in place of 10, a corner
  took 49.8-75.9 CPU minutes and 43-54 minutes beside the other two corners, so the bench runs in CI.
  A second run at ff_cold on commit 6a3f66c as committed (its pre-run shared) gave the same figures
  in 85.9 CPU minutes and 54 minutes: the machine's speed varies by about a fifth between runs.
- **The lane check measured each driver edge from the wrong input edge.** The steps bench timed
  PH's fall from MID's rise and PH's rise from MID's fall, by edge count; the driver is two
  inverters, so each PH edge follows MID's like edge, and the old figures divided each error by
  half a period plus the delay: the 0.67-0.82 % above were about a seventh of the true errors.
  With the converter of attempt 2 the counts no longer lined up, and the clean-clone CI run of
  commit 0bdadf6 stopped the steps bench at every corner ("a driver edge comes before its
  input"). Fix: each PH edge is timed from the first like MID edge before it (meas td), and the
  lane deck includes the converter and driver leaves, which the drawn vco no longer carries as
  cells. The lumped pi then missed by 3.3-3.9 % (rise) and 4.3-5.7 % (fall) at the three corners;
  with most of its capacitance behind a larger resistor (95 fF, 250 Ohm, 60 fF, was 129 fF,
  45 Ohm, 26 fF) it reads -1.01, -0.69, -1.37 % (rise), +1.35, +1.28, +1.29 % (fall) and charge
  -0.43, -0.57, -0.52 % at tt, ss_hot and ff_cold (scratch decks of the bench's lane deck, run
  folder /work/scratch/lane, commit of this change). The lane inputs switch late, so the driver
  sees less of them at its own crossing than their charge tells.
- **At ff_cold, N = 24, the spur bench's -1 ns held run did not settle within 160 REF periods**
  (signoff sim spur at ff_cold, commit 2248276), so the bench exited and the row had no figure there,
  although the locked run had settled at -47.5 dBc. Cause: the ff_cold wander above. Fix: a held
  run that does not settle prints `settled = 0` for its prefix and its figures read at the end of
  its span, and the locked run alone gives the row: spur_dbc -47.5 dBc, the unsettled -1 ns run
  -32.5 dBc at a mean error of -1272 ps, its last 32 errors spread 67 ps (`signoff sim spur
  --corner ff_cold --at n=24`, the bench of commit 6a3f66c before the band search moved into
  lock_bench). The held runs settled once the spur decks ran at trtol 7 (below); the locked runs' wander stays open (v6-static-offset).
- **The steps bench at ff_cold stopped at its third ring run** (`signoff sim steps --corner ff_cold`
  on the band read-out of commit 3ecf4d5 before its log check was mended): the operating point of the
  whole loop from its .ic failed gmin stepping, met a singular matrix at vc_ref's divider node while
  stepping the sources, and was then found by ngspice's transient from zero supplies, after which the
  run went on normally; the benches' log check failed every singular-matrix line. Fix: such a line is
  not a failure when a later line reports the operating point found (`sim.failures`, with tests).

## Honest starts and the release (benches `lock`, `spur`, `steps`, `model`)

- **Band points read 0.33 % fast of the settled ring even with the tail filter held** (scratch
  deck of the loaded band 3 at tt, VC_MID, hold closed throughout, commit a5eaa6e): 807.3 MHz
  read over 16 periods from 6 ns, 805.5 from 50 ns, 804.7 from 150 ns and 370 ns; with the hold
  opened at 20 ns the ring still read 806.5 MHz at 370 ns. Cause: the ring's start kicks IB_RING
  itself, which recovers through the bias mirror in about 40 ns, and an open filter then keeps
  what it held. Fix: every band point runs with TAIL_HOLD high, as in BIAS_WAIT; the loop decks open the
  hold at 90 ns, and the open ring's rate in `steps` is read from 100 ns. Read from 100 ns, the
  band search and fit of `spur` at tt took 7.9 CPU minutes (`signoff sim spur --corner tt --at
  n=32`, commit a5eaa6e) against about 1.5 before, some 150 CPU minutes over the sign-off's 24
  loop-bench runs, so the points are read from 60 ns: about 0.07 % fast by the decay above,
  against 0.33 % from 6 ns. The rest of that bias stayed open (tail-filter-kick, since bounded in the review table's K1).
- **The model's trim started from code 52, the logic's from 40** (the registers' reset code), so
  the model bench's first pass was not the logic's. Fix: `pll.CODE_TEST` is 40, and a test reads
  the reset code from `rtl/pll_regs.sv`.
- **The spur bench's close could not be aimed by an initial phase once the dividers hold**: a
  held FB leaves the detector's UP set, so a close at the first FB edge would pump for a whole
  period. Fix: the bench releases the behavioural dividers one FB period before its aim, so the
  first FB edge clears the detector before CP_EN rises and the second meets the aim (tt, N = 32:
  locked spur -66.7 dBc settled after 1.76 us, +-1 ns held -40.8 and -39.6 dBc, same run).
- **The steps bench's settling run had not settled at its first checks** (3.2 us after the close
  and every 0.4 us after; still running at 5.7 us in `signoff sim steps --corner tt`, commit
  a5eaa6e, stopped by hand for the CI run): the drift bound of the lock criterion holds the run
  until the zero's tail is under 10 ps over 32 edges; the run then goes on to at most 9 us.

- **A band session's fit batch timed out after 1200 s** (`signoff sim steps --corner ff_cold`,
  commit 1f1d196, points read from 100 ns, beside a clean-clone CI run on the same 8 cores).
  Cause: four loaded-ring points of 120 ns each on a machine run at a load of about 10. Fix: the
  session's time-out for a batch is 3600 s; the points are read from 60 ns.

- **`osc` had not ended 61 minutes into the clean-clone CI run of commit 2fd7a7c** (150 ns hold in
  each of its 20 runs; signoff runs two jobs a core, so every run there goes at about half the
  speed of a run alone; the run was stopped by hand to change it). Fix: the hold is 90 ns, as the
  loop decks open it: the start's kick is then down to about 0.14, 0.22 and 0.09 mV at tt, ss_hot
  and ff_cold, 0.05-0.1 % of f by the ring's 0.24-0.55 %/mV (figures of the 150 ns notes above);
  the bench may take 90 minutes. The lock bench's second settling run ends at 7 us, since it needs
  no LOCKED from the RTL.

- **The phase step's settling error rose to 22.1 % at ff_cold** (13.2 % in the CI run of commit
  4295a0d; 20.3 % on trtol 14, `signoff sim steps --corner ff_cold` of commit f3fb280), while
  the frequency step fell from 29.2 to 6.5 % and tt and ss_hot read 7.7-7.9 %. The transistors'
  error peaks 54-62 ps past the model's 1 ns and ends 21-32 ps above it. Cause not found: the
  changes since include the pump's Miller capacitor, the honest starts, the release, a settling run
  stopped at its first held check (offset -20 ps, drift 5.6 ps at ff_cold) and an offset from all
  four pre-step edges. Fixed, in the end, by the fit on the lanes the step runs hold: fitted on
  the trunks, the open loop at the fit's lock point ran 787 ppm fast of N fref at ff_cold, and on
  the lumped lanes 88 ppm; settle_phase then read 14.65 % (transistor peak -970.7 against -1000
  ps, end 156.4 against 91.9 ps) and settle_freq 13.10 % (`signoff sim steps --corner ff_cold` of
  the changes in "CI" below; 74.0 CPU minutes, the step runs 26.7 and 26.3). In the clean-clone
  CI run of commit 7bdb080 the same figures came at ff_cold, with 2.22 and 16.28 % at tt and
  ss_hot (7.68 and 7.86 before): ss_hot's rose, its start error now -426 ppm against -22.
- **The lock bench's close error fell under the specification's 2 ns** (1.62, 2.09, 1.48 ns at tt,
  ss_hot, ff_cold, CI run here of commit 52b7f83). Cause: the dividers' release on REF_D puts FB's
  first edge one divider latency after REF_D. Not fixed (`signoff/pending`, lock-close-error).

- **The spur bench's locked runs settled up to 80 ps off the lock bench's offsets** (-5.5 to
  +76.5 ps over its nine runs in the CI run here of commit d36fb6c, against -2.6, 19.0 and 9.5 ps
  in the lock bench's settling runs), and its runs held at +-1 ns did not settle at ff_cold.
  Cause: numerical. The spur decks carry no XSPICE bridge, so ngspice ran them at the band
  decks' truncation tolerance of 14 with 100 ps steps, where the switched capacitor's charge is
  not kept to a fraction of a fC a period; the settling runs carry the logic's bridges, for which
  ngspice sets trtol to 1. The same locked deck (tt, N = 32, from that CI run) settled at +74.5 ps
  at trtol 14, +4.3 ps at 7 and -7.4 ps at 1 (scratch runs, 67713, 69169 and 94534 time points);
  its fref tone read -68.0, -67.8 and -61.1 dBc over the last 32 periods. Fix: the spur decks run
  at ngspice's own 7. `signoff sim spur --corner ff_cold --at n=32` (commit 6a19c85) then
  settled at -15.3 ps after 3.36 us with -51.5 dBc in 7.7 CPU minutes, and `make spur-held`
  (sweeps/spur_held.toml at three corners, same commit) settled every held run: -35.9 / -35.6,
  -35.5 / -35.1 and -33.8 / -36.2 dBc at +1 / -1 ns at tt, ss_hot and ff_cold, so R1 is met.
  The spur figure moves by about 7 dB between trtol 7 and 1 at tt, well inside the row. Not
  fixed by that, in the end: in the clean-clone CI run here of commit 9c4eb71 the nine locked
  runs at trtol 7 settled (by the lock criterion, 1.76-4 us after the close) at -122.7 to
  +86.8 ps, +86.8 at tt, N = 32 where the batch run of the earlier deck at trtol 7 read 0.1 ps at
  the same time after the close and 4.3 ps at its end. The bench runs in ngspice's pipe mode and
  stops every 8 periods to check, which moves the time points; the loop's offset follows a
  numerical charge of a fraction of a fC a period, so it moves with them. At trtol 1 (as the
  settling runs, which read -2.6 to 19.0 ps) the one deck tried settled at -7.4 ps. The bench itself at trtol 1 (`signoff sim spur` on a
  copy of commit dda843f with that option alone) settled at -29.2 ps at tt, N = 28 and at -13.8
  and -15.4 ps at tt and ff_cold, N = 32 (-68.1, +86.8 and -15.3 ps in the CI run at trtol 7),
  with -57.9, -62.8 and -52.2 dBc, its locked runs taking about 5 CPU minutes against 2. Not
  taken yet: the change needs a CI run (`signoff/pending`, v6-static-offset).

- **The hold flip-flop's state at time zero is not set by the loop decks.** In the power bench's
  copy of the lock bench's transistor deck (each block's supply through its own 0 V source, `make
  power`, commit c78f155) the operating point left the dfxtp_1 that retimes DIV_HOLD with HOLD
  high, so the dividers waited for REF_D and the transistor loop started 1.25 ns off its aim,
  which the pre-runs' alignment cannot take out. The lock, steps and spur decks start with HOLD
  low by the operating point alone. Fix in the power bench only (commit fd58495): HOLD starts low
  through an .ic on the cell's internal node, as the lock deck's own start has it. The loop decks
  force nothing; a change to them that flips the operating point would show as an off-aim start.

## Drawn oscillator (configuration `vco`, bench `vco`)

- **The first drawn cut ran at 0.65 of its schematic.** Bench `vco` (band 0 at the low trip) on
  Magic's netlist of commit add0d7e gave 643.1 MHz at tt and 593.8 MHz at ss_hot against 800
  (`signoff sim signoff/vco.toml vco`, run folders /work/scratch/sim/vco_tt and vco_ss). Cause,
  from scratch decks here (band 0, VCTRL at the trip, an ideal 20 µA into IB_RING, folder
  /work/scratch/qk): the schematic without wire loads ran at 1053.8 MHz at tt, and 50 and 100 fF
  more on every node gave 838.8 and 689.7 MHz, so a node holds about 195 fF of its own and the
  drawing added about 118 fF of equivalent load. The extraction put 108-115 fF on each ring node:
  about 55 fF on the ring bus (eight m3 tracks 182 µm long at 1 µm pitch, each node beside its own
  complement, 14.5 fF between them, which the antiphase doubles), two converters a node (the
  schematic's divider and dummy converters cost 26 fF of equivalent load each: 1219 MHz without
  them), and 3.0 fF from each converter's input MIM plate to the inverter's output BP lying under
  it, which the inverter's gain multiplies.
  Fix: the divider and dummy converters are gone; DIVCLK is taken from PH0's converter output
  through a small tap inverter, and every converter output carries the same tap. The ring bus
  holds only the eight stage inputs, its tracks alternate P and N by stage (neighbours 45° apart),
  at 1.6 µm pitch and 154 µm each; the converter is redrawn 46 µm wide with its MIMs beside the
  devices (INP to BP now 0.03 fF) and sits on the node trunks. Ring nodes now hold 76-79 fF, and
  the scratch decks gave 894.4 MHz at tt and 801.9 MHz at ss_hot, no margin.
- **The ring's current raised by a quarter for the band ceiling.** bias_cgm gives IB_RING 25 µA
  (5 units, was 4), so the fixed tails carry 0.7 mA and the replica follows at a quarter. Scratch
  decks: 978.5 MHz at tt (ring 4.23 mA, 7.6 mW) and 873.1 MHz at ss_hot; bench `vco` at ss_hot
  876.3 MHz (run folder /work/scratch/sim/vco_ss3). The pump, filter and monitor currents are
  unchanged; the loop's figures are those of the CI run on this netlist.
- **The drawn ring's bands overlapped by 5.4 % at ss_hot.** Bench `osc` on the extracted vco with
  IB_RING at 25 µA (`signoff sim osc --corner ss_hot`, run folder /work/scratch/sim/osc_ss2) gave
  band ranges of 9.2-10.7 % of f between the trips and steps up to 9.2 % (band 3 to 4, where bit 2
  replaces bits 0 and 1), so bands 3 and 4 overlapped by 3.4 MHz against 62.8. Cause: the larger
  fixed tail left the VCTRL path a smaller share of the ring's current, so each band tunes less.
  Fix: RV at 3.6 µm (was 4.2, about 3.9 kΩ) raises the VCTRL path's current and Kvco: 13.0 %
  overlap, band_ceiling 893.1 MHz and band_floor 305.1 MHz at ss_hot (run folder
  /work/scratch/sim/osc_ss3). The same run read supply_ratio 0.3275 (65.2 MHz/V before the
  change, 0.4058), pending.
- **The osc bench's supply step ran to a false operating point.** At ss_hot, VDD + 10 mV, the
  operating point from the last run's state put V(VBNF) at 10.2 V and the ring at 10.7 mA, stuck,
  which voided the whole run (run folder /work/scratch/sim/osc_ss). Fix: a .nodeset of 0.7 V on
  VBNF in the osc and vco decks.
- **Magic's netlist simulated three times slower than the schematic.** It holds every finger as
  a transistor (821, of which 680 in parallel groups). `layout/merge_fingers.py` writes them as
  206 devices with m and mult set to the count, which keeps the kit's mismatch scaling, and with
  each group's junction areas summed on the right net: 978.447 against 978.454 MHz at tt, 18 s
  against 55 s (scratch decks). Both configurations simulate the merged netlist (make extract).
- **The divider check on the drawn ring ran out of its windows at ss_hot.** Bench `osc_div` sized
  its two runs for periods of 0.8 and 4.5 ns; on the extracted vco at ss_hot band 0 at VCTRL = 0
  runs at 964.8 MHz (1.04 ns), so FB's 4th rise came after the run's end, and the rows
  div_ok_fast and div_ok_slow had no figure (clean-clone CI run here of commit 1f28a06). Fix:
  windows for 1.3 and 6.5 ns periods. `signoff sim signoff/pll.toml osc_div` at the three corners
  then gave div_ok_fast = div_ok_slow = 1, the ring at 1125.6/310.2, 964.8/283.8 and
  1355.6/365.1 MHz (fast/slow) at tt, ss_hot and ff_cold (run folder /work/scratch/oscdiv_ss).
- **The ring bus ran out of the block.** The first window rule cut each track to its length from
  its left end, so five tracks reached up to 100 µm past the right edge (seen in the layout plot).
  Each window now holds both ends and stays within the block; area 25235 µm².

## Supply rejection by rail (bench `osc`, review Z3)

Two attempts were made on the schematics in this stop, one on each rail, in clones of commit
db0adeb; neither is drawn or taken, and both stand as branches of the repository
(`attempt/z3-ring-cascode`, `attempt/z3-conv-neutralize`). Every bench figure below is
`signoff sim signoff/pll.toml osc --schematic --corner C` (no wire loads, so bands are not
comparable with the drawn block's).

- **Where the ring's rail moves f.** Scratch decks of the schematic ring with its rails split
  by device group (tt, VCTRL 0.85 V, TAIL_HOLD high, +-10 mV, f over 30 cycles from the 15th)
  read +89.7 MHz/V on the whole ring rail (0.325 of |Kvco|; the bench 0.347 on the drawn
  block), and +116 at ss_hot. The loads alone gave +976 MHz/V and the replica alone -887, so
  the replica's tracking holds all but about a tenth; the V-to-I (+4.6) and the band switches
  (-4.2) are small. With the stage tails as ideal DC sources the rail read +17.4 MHz/V, and
  with only their drain junctions removed +53.4: about 80 % is the stage tails, about half of
  that their drain junction at T0 (which follows VDD at 0.83 V/V) and the rest T0's dips at each
  crossing reaching their triode edge. The tails' mean current moved only 0.94 %/V, so their DC
  output conductance, named by the review, is a small part.
- **The ring's rail: a cascode on every tail** (branch `attempt/z3-ring-cascode`,
  commits 4752ab8 and 4196b5d). MC0-MC3 (nfet_01v8_lvt) between each pair's T node and its
  tails, MRC on the replica's tail, VBC from one M07 unit at VBNF through a 1:1 PMOS mirror
  into a standard-Vt diode (the tails' drains at the threshold difference, 0.27-0.31 V at the
  three corners), and the pairs and MR1 in lvt to give the cascode headroom (T0 at ss_hot 0.416
  to 0.505 V). With 5/0.15 x 32 cascodes the ring's rail read 0.110, 0.561 and 0.089 at tt,
  ss_hot and ff_cold (whole 0.039, 0.351, 0.048; ceiling 1376.8, 1230.5, 1600.9 MHz; overlap
  54.1, 15.0, 65.8 %; ring 6.5-7.8 mW); with 20/0.15 nf = 4 x 8, half the drain area at T, 0.370
  at ss_hot. Cause of the miss: the cascodes' own drain junction at T carries the first
  mechanism again, and at 1.71 V T's dips bring the cascode to its triode edge; a wider
  cascode was worse, and 0.5-2 pF on T slowed the ring by 9-17 %. The VCTRL step settled with
  no slow tail (1.5 % left 90 ns after a 0.1 V step at ss_hot against 5.7 % before, scratch,
  without the cascodes' junctions), but VBC's line carried 70.6 nA of noise on a stage tail
  (10 kHz-10 MHz, tt) against the VCTRL line's 60.1, with no filter on VBC yet.
- **Scratch rings built by script had no junctions on the new devices.** The helper script's
  device lines gave the cascodes no ad/as/pd/ps, and it read 0.055, 0.050 and 0.078 before
  the bench's 0.110 and 0.561. Fix: scratch decks take the netlist of the edited schematic.
- **The converters' rail: charge neutralization** (branch
  `attempt/z3-conv-neutralize`, commit c2f825b). The input inverters' Miller charge, which grows
  with their rail-to-rail swing, reached the ring node through C1 and C2: a scratch deck of one
  converter driven as a ring node read its input capacitance rising 9.7 fF/V with VDD, nearly
  all through the gates of M1 and M2. C3 and C4, MIM 1.1 x 1.1 um (about 3 fF) from each input
  to the other side's inverter output, cancel it; 1.6 um cancelled the capacitance exactly but
  added a conductance that grows with VDD and reversed the ring's pull (+30 MHz/V at tt). The
  converters' rail then read 0.0042, 0.0166 and 0.0141 at tt, ss_hot and ff_cold (0.130 at tt
  before), the ring ran about 1.8 % faster in the same band (input 30 to 25 fF a pin), and the
  phases bench (ss_hot) read 7.75 ps of spacing against 8.11 on the same 10 samples and 8.37
  on 30. It is not taken alone: the converters' pull had hidden part of the ring's, so the
  whole rose from 0.211 to 0.334 at tt and to 0.632 at ss_hot, which would raise jitter's
  supply share; and the pbuf bench's delay sigma on the PH path rose from 1.02 to 1.37 ps
  (ss_hot, 30 samples), not yet explained.

## CI

- **The clean-clone CI run took 85.5 minutes against the 75-minute aim** (commit a424f58, 5127 s,
  green, SIGNOFF OPEN with every failure listed). Cause: signoff's spec group took 66 minutes, the
  lock bench starting about 24 minutes in behind the 30 phases samples and nine spur runs, and the
  fault check took 19 minutes after it (nine model runs for ref_delay_bypassed). Not fixed yet;
  `signoff/pending` holds it (ci-time).
- **With the steps bench in, the clean-clone CI run took 109.1 minutes** (commit 82d8e7b, 6548 s,
  green, SIGNOFF OPEN with every failure listed): spec group 91.8 minutes, the steps bench's ff_cold
  run starting 36.5 minutes in and taking 61; fault check 17.3 minutes. Under the 120-minute limit,
  over the 75-minute aim; not fixed (ci-time).
- **The project's CI did not finish commit 9a832b1 within its 7200 s**, where the clean-clone run
  here had taken 6548 s, so that machine runs at least a tenth slower. Cause: besides the steps
  tail above, every command bench spent 3-6 CPU minutes on its band search and fit (four or five
  ngspice runs of 55 ns, each reading the whole oscillator's kit devices for about 17 s, then five
  points), the lock bench's settling run went on to 14 us, the spur bench held +-1 ns at every N,
  and the osc, phases and cp decks used more time points than their figures need; the fault check
  ran the 4.5-minute model bench nine times, two at a time. Fix: the band search starts from a band
  guessed by the period law and walks to the bracket, the fit takes the band's own VC_MID point,
  one ngspice session reads the deck once for all of them, and each point reads 16 periods from
  6 ns in 44 ns (the bare ring of the model bench 8 periods); the settling run ends at 13 us,
  five windows of the lock detector; the spur bench holds +-1 ns at N = 32 only; osc windows of 3
  cycles, phases on trap at 5 and 10 ps steps, cp's DC sweeps at 20 mV with REF held high.
  The clean-clone CI run of commit 4295a0d took 4356 s (72.6 minutes; spec group 64.6, fault
  check 8.0), green, SIGNOFF OPEN with every failure listed; the model bench takes 1.7-2.6
  minutes. A settling run stopped at a check once settled (ngspice's pipe mode, a check every
  0.4 us) was tried for lock and steps and dropped: the steps run stopped at ff_cold with its
  offset at -35 ps against -11 ps after 9 us.

- **The project's CI did not finish commit 3cb6922 within its 7200 s.** Cause, from `signoff sim`
  runs of that commit at ff_cold, N = 32, beside each other on the 8 cores here: every loop bench
  spent 11.3 CPU minutes on its band search and fit (seven points of 98 ns, each from its own
  start, in fifteen runs of spur, lock and steps); the spur bench's runs held at +-1 ns took 12.6
  of its 30.1 CPU minutes; the lock bench ran its settling run to 13 us (17.9 CPU minutes) for the
  logic's LOCKED and its second one to 7 us (9.7); the pre-runs of lock and steps ran after the
  settling run; and `tests/own_benches.sh` ran noc, div, div_hold and osc_div a second time at tt.
  Fix: a band's five fit points run in one transient, VCTRL stepped by 0.15 V in 1 ns and each
  level read from 5 ns after its step (at ff_cold, band 6, the stepped levels read within 0.02 % of
  points run from their own start; a 0.3 V step read 0.045 % high, so the fit steps through
  VC_MID), their windows sized for 0.75 of the band's frequency; the first guess of the band
  search scales with the corner, so that ff_cold and ss_hot no longer spend a point on the way;
  the spur bench at ff_cold, N = 32, then took 12.3 CPU minutes with its band in 6.1. The held
  runs are `make spur-held`, outside CI (R1's figures stood in `signoff/pending`, r1-spur-1ns, until they were met). The
  pre-runs go beside the settling runs, from the fit's lock point. The own benches are judged by own
  rows in signoff at every corner (noc_pass, div_pass, div_hold_ok, div_ok_fast, div_ok_slow).
- **The clean-clone CI run of commit d9c12e7 would not have ended within 120 minutes**, and was
  stopped 63 minutes in. signoff started steps at ff_cold 40 minutes in (its slots held by the
  three lock runs, steps at tt and ss_hot and the three spur runs at ff_cold, 19-23 minutes each),
  when lock at ff_cold was still in its 13 us settling run; the machine's CPU ran at 7.4 of its 8
  cores throughout (433 CPU minutes in the first 60). Cause: the two longest chains, lock and
  steps, start late (`signoff/pending`, ci-order) and ran long. Fix: the lock bench's settling run stops at the first check
  that holds after 3.2 us, as the steps bench's does (it had settled after 5.6, 5.2 and 5.6 us at
  tt, ss_hot and ff_cold in that run), with the early run (3.2 us) and the pre-run beside it; the
  logic's LOCKED, five 64-cycle windows after the close, is no longer reached in the run and its
  timing stays with the logic's bench; the steps bench takes its offset from four pre-step edges,
  all of them, in place of the last four of five.
- **The clean-clone CI run of commit 52b7f83 took 122.0 minutes here** (7318 s: spec group 106.8
  minutes, then the fault check 15.1 beside two `signoff sim` runs of the next commit), and 684
  CPU minutes in all (the CI's process tree), with every row at every corner. It ended SIGNOFF
  FAIL on two rows not yet read into `signoff/pending`: settle_phase missed at ff_cold (22.1 %)
  and settle_freq, now met at every corner, was still listed. On 2 cores it would
  take at least 342 minutes. The run of each bench at each corner took the wall minutes below,
  beside the others on the 8 cores (started, minutes after the sign-off's start, then taken).

  | Bench | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | osc | 0, 20.9 | 0, 16.2 | 0, 26.7 |
  | model, N = 24/28/32 | 0, 3.5/3.7/3.4 | 0-2.9, 2.9/3.0/2.7 | 3.0-3.5, 3.7/4.3/4.3 |
  | phases, 30 samples | | 3.7-14.2, 1.3-1.4 each | |
  | spur, N = 24/28/32 | 14.8-15.1, 9.0/8.8/8.7 | 15.4-16.2, 7.9/7.3/7.4 | 20.9-23.3, 16.5/21.3/18.8 |
  | lock | 23.6, 42.6 | 23.6, 33.8 | 23.8, 57.6 |
  | steps | 23.9, 57.1 | 26.7, 48.0 | 37.4, 69.4 |
  | logic | 42.1, 1.0 | | |
  | cp | 43.1, 6.3 | 44.1, 6.8 | 49.4, 9.1 |
  | noc | 50.9, 1.1 | 52.1, 0.9 | 53.0, 1.1 |
  | div | 54.0, 6.3 | 57.5, 7.4 | 58.5, 7.7 |
  | div_hold | 60.3, 3.7 | 64.1, 2.7 | 64.9, 3.6 |
  | osc_div | 66.2, 5.9 | 66.2, 4.7 | 66.8, 8.0 |

  The steps bench keeps the whole above 50 minutes: its ff_cold run starts 37 minutes in, behind the
  lock and steps runs at the other corners and the spur runs at ff_cold (signoff starts runs in the
  order of the locked rows, `signoff/pending`, ci-order), and then needs its band and trim, its
  settling run (6.7 us of the behavioural loop), a pre-run and two whole-loop runs of 1.49 us side
  by side, which took 35.2 and 32.1 CPU minutes there. The step runs of all three corners took 160
  CPU minutes, the lock bench's transistor runs 46. Fix, in the commit after it: the band, loop and
  osc decks run at a truncation-error tolerance of 14 in place of ngspice's 7: a loaded ring point
  at ff_cold (band 6) took 23 % less CPU with 88 rejected time points in place of 1128, and read
  0.025 % slower; the osc bench at ff_cold gave the same floor and overlap within 0.1 point and a
  ceiling 0.13 % lower (`signoff sim osc --corner ff_cold`). The maximum step does not bind: at 50
  ps in place of 25 the same point took as many time points. On that commit the steps bench at
  ff_cold (`signoff sim steps --corner ff_cold`) took 82.8 CPU minutes against 96.8, its step runs
  27.9 and 28.2, with settle_phase at 20.3 % and settle_freq at 7.02 %, and the lock bench there
  locked with its transistor run in 15.1 CPU minutes against 20.5; that commit's whole CI time is
  not measured here.

- **The project's CI did not finish commit d3ed56e within its 7200 s** (its log ends in
  `make: *** [Makefile:63: test] Terminated`, inside the sign-off). Cause, from `signoff sim` runs
  of commit 8219279 and of its changes at ff_cold, N = 32, side by side on the 8 cores here: the
  loop benches' band fits ran on the lane trunks (256 kit inverters), the model bench's on a bare
  ring whose unloaded drivers edge in a few ps, every fit read 16 periods in windows sized for
  450 MHz, and the dividers' release, the clocks' timing and the lane check ran one after another
  before the settling runs; the cp bench solved part D's clocked logic at every point of its DC
  sweeps, and the phi2 fault reran the whole cp bench. Fixes, each measured:
  - The steps, spur and model benches fit the band on the lumped lane load that the steps bench's
    loop runs on (own rows lane_delay, lane_charge), the lock bench on the trunks as its transistor
    run. Spur at ff_cold, N = 32: the band and trim took 3.9 CPU minutes against 6.3; the band
    read 811.66 MHz at VC_MID against 810.95 on the trunks (0.088 % faster), Kvco -336.2 against
    -335.2 MHz/V, the spur -54.7 against -55.8 dBc (runs of commit 8219279 with the lane choice
    alone). The bare ring had read 810.96 MHz. In the steps bench the open loop at the fit's lock
    point now runs 88 ppm from N fref at ff_cold, where the fit on the trunks left it at 787 ppm.
  - Every band point reads 8 periods (about 0.01 % at 1 ps of solver scatter a period), and the
    search's windows are sized for 0.75 of the target, as the fit's for 0.75 of the band, in
    place of 450 MHz. The model bench at ff_cold, N = 32: band search 1.8 and fit 1.4 minutes
    against 2.3 and 2.5 on the bare ring, 4.3 CPU minutes in all, bandwidth 783.7 against 787.1
    kHz, jitter 25.7 against 25.5 ps.
  - The runs that need nothing from the band (the dividers' release, the clocks' timing, the lane
    check) run in a thread beside it, one more ngspice at a time; each run's CPU is read from its
    own process (wait4), so side-by-side runs count once. The steps bench at ff_cold reached its
    settling run 3.6 minutes after its start, against about 11 before.
  - Part D of the cp bench (net charge into the filter, pump idle) is a bench of its own,
    `sc_charge`: cp at ff_cold took 164 s of CPU against 421 with the same figures within 0.04 mV
    and 0.3 %, sc_charge 50 s (qnet_vc1_fc 0.022 fC alone against -0.006 in the shared transient,
    both inside the row's 0.2); the phi2 fault reruns sc_charge only and reads -2.13 fC at ff_cold.
  - The osc, osc_div, div and div_hold decks run with KLU (osc and osc_div also at a truncation
    tolerance of 14, as the loop decks): osc_div at ff_cold took 274 s against 388 with both
    counts met (ring 1548.1 and 452.37 MHz against 1548.4 and 452.41); the release deck 119 s
    against 169 with the same tlat_ns.
  - div.sp and div_hold.sp set `.param vdd=1.8` after the corner's supply; run by hand that line
    wins (the release deck at ff_cold read tlat 1.289 ns with it, 1.408 without), yet under signoff
    the div_hold bench at ff_cold printed 1.4084, the corner's figure. The line is gone, so the
    decks hold no supply of their own.
- **The clean-clone CI run here of commit 7bdb080 took 90.6 minutes** (`.ci/run` with an empty
  HOME; 76.6 minutes in the spec group, 13.9 in the fault check), green, SIGNOFF OPEN with every
  failure listed, and 550 CPU minutes in all (the CI's process tree, user 546.5 and system 3.8),
  against 122.0 minutes and 684 CPU minutes for commit 52b7f83. On 2 cores the whole would take
  at least 275 minutes, over CI's 120. The run of each bench at each corner took the wall minutes
  below, beside the others on the 8 cores (started, minutes after the sign-off's start, then
  taken; from the run folders' file times).

  | Bench | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | osc | 0.1, 13.9 | 0.1, 10.9 | 0.1, 20.1 |
  | model, N = 24/28/32 | 0.1, 3.6/3.7/3.5 | 0.1-2.9, 3.0/2.9/2.3 | 3.1-3.7, 3.7/4.4/3.8 |
  | phases, 30 samples | | 3.7-13.1, 1.1-2.1 each | |
  | spur, N = 24/28/32 | 13.3-13.9, 6.1/6.4/5.9 | 14.0-14.8, 5.2/5.3/5.4 | 15.3-19.3, 9.7/15.0/12.6 |
  | lock | 19.4, 38.4 | 19.9, 35.0 | 20.1, 45.0 |
  | steps | 20.3, 44.1 | 20.3, 38.6 | 24.9, 51.7 |
  | logic | 31.9, 1.0 | | |
  | sc_charge | 33.0, 1.6 | 34.2, 1.3 | 34.5, 1.3 |
  | cp | 35.5, 2.8 | 35.9, 2.5 | 38.3, 2.3 |
  | noc | 38.4, 0.7 | 39.0, 0.6 | 39.7, 0.7 |
  | div | 40.3, 3.7 | 40.6, 3.9 | 44.1, 4.7 |
  | div_hold | 44.4, 1.8 | 46.3, 1.6 | 47.9, 2.2 |
  | osc_div | 48.8, 3.3 | 50.1, 3.1 | 52.2, 5.3 |

  The steps bench at ff_cold keeps the sign-off's benches above 50 minutes: it starts 24.9
  minutes in, behind the 52 runs before it in the order of the locked rows (`signoff/pending`,
  ci-order), and takes 51.7, of which its two whole-loop step runs of 1.49 us side by side take
  about 35 (25.4 and 26.2 CPU minutes) and cannot be shortened under the definition (30 edges
  after the step, 4 before it for the offset, the close and the ring's hold before those). The
  steps bench took 59.2, 48.2 and 73.5 CPU minutes at tt, ss_hot and ff_cold (its step runs 38.9,
  31.2 and 51.6 of them), the lock bench's transistor runs 12.2, 10.8 and 14.9, the spur bench
  5.5-11.0 a run (65.3 in all), the model bench 2.3-4.5 a run (29.7). After the spec group only
  the fault check is left, 13.9 minutes: REF_D's bypass reruns the model bench nine times (three
  corners, three N) on its share of the 8 cores, 2 for each of the three faults.
  In the same run the fit on the lumped lanes left the open loop at the lock point -349, -426 and
  +88 ppm from N fref at tt, ss_hot and ff_cold (306, -22 and 787 on the trunks in the CI run of
  commit 52b7f83): the trunk-to-lump shift is not the same at every corner, and the fit's own
  error is a few hundred ppm. settle_phase read 2.22, 16.28 and 14.65 % and settle_freq 7.40,
  13.77 and 13.10 %, all within 20; the lock bench's transistor run at ff_cold corrected from
  297.7 to 92.3 ps off its offset (ratio 0.31 against the 0.5 allowed; 0.495 before the release
  and the honest starts).
- **The first CI run on the drawn oscillator took 127.0 minutes and failed.** The clean-clone CI
  run here of commit 1f28a06 (the extracted vco in every bench that holds the oscillator) took
  127.0 minutes and 737 CPU minutes, over CI's 120: the spec group 101 minutes (the steps bench
  at ff_cold started 44 minutes in and took 58), then the fault check 25.7 minutes, nearly all of
  it REF_D's bypass rerunning the model bench nine times on its share of the cores. The model
  bench had grown from 2.3-4.5 to 7.0-12.7 minutes a run with the ring's impulse sensitivity and
  device noise. Scratch runs (a tt phases run, the flow bench, osc_div at three corners) shared
  the machine in its last half hour. It failed on three counts: osc_div gave no figure at ss_hot
  (its windows, above), the behavioural loop stopped on the kit transistors of the new divider
  tap (the loop runs without the kit; `behav/kit_cells.spice` now holds level-1 stand-ins with
  the kit's names, and the loop locks in 2.31 us), and its report of that failure called `tail`
  with an option form that two files refuse. Fix for the time: the model bench measures the
  edge noise before the ring's noise, so that under REF_D's bypass it stops after the loop's
  figures (about 40 % of a run, from the fault's run folders' file times).
- **The CI run on the drawn oscillator and the flow, within 120 minutes.** The clean-clone CI
  run here of commit d36fb6c took 99.6 minutes and 668 CPU minutes: the pll spec group 86.0
  minutes (the steps bench at ff_cold started 33 minutes in and ended the group), its fault
  check 13.5 minutes (25.7 before the model bench's reorder), the vco configuration beside them.
  Every check passed but the three rows pending after three attempts (jitter, spacing,
  supply_sensitivity); SIGNOFF OPEN for pll, SIGNOFF PASS for vco; the flow bench 900 s wall.
  It is still over the plan's 75 minutes (`signoff/pending`, ci-time). The commit after it
  changes only documents, plots, the plot scripts and the pending list's reasons. Each bench's
  runs started and took the wall minutes below (minutes after the clone, from the run folders'
  file times).

  | Bench | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | osc | 0, 15 | 0, 13 | 0, 19 |
  | model, N = 24/28/32 | 0, 10/8/8 | 0-8, 10/8/5 | 8-10, 9/8/8 |
  | phases, 30 samples | | 10-22, 1-3 each | |
  | spur, N = 24/28/32 | 22-23, 6/6/6 | 23-24, 7/7/6 | 24-29, 10/8/12 |
  | lock | 29, 42 | 29, 40 | 30, 47 |
  | steps | 30, 49 | 31, 46 | 33, 52 |
  | logic, flow | 34, 1; 36, 16 | | |
  | sc_charge | 41, 2 | 44, 1 | 46, 1 |
  | cp | 47, 2 | 50, 2 | 52, 3 |
  | noc | 52, 0 | 53, 1 | 54, 0 |
  | div | 55, 5 | 55, 5 | 61, 5 |
  | div_hold | 61, 2 | 63, 2 | 66, 2 |
  | osc_div | 67, 6 | 69, 5 | 70, 8 |

- **The settling runs run at trtol 1, and a looser tolerance moved their end state.** ngspice
  sets trtol to 1 in any deck with an XSPICE device, and the lock and steps benches' settling
  runs carry the logic's bridges. The lock bench's ff_cold settling deck of the CI run of commit
  d36fb6c, run to 6.52 us in batch (scratch): with `set xtrtol=14` it took 6.9 CPU minutes
  against 11.8, ended at the same VCTRL within 0.3 mV and a static offset of +0.3 against
  -2.6 ps, but left VC1 1.6 mV lower from the first microsecond on, which the steps runs would
  take as their start; with `set xtrtol=7` its transient operating point had not ended after
  8.8 CPU minutes. Neither was taken (`signoff/pending`, ci-time).

- **The clean-clone CI run of commit 9c4eb71 took 117.7 minutes**, green (4 passed, 0 failed):
  SIGNOFF OPEN pll with only jitter, spacing and supply_sensitivity failing, each pending after
  three attempts; SIGNOFF PASS vco; the four faults caught (three in pll, 900 s, and the layout
  fault in vco). The spec group took 102.6 minutes and 765 CPU minutes went into the whole. The
  run shared the 8 cores with a `signoff run signoff/pll.toml --release` of commit 7def21e at nice
  19 (below), which slowed every run although it had the lower priority: steps at ff_cold started
  38 minutes in and took 65 (52 in the run of commit d36fb6c), lock at ff_cold 57 (47), the model
  bench 6-12 minutes a run (5-10). The figures are those of d36fb6c where the design did not
  change (bands, phases, lock, steps, power); the model's bandwidth moved with the logic's pump
  code (tt, N = 32: 829.9 against 815.4 kHz) and the spur with the spur decks' tolerance. The
  75-minute plan is not met (`signoff/pending`, ci-time).
- **`signoff run signoff/pll.toml --release` gave no release verdict on the design.** Run once,
  in a clone of commit 7def21e at nice 19 beside scratch runs and then the CI run above, it ended
  SIGNOFF FAIL after 215 minutes: runs of model (ff_cold), lock, steps and osc_div passed their
  wall-clock time-outs (30, 110 and 15 minutes, tripled by the patience) for want of CPU, so
  their rows had no value, and the REF_D fault could not be judged without a bandwidth. A row
  may stand unmet at a release only with its three attempts' records as out_of_reach in its
  [[spec]] entry, which sits in the locked limits; the three unmet rows have their records in
  `signoff/pending` only. It was not rerun alone.

- **The locked limits' new order starts steps, lock and osc first.** `signoff` starts its runs in
  the order of the locked rows, and the limits now list the steps, lock, osc and flow rows first
  (ci-order answered). The clean-clone CI run here of commit e7870b3 (`.ci/run` with an empty
  HOME) was green in 82.5 minutes and 560 CPU minutes (user 556.1, system 4.0, the CI's process
  tree) against 99.6 and 668 for commit d36fb6c: the pll spec group took 69.6 minutes (86.0),
  its fault check 12.8, the vco configuration ran beside them. On 2 cores the whole would take
  at least 280 minutes, over CI's 120. It is still over the plan's 75 minutes (`signoff/pending`,
  ci-time). Each bench's runs started and took the wall
  minutes below (minutes after the sign-off's start, from the run folders' file times); the
  command benches' own CPU figures are in brackets.

  | Bench | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | steps | 0, 43.0 | 0, 39.4 | 0, 52.3 (settling run 9.2 CPU min) |
  | lock | 0, 35.8 | 0, 34.8 | 0, 43.5 |
  | osc | 0, 18.0 | 0, 16.3 | 16.5, 17.4 |
  | flow | 18.2, 11.3 | | |
  | spur, N = 24/28/32 | 29.5-35.0, 7.1/6.6/6.2 | 35.9-39.6, 6.0/5.5/5.4 | 40.6-41.9, 13.3/10.4/10.3 |
  | model, N = 24/28/32 | 42.1-43.7, 7.1/6.3/6.1 | 45.0-49.5, 6.1/5.5/4.7 | 49.8-51.6, 8.4/8.0/7.6 |
  | phases, 30 samples | | 52.2-62.7, about 2 each | |
  | logic | 61.5, 0.6 | | |
  | sc_charge, cp, noc | 61.7-62.4, 0.8/2.0/0.7 | 61.8-62.5, 0.8/2.2/0.7 | 61.8-62.6, 0.9/2.4/0.7 |
  | div, div_hold, osc_div | 62.6-64.2, 3.1/1.2/3.3 | 62.7-64.4, 2.9/1.1/2.5 | 63.0-64.4, 3.0/1.2/5.3 |

  The steps bench at ff_cold now ends the group's long runs at 52.5 minutes; the group then
  waits on the 30 phases samples and the short benches, which start only once the long runs have
  freed their slots (signoff runs 8 at a time). The CPU goes mostly to the whole-loop runs
  (steps' two step runs of 1.49 us at each corner, 15-18 CPU minutes each, and lock's
  transistor run), the model bench's impulse sensitivity at each N (three side-by-side kick runs
  a corner and N), the spur bench's nine locked loops and the osc bench's sixteen bands.
- **A clean-clone CI run restarted in the folder of a stopped one ended SIGNOFF ERROR.** The
  first run (commit 722050d) was stopped by killing its ngspice processes; its `signoff`
  process lived on and wrote runs into the new clone made at the same path, and the new run's
  `signoff run` refused its folder ("holds files that signoff did not write"). Fix: a stopped
  run is ended by its process group, and the next clone goes to a new path.
- **The clean-clone CI run of commit 1a36088 (branch `attempt/z1-retake`) was stopped after
  89 minutes.** Its spec group took 71.3 minutes (4278 s; 69.6 for commit e7870b3) and ended
  SIGNOFF FAIL on the steps bench at ss_hot and one phases sample ("The control line in 4/2
  units"); in its fault check the layout fault, the inverted trim and the missing phi2 dummy
  had failed their rows as intended, and it was stopped in the REF_D fault's last model run
  once the verdict was known. Each
  band fit in its own runs cost about 2.4 CPU minutes against 1.5, and steps at ff_cold 54.6
  CPU minutes against 62.0.
- **The clean-clone CI run here of commit db95626 (the tree back at commit 8ac6c19's circuits
  and benches) was green** in 87.1 minutes and 601 CPU minutes (user 596.8, system 4.2): SIGNOFF
  OPEN pll with every failure pending, its spec group 74.5 minutes, and SIGNOFF PASS vco. Its
  figures are those of the run of commit e7870b3.
- **The clean-clone CI run here of commit 21f4069 (documents only on the circuits of commit
  8ac6c19) was green but took 110.9 minutes** and 768.6 CPU minutes (user 763.5, system 5.1),
  against 87.1 and 601 for the same circuits in the run of commit db95626: SIGNOFF OPEN pll with
  the same five failures, each pending (jitter again 1551.7 ps at ss_hot, N = 32, from the
  spurious bias point), its spec group 95.1 minutes (5704 s) and its fault check 15.7, and
  SIGNOFF PASS vco. The five failing figures are those signoff/pending gives for the run of commit
  e7870b3, and the slower run was not analysed further here. It stands against ci-time, which
  stays pending.
- **The clean-clone CI run here of commit 19f8105 (documents and the pending list only since
  21f4069) was green but took 120.6 minutes**, over CI's limit of 120, and 822.9 CPU minutes
  (user 817.5, system 5.4): SIGNOFF OPEN pll with the same five failures and figures, each
  pending, its spec group 102.2 minutes (6131 s) and its fault check 18.3, and SIGNOFF PASS vco.
  The circuits and benches are those of the run of commit e7870b3 (82.5 minutes, 560 CPU
  minutes), so the CPU time of the same work rose by about half on this machine between those
  runs. The cause was not found here. Each bench's runs started and took the wall minutes below
  (minutes after the sign-off's start, from the run folders' file times).

  | Bench | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | steps | 0, 67.7 | 0, 60.2 | 0, 82.7 |
  | lock | 0, 54.3 | 0, 53.5 | 0, 64.2 |
  | osc | 0, 26.6 | 0, 25.8 | 25.9, 23.4 |
  | flow | 26.6, 13.9 | | |
  | spur, N = 24/28/32 | 40.5-49.7, 9.1/9.4/11.5 | 53.6-58.7, 10.2/7.6/8.2 | 60.3-62.0, 19.3/15.7/14.4 |
  | model, N = 24/28/32 | 63.8-66.8, 8.9/8.7/8.1 | 67.8-72.9, 8.8/7.4/7.4 | 74.9-76.6, 12.0/10.6/10.5 |
  | phases, 30 samples | | 76.9-90.4, 1.5-4.3 each | |
  | logic | 90.5, 0.7 | | |
  | sc_charge, cp, noc | 90.6-91.9, 0.9/2.6/0.7 | 91.1-92.0, 0.9/2.5/0.8 | 91.1-92.0, 0.9/2.7/0.8 |
  | div, div_hold, osc_div | 92.2-94.0, 4.4/2.2/4.6 | 92.5-94.3, 4.6/1.9/3.3 | 92.8-94.9, 4.9/2.2/7.2 |
- **The project's CI did not finish commit 3ab0a2b within its 7200 s**, where the clean-clone
  run here of commit 19f8105, with the same benches, had taken 120.6 minutes. A first fix
  rested on a wrong reading. A 150 ns piece of the tt phase-step deck, run by hand without
  signoff's init file, took 236 s of CPU at ngspice's default of two threads and 157 s at one,
  so the command benches' batch runs were given a `.spiceinit` with `set num_threads=1` in their
  run folders. Signoff already gives every run one thread through an init file of its own
  (SPICE_USERINIT_DIR, with the model checks off and HSPICE compatibility), and ngspice reads a
  `.spiceinit` in the working folder in its place. In the clean-clone run here of that change
  the steps bench stopped at ss_hot on a BSIM4 parameter check (Pclm negative at 125 °C) and at
  ff_cold on its settling run's operating point, so the run was stopped after 65 minutes and the
  change was dropped.
- **The loop benches of a corner now share their calibration and the dividers' release.** The
  steps, spur and model benches each searched and fitted the same loaded band (lumped lanes) at
  the same corner and N, 21 calibrations of which 9 differ, each 5-10 CPU minutes with its caps
  and pump tables. The steps, lock and spur benches also ran the div_hold deck for the release
  latency 15 times where 9 differ, 4-7 CPU minutes each. `benches/store.py` now keeps each
  result in `build/store` under a key of the bench code, the corner's header, the cells that the
  decks reach in the run's netlist, and the arguments. The first run to ask measures it while
  later ones wait on a file lock and then read it, and each bench prints `calibration_shared`
  and names the run folder that measured it. CI starts from a clean clone, so every entry it
  reads was measured in the same sign-off run. `signoff sim spur` and `signoff sim model` at tt,
  N = 32, side by side on the benches of that commit: the model bench read the spur bench's
  calibration and printed the bandwidth, phase margin and jitter of the CI run of commit
  19f8105 (828.6 kHz, 62.81°, 15.94 ps) in 5.7 CPU minutes against 8.7, and the spur bench
  printed that run's -67.92 dBc.
  The clean-clone CI run here of that commit (e074e60) was green but took 127.5 minutes, over
  CI's 120, and 966 CPU minutes (user 961.3, system 5.2): SIGNOFF OPEN pll with the same
  figures as the run of commit 19f8105 in every row (spec/values.csv equal), its spec group
  123.4 minutes and its fault check 4.0 against 18.3, and SIGNOFF PASS vco. The fault check's
  nine model runs under REF_D's bypass read the spec group's calibrations (noc is not among
  their cells) and took 39-74 s each. The machine ran the same work slower than on the day of
  the 19f8105 run: the steps bench at ff_cold, which measures its own calibration in both,
  took 129.8 CPU minutes against 99.1, its step runs 47.6 and 48.9 against 34.0 and 34.6, and
  the phases samples 2.2-6.1 minutes each against 1.5-4.3. The shared work is gone, but the CPU
  time of the rest moves by a third or more from day to day, so the time to CI's limit is not
  held. Each bench's runs started and took the wall minutes below (minutes after the
  sign-off's start, from the run folders' file times).

  | Bench | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | steps | 0, 89.5 | 0, 79.3 | 0, 109.5 |
  | lock | 0, 64.6 | 0, 61.6 | 0, 79.8 |
  | osc | 0, 31.2 | 0, 27.6 | 27.6, 25.1 |
  | flow | 31.2, 15.0 | | |
  | spur, N = 24/28/32 | 46.1-59.4, 13.2/13.9/9.2 | 61.6-66.6, 15.0/13.3/7.4 | 68.6-76.6, 28.8/22.7/12.5 |
  | model, N = 24/28/32 | 77.9-79.8, 8.3/8.1/8.1 | 86.2-87.9, 8.3/7.6/7.0 | 89.1-94.5, 10.8/10.6/9.0 |
  | phases, 30 samples | | 94.8-111.6, 2.2-6.1 each | |
  | logic | 111.9, 0.8 | | |
  | sc_charge, cp, noc | 112.2-113.4, 1.0/2.8/0.8 | 112.5-113.5, 1.0/2.8/0.9 | 112.7-113.6, 0.9/2.7/0.7 |
  | div, div_hold, osc_div | 114.0-116.0, 5.2/2.0/4.8 | 114.1-116.1, 4.6/1.9/3.6 | 114.2-116.3, 5.4/2.6/7.1 |
- **The project's CI did not finish commit c33d0ce within its 7200 s**, where the clean-clone
  run here of commit e074e60, with the same benches, had taken 127.5 minutes. Cause: the total
  work, on a machine that does less than its count of CPUs suggests. One 30 ns piece of the tt
  phase-step deck took 38 s alone, 48 s with four copies side by side and 75 s with eight
  (scratch runs here, ngspice with signoff's init file), so the 8 vCPUs do about four cores'
  work, a CPU minute counted under full load is about half a minute of one core alone, and CI's
  time follows the total. Of the 966 CPU minutes of the run of commit e074e60, the lock bench
  spent 43.9 on settling runs, and more on a band, fit, pump tables and pre-run on the lane
  trunks, all of which the steps bench made again on the lumped lanes, and 25.0 on its
  FB-early settling runs (W5);
  every phases sample spent two of its five runs on band 0 before it tuned band 1; the model and
  steps benches each ran the clock timings. Fix: the lock bench's transistor run drives the
  lumped lane load (`benches/lane_lumped.spice`, own rows lane_delay and lane_charge at every
  corner), so its band, fit, settling run and pre-run are the steps bench's and come from
  `build/store`; the FB-early settling run is `make lock-early`, outside CI; the phases samples
  start their band search at band 1; the clock timings are measured once a corner.
  `signoff sim lock` and `signoff sim steps` at tt side by side on that change: the lock bench
  read the steps bench's calibration, settling run and pre-run, and locked (power 14.88 mW, the
  error from 307.8 to 16.8 ps over 14 cycles, 32 DIVCLK edges in every FB period, its transistor
  run 18.0 CPU minutes); the steps bench's step decks were those of the run of commit e074e60 to
  the byte, but for the run folder's path. `make lock-early` at tt on commit 6653333 (the
  benches of commit 9119557) closed 1.616 ns from FB; FB led REF_D by up to 4.55 ns in
  acquisition, VCTRL stayed within 0.813-0.959 V and no window trip came in 3.2 us (9.0 CPU
  minutes for the run), the figures of the early run in that `signoff sim lock`.
  Samples 1-24 of a `signoff sim phases` run at ss_hot (stopped there) tuned band 1 in two runs
  and gave the run of commit e074e60's VCTRL and spacing to every digit.
  Solver settings were tried on a 100 ns piece of the same deck (scratch runs, each against the
  deck as it stands, trapezoidal, truncation tolerance 14, 25 ps step limit): chgtol 1e-13 took
  every rejected time point away and 9 % of the Newton iterations, but the ring ran 0.02 % slow;
  with a 50 ps step limit beside it, 45 % fewer iterations and the ring 0.5 % slow; Gear 30 %
  more iterations; xmu 0.45 3 % fewer and the ring 0.19 % fast. The 25 ps limit binds (every
  step at it), so any of them moves the ring that the band fits and the loop decks share, and
  none was taken.
  The clean-clone CI run here of that commit (9119557) was green but took 123.6 minutes (7414
  s), over CI's 120: SIGNOFF OPEN pll with the same five failures, each pending, its spec group
  118.2 minutes and its fault check 5.2, and SIGNOFF PASS vco. Its `spec/values.csv` equals
  that of the run of commit e074e60 in every row but power (14.88 mW on the lumped lanes against
  14.90 on the trunks); lock is 1 at every corner, the transistor run's error falling from
  307.8, 319.7 and 305.9 ps to 16.8, 37.8 and 62.2 ps at tt, ss_hot and ff_cold, power 14.88,
  13.93 and 17.45 mW. The machine was as slow as on the day of the run of commit e074e60 (the
  steps bench at ff_cold 118.4 CPU minutes against 129.8, its step runs 45.3 and 44.8 against
  47.6 and 48.9). Its 8 CPUs were busy 872 minutes from the clone to the end (`/proc/stat`,
  sampled each minute), about 24 of them a `signoff sim steps` run of the change that was
  stopped 12 minutes in, against 966 for the run of commit e074e60. Three of the six lock and
  steps benches held signoff's slots while they waited on the others' settling runs, and the
  CPUs stood 17-27 % idle from 10 to 30 minutes after the clone. From minute 100 the group
  waited on the short benches that start last (osc_div at ff_cold ended it, 11.7 minutes from
  minute 106.3). About 118 CPU minutes less took 3.9 minutes off the whole, so CI's time is
  still over its limit on such a day; the six step runs alone took 225 of the 848 CPU minutes
  (`signoff/pending`, ci-time). Each bench's runs started and took the wall minutes below
  (minutes after the sign-off's start, from the run folders' file times).

  | Bench | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | steps | 0, 87.5 | 0, 74.3 | 0, 99.5 |
  | lock | 0, 57.5 | 0, 50.3 | 0, 67.3 |
  | osc | 0, 25.2 | 0, 21.4 | 21.4, 26.4 |
  | flow | 25.2, 14.5 | | |
  | spur, N = 24/28/32 | 39.7-50.3, 13.8/13.7/8.6 | 53.5-59.0, 15.2/12.8/6.5 | 61.5-67.3, 25.2/20.9/14.0 |
  | model, N = 24/28/32 | 68.8-74.3, 6.8/7.5/6.2 | 75.6-80.4, 7.9/7.7/5.9 | 81.3-85.4, 8.8/8.6/7.5 |
  | phases, 30 samples | | 86.3-99.9, 1.9-4.1 each | |
  | logic | 100.6, 0.8 | | |
  | sc_charge, cp, noc | 100.6-101.8, 1.2/3.8/1.1 | 100.6-101.8, 1.2/4.1/1.1 | 101.0-102.3, 1.3/5.2/0.9 |
  | div, div_hold, osc_div | 102.3-105.5, 7.0/3.0/8.0 | 102.6-106.0, 6.9/3.2/5.9 | 102.8-106.3, 7.6/4.1/11.7 |

- **The core's block benches ran after the loop benches, and the lock benches held slots
  idle.** In the clean-clone CI run here of commit 9119557, signoff started the benches of the
  own rows (cp, sc_charge, noc, div, div_hold, osc_div) only once every bench of a locked row had
  started, so they ran from minute 100 to 118 on CPUs that stood mostly idle but for them
  (osc_div at ff_cold ended the group), while from minute 10 to 30 the CPUs stood 17-27 % idle
  with three lock benches waiting on the steps benches' runs. Fix: those benches, their own rows
  and the phi2 dummy fault are `signoff/core.toml`, which CI runs beside `signoff/pll.toml` and
  `signoff/vco.toml` at nice 5, so that they take the CPU that the loop benches leave. The steps
  and lock benches of a corner also share one second pre-run (`align` runs it at the settling
  run's offset and then moves REF by the aim; the loop closes half a period before the judged FB
  edge), about 5 CPU minutes a corner, and the steps and lock benches get 150 minutes before
  signoff's time-out. The clean-clone CI run here of commit cdf5f37 (`.ci/run` with an empty
  HOME) was green in 63.8 minutes (3829 s) and 486 CPU minutes (user 482.7, system 3.7, the
  CI's process tree), its 8 CPUs busy 488 of 512 minutes (`/proc/stat`, sampled each minute):
  SIGNOFF OPEN pll with the same five failures, each pending, its spec group 61.6 minutes and
  its fault check 2.1; SIGNOFF PASS vco; SIGNOFF PASS core, its fault caught. The worst, least
  and greatest figure of every row in spec/table.md read as the README gives them for the runs
  of commits e7870b3 and 9119557. The lock bench's transistor runs, on the shared second
  pre-run, took the error from 309.4, 319.7 and 302.8 ps to 13.8, 37.8 and 52.7 ps at tt, ss_hot
  and ff_cold (307.8, 319.7, 305.9 to 16.8, 37.8, 62.2 ps before), power 14.88, 13.93 and 17.45
  mW as before. The machine ran faster that day than on the day of the run of commit 9119557:
  the step runs at ff_cold took 29.1 and 29.6 CPU minutes against 45.3 and 44.8, so at that
  day's speed the whole would take about 98 minutes (63.8 times 1.53) against 123.6. The steps
  bench at ff_cold ended the group at 61.7 minutes; its step runs took 42.7 minutes for 29 CPU
  minutes each, with 13 to 17 runnable processes on the 8 CPUs until minute 50, and the core
  configuration ended about minute 38. Each bench's runs started and took the wall minutes below
  (minutes after the clone, from the run folders' file times).

  | Bench | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | steps | 0.2, 53.1 | 0.2, 42.8 | 0.2, 61.5 |
  | lock | 0.2, 35.6 | 0.2, 27.9 | 0.2, 41.9 |
  | osc | 0.2, 12.5 | 0.2, 11.5 | 11.7, 16.7 |
  | flow | 12.7, 11.8 | | |
  | spur, N = 24/28/32 | 24.5-28.5, 6.5/6.4/3.4 | 31.1-34.6, 7.2/6.3/3.1 | 35.8-38.2, 14.3/13.3/5.6 |
  | model, N = 24/28/32 | 38.3-42.2, 3.9/4.0/4.0 | 43.0-46.1, 4.2/4.6/3.1 | 46.2-48.4, 6.0/5.0/4.9 |
  | phases, 30 samples | | 49.3-60.3, 1.2-2.5 each | |
  | logic | 58.3, 0.8 | | |
  | core: osc_div, div, cp | 0.1-0.3, 22.0/16.2/11.3 | 0.1-0.3, 16.3/14.7/11.5 | 0.1-11.4, 32.6/16.3/12.2 |
  | core: div_hold, sc_charge, noc | 11.6-19.9, 6.8/3.5/3.7 | 14.8-20.5, 8.3/3.8/4.1 | 16.4-22.4, 10.5/4.8/3.6 |

  The clean-clone CI run here of commit 438ce98 (a comment changed since commit cdf5f37),
  started an hour after that run ended, was green in 81.1 minutes (4868 s) and 630 CPU minutes
  (user 625.8, system 4.0): its pll spec group took 78.2 minutes and its fault check 2.8, with
  `spec/values.csv` equal to that of the run of commit cdf5f37, SIGNOFF PASS vco and SIGNOFF
  PASS core. The step runs at ff_cold took 33.6 and 33.2 CPU minutes and the steps bench at
  ff_cold again ended the group, at 78.3 minutes. The same work took 27 % longer within the same
  morning. Scaled by the step runs' CPU to the day of the run of commit 9119557, the two runs
  give about 98 and 109 minutes, under CI's 120 but not by much (`signoff/pending`, ci-time).
  The clean-clone CI run here of commit 47e87b6 (tests/config_test.py added) was green in 84.7
  minutes (5082 s) and 664 CPU minutes (user 660.3, system 4.1), over the plan's 75: SIGNOFF OPEN
  pll with the same five failures, each pending, its spec group 82.7 minutes and its fault check
  1.9, `spec/values.csv` equal to that of the run of commit 438ce98, SIGNOFF PASS vco (ended at
  minute 7.5) and SIGNOFF PASS core (ended at minute 52.7). The step runs at ff_cold took 36.5
  and 37.1 CPU minutes. osc_div at ff_cold, at nice 5, took 45.7 of its 60 minutes. Each bench's
  runs spanned the wall minutes below (first start to last end, minutes after the clone, from
  the run folders' file times) and its longest run took the minutes after them.

  | Bench | Span | Longest run |
  |---|---|---|
  | steps | 0.2-82.1 | 81.9 (ff_cold) |
  | lock | 0.2-55.9 | 55.7 |
  | osc | 0.2-45.3 | 27.5 |
  | flow | 21.6-35.0 | 13.4 |
  | spur | 34.9-74.8 | 20.7 |
  | model | 57.1-74.9 | 7.1 |
  | phases, 30 samples | 69.4-82.8 | 3.5 |
  | logic | 81.9-82.6 | 0.7 |
  | core: osc_div | 0.4-46.1 | 45.7 |
  | core: cp | 0.2-32.7 | 17.2 |
  | core: div | 0.2-19.8 | 19.6 |
  | core: div_hold | 16.4-27.8 | 8.8 |
  | core: sc_charge | 19.8-27.9 | 5.3 |
  | core: noc | 23.1-32.8 | 5.9 |

## Phase path spread by device and the ranges' crossings (`make mismatch-path`, `make crossings`)

- **Which devices hold the phase path's spread** (attempt 1's design, `make mismatch-path
  CORNER=ss_hot`, benches/mismatch_path.py on the schematic of commit c0c4444; 29 runs of the
  phases deck, 12.5 minutes on 6 cores). Each device of ring stage 0 (pair, loads, tail; the band
  switches, off in the tuned band, left out), PH0's converter and its driver has its threshold
  moved by the kit's 1σ of delvto (sw_mm_vth0 / sqrt(W L m), with the nfet_01v8's size terms)
  through a source in its gate lead, and the table below gives the change of PH0's delay against
  the eight phases' grid and of its duty at the farthest lane input, largest first. The kit models
  no current-factor mismatch: deltox and mulu0 are commented out in its FET models.

| block | device | model | W/L x m | sigma Vt, mV | delay, ps | duty, % |
|---|---|---|---|---|---|---|
| conv | XM7 | pfet_01v8_lvt | 4.5/0.35 x 1 | 8.68 | +6.03 | -0.842 |
| conv | XM5 | pfet_01v8_lvt | 3/0.35 x 1 | 10.63 | -5.43 | +0.791 |
| conv | XM10 | nfet_01v8 | 3/0.3 x 1 | 4.74 | -3.66 | +0.836 |
| conv | XM9 | nfet_01v8 | 3/0.3 x 1 | 4.74 | +3.59 | -0.781 |
| conv | XM6 | pfet_01v8_lvt | 3/0.35 x 1 | 10.63 | +3.35 | -0.805 |
| conv | XM13 | nfet_01v8 | 1/0.15 x 1 | 20.41 | +3.21 | -0.318 |
| conv | XM8 | pfet_01v8_lvt | 4.5/0.35 x 1 | 8.68 | -3.20 | +0.818 |
| conv | XM1 | nfet_01v8 | 2/2 x 1 | 1.89 | -2.06 | +0.012 |
| conv | XM2 | nfet_01v8 | 2/2 x 10 | 0.60 | +0.70 | -0.006 |
| conv | XM4 | nfet_01v8 | 6/0.75 x 1 | 1.73 | -0.66 | +0.119 |
| pbuf_drv | XM1 | nfet_01v8 | 3.3/0.15 x 1 | 7.82 | +0.62 | -0.058 |
| ring | XM06 | pfet_01v8_lvt | 20/0.35 x 1 | 4.12 | +0.59 | -0.091 |
| conv | XM3 | nfet_01v8 | 6/0.75 x 1 | 1.73 | +0.57 | -0.114 |
| ring | XM04 | pfet_01v8_lvt | 20/0.35 x 1 | 4.12 | -0.57 | +0.106 |
| ring | XM01 | nfet_01v8 | 12/0.15 x 1 | 3.60 | +0.56 | -0.090 |
| conv | XM16 | pfet_01v8 | 4/0.15 x 1 | 7.56 | +0.56 | -0.057 |
| ring | XM02 | nfet_01v8 | 12/0.15 x 1 | 3.60 | -0.53 | +0.089 |
| conv | XM11 | nfet_01v8 | 2/2 x 1 | 1.89 | +0.39 | -0.053 |
| ring | XM05 | pfet_01v8_lvt | 20/0.35 x 1 | 4.12 | +0.28 | -0.036 |
| pbuf_drv | XM4 | pfet_01v8 | 20/0.15 x 1 | 3.38 | +0.27 | -0.029 |
| conv | XM14 | pfet_01v8 | 3.2/0.15 x 1 | 8.45 | -0.23 | +0.112 |
| conv | XM12 | nfet_01v8 | 2/2 x 1 | 1.89 | -0.19 | +0.057 |
| ring | XM03 | pfet_01v8_lvt | 20/0.35 x 1 | 4.12 | -0.18 | +0.046 |
| ring | XM08 | nfet_01v8 | 1/0.5 x 16 | 1.79 | +0.07 | -0.004 |
| ring | XM07 | nfet_01v8 | 2/1 x 24 | 0.57 | +0.06 | -0.004 |
| conv | XM15 | nfet_01v8 | 2/0.15 x 1 | 11.21 | -0.06 | +0.077 |
| pbuf_drv | XM2 | pfet_01v8 | 5.7/0.15 x 1 | 6.33 | -0.04 | +0.057 |
| pbuf_drv | XM3 | nfet_01v8 | 10/0.15 x 1 | 3.99 | -0.02 | +0.032 |
| root sum of squares | | | | | 11.48 | 2.041 |

  The root sum of squares, 11.5 ps, matches the 10.8 ps σ of path delay from the 30 samples of
  bench pbuf at ss_hot (commit 682f1af), so the table holds the spread: the converter 11.4 ps
  (its lvt PMOS mirrors XM5-XM8 3.2-6.0 ps each, the NMOS mirror XM9/XM10 3.6 ps each, the
  sensing inverter XM13 3.2 ps, the input pair XM3/XM4 0.6 ps each), the ring stage 1.2 ps and the
  driver 0.7 ps; duty likewise, 2.0 of its 2.04 % from the converter. This is W1's reading, now by
  simulation: sizing the converter cannot reach 1.25 ps; its mirrors and slow node must go.
- **Which devices hold the phase path's spread with attempt 2's converter** (`make mismatch-path
  CORNER=ss_hot` on the schematic of commit f69b5ce, run with WORKERS at 2, 25 runs in about 32
  minutes). Path 0 is ring stage 0, the converter of PH0 and PH4 (all of its devices, both sides)
  and PH0's driver; the method is the one above. The table lists the devices, largest first.

| block | device | model | W/L x m | sigma Vt, mV | delay, ps | duty, % |
|---|---|---|---|---|---|---|
| conv | XM1 | nfet_01v8 | 8/0.15 x 1 | 4.52 | +0.90 | -0.073 |
| ring | XM06 | pfet_01v8_lvt | 20/0.35 x 1 | 4.12 | +0.69 | -0.169 |
| pbuf_drv | XM1 | nfet_01v8 | 3.3/0.15 x 1 | 7.82 | +0.57 | -0.053 |
| conv | XM10 | pfet_01v8 | 6/0.15 x 1 | 6.17 | +0.48 | -0.049 |
| ring | XM05 | pfet_01v8_lvt | 20/0.35 x 1 | 4.12 | +0.46 | -0.129 |
| ring | XM02 | nfet_01v8 | 12/0.15 x 1 | 3.60 | -0.31 | +0.057 |
| pbuf_drv | XM4 | pfet_01v8 | 20/0.15 x 1 | 3.38 | +0.26 | -0.029 |
| conv | XM7 | nfet_01v8 | 0.5/0.15 x 1 | 44.16 | -0.13 | +0.007 |
| ring | XM04 | pfet_01v8_lvt | 20/0.35 x 1 | 4.12 | -0.13 | -0.016 |
| conv | XM4 | pfet_01v8 | 16/0.15 x 1 | 3.78 | +0.10 | -0.006 |
| ring | XM03 | pfet_01v8_lvt | 20/0.35 x 1 | 4.12 | -0.09 | -0.008 |
| ring | XM01 | nfet_01v8 | 12/0.15 x 1 | 3.60 | +0.08 | -0.110 |
| conv | XM6 | pfet_01v8 | 1/0.15 x 1 | 15.12 | -0.07 | +0.011 |
| conv | XM12 | pfet_01v8 | 6/0.15 x 1 | 6.17 | -0.07 | -0.000 |
| conv | XM9 | nfet_01v8 | 3/0.15 x 1 | 8.35 | -0.06 | +0.065 |
| ring | XM07 | nfet_01v8 | 2/1 x 24 | 0.57 | -0.06 | +0.020 |
| conv | XM2 | pfet_01v8 | 16/0.15 x 1 | 3.78 | +0.05 | +0.051 |
| conv | XM3 | nfet_01v8 | 8/0.15 x 1 | 4.52 | -0.05 | +0.012 |
| ring | XM08 | nfet_01v8 | 1/0.5 x 16 | 1.79 | -0.05 | +0.017 |
| pbuf_drv | XM2 | pfet_01v8 | 5.7/0.15 x 1 | 6.33 | -0.03 | +0.054 |
| conv | XM5 | nfet_01v8 | 0.5/0.15 x 1 | 44.16 | -0.02 | -0.026 |
| conv | XM8 | pfet_01v8 | 1/0.15 x 1 | 15.12 | -0.02 | +0.000 |
| pbuf_drv | XM3 | nfet_01v8 | 10/0.15 x 1 | 3.99 | -0.02 | +0.031 |
| conv | XM11 | nfet_01v8 | 3/0.15 x 1 | 8.35 | +0.00 | +0.000 |
| root sum of squares | | | | | 1.52 | 0.291 |

  The root sum of squares falls from 11.5 to 1.52 ps: the converter 1.04 ps (its nfet XM1 in the
  PH0 side's input inverter 0.90 ps, the output inverter's pfet XM10 0.48 ps, every other device
  0.13 ps or less), the ring stage 0.91 ps and the driver 0.63 ps (its first nfet XM1 0.57 ps).
  Converter and driver together give 1.22 ps against R9's 1.25 ps, in line with bench pbuf's 1.04
  and 1.40 ps over 30 samples. The input inverter's drive, not its threshold, now leads, and the
  input nfet counts for more than the pfet (0.90 against 0.05 ps), so a wider nfet there is the
  next step if the converter's share must fall further. Duty spreads by 0.29 %, 0.25 % of it from
  the ring.
- **The ranges' crossings** (`make crossings`, sweeps/crossings.toml on commit c0c4444: bias, osc,
  noc, div, cp, sc_charge and pbuf at ss, -40 °C, 1.71 V (ss_cold_lowv); ff, 125 °C, 1.71 V
  (ff_hot_lowv); ss_hot with the passives low (ss_hot_rclow); ff_cold with the passives high
  (ff_cold_rchigh)). The figures:

  | Figure | ss_cold_lowv | ff_hot_lowv | ss_hot_rclow | ff_cold_rchigh |
  |---|---|---|---|---|
  | IB_RING, IB_CP (bias), µA | 0.75, 0.38 | 32.5, 16.2 | 34.4, 17.2 | 13.1, 6.55 |
  | Band floor, ceiling between the trips, MHz | no oscillation read | 759.7, 1552.0 | 590.6, 1238.1 | 286.5, 1011.8 |
  | Least overlap, % | | 57.3 | 32.2 | 64.3 |
  | noc_pass | no edges | 1 | 1 | 1 |
  | cp: UP/DN slope mismatch; Ctot | no pump pulse | read; 19.46 pF | read; 19.44 pF | read; 24.62 pF |
  | vc1_charge, fC | 0.028 | 0.023 | -0.004 | 0.043 |
  | div_pass | 1 | 1 | 1 | 1 |
  | pbuf delay, duty | 583 ps, 51.7 % | 497 ps, 50.3 % | 595 ps, 49.8 % | 423 ps, 50.5 % |

  Three breaks. At ss_cold_lowv the constant-gm bias settles at a twentieth of its current
  (startup_ok = 1, but IB_RING 0.75 µA against about 30), so the ring does not oscillate in the
  osc bench, noc shows no edges and the detector never fires (the earlier pfd-ss-cold finding is
  probably this, not the detector). An operating point of the bias deck at that crossing (run by
  hand from the crossings run's deck, `op`) shows why: the start-up node ST stays at 1.637 V,
  since MS2, whose gate is NB at 0.579 V, cannot sink the long MS1's current below the slow cold
  threshold; MS3 and MS4 stay on and hold PB and PC at NB (0.577 and 0.579 V), so the core never
  leaves the start-up's grip. The start-up's release is to be mended (MS2 stronger or MS1 weaker,
  checked at every crossing). At ff_hot_lowv the lowest band frequency is 759.7 MHz, over the specification's 600, so
  N = 24 and 28 cannot lock there. At ff_cold_rchigh the bias is at 0.4 of its nominal (the high
  resistor sets the current) and the filter's capacitance is 24.6 pF against 19.4. None is
  mended yet (`signoff/pending`, crossing-*): the bias comes first, since the others move with it.
- **The bias at ss, -40 °C, 1.71 V held itself at a twentieth of its current.** Cause: the
  start-up kicked PB and PC to NB, and NB sat at 0.58 V, where the PMOS mirrors (|Vt| about 1 V
  there) and their cascodes, gated at the same 0.58 V, had no headroom; the core and the kick
  made a stable state at IB_RING 0.77 µA (a scratch transient of bench bias's ramp, 230 µs). With
  PC kicked to VSS alone, the operating point found the right state but the ramp still stuck
  with PB at NB. Fix: MS3 and MS4 pull PB and PC to VSS while ST is high. Bench bias at the three
  corners and four crossings (`signoff sim sweeps/crossings.toml bias`, commit 7ec968b):
  startup_ok 1 everywhere, IB_RING 13.41 µA at the crossing, and 20.041, 20.628 and 20.474 µA at
  tt, ss_hot and ff_cold, as before the change.
- **The detector did not arm at ss, -40 °C, 1.71 V.** Once the bias started, bench noc there
  still measured no UP or DN pulse after the first: xu rose to 0.65 V and stayed. Cause: its
  keeper's NMOS (W0.42/L1, gate at VDD) sank 44.6 µA, as much as the arming stack of two PMOS
  (W1/L0.15) could give at that crossing (scratch run of the noc deck). Fix: the xu and xd keepers
  at L = 3. Lengthening the yu and yd keepers too moved the reset at ss_hot to 505 ps (budget
  500), since their gates load upi and dni, so they stay at L = 1.
- **The detector's reset lasted 3.9 ns at the same crossing.** Cause: the starver's gate vb came
  from a PMOS diode over a 1.5 MΩ resistor, so its overdrive was VDD - |Vtp| - Vtn, near zero
  at ss, -40 °C, 1.71 V (vb 0.645 V). Fix: an 8 µm xhigh-poly resistor (about 60 kΩ) into an NMOS
  diode (W1/L0.5) sets vb, and M49 mirrors it by 8, so the current follows (VDD - Vtn)/R. Bench
  noc (`signoff sim sweeps/crossings.toml noc`, commit 5fc5e1e): reset 385, 477 and 336 ps at
  tt, ss_hot and ff_cold; 547 ps at ss, -40 °C, 1.71 V; 355, 455 and 362 ps at the other three
  crossings. With a 10 µm resistor the crossing gave 562 ps and ss_hot 496 ps; the gates' own
  delay holds most of the 547 ps, so the crossing stays over the noc budget's 500 ps (listed,
  pfd-reset-ss-cold). Bench cp there: UP and DN slopes 0.010129 and 0.010317 fC/ps, 1.84 % apart.
- **The loop at ff_cold with the passives high** (`signoff sim sweeps/crossings.toml model
  --corner ff_cold_rchigh`, commit b9c6bf4, the model bench now part of the crossings): the
  trim sets pump code 55, the filter measures 24.8 pF, bandwidth 784.6-819.4 kHz and phase
  margin 63.5-63.8° at N = 24, 28, 32, so the low bias (IB_RING 13.1 µA) is trimmed out; the
  jitter estimate reads 27.9-28.3 ps.
- **Attempts 2 and 3 together: the converter's lighter load and the band bank.** With the new
  converters on the new ring (merge commit a43f4d1, band unit 2.85 µm), the phases bench at ss_hot
  gave spacing 8.97 ps mean + 3σ and duty 49.33 / 50.75 % (`signoff sim signoff/pll.toml phases
  --corner ss_hot`, 30 samples), and the lock bench at tt locked (power 14.90 mW). The bands moved
  up again with the lighter converter load: the ceiling at ss_hot rose to 900.9 MHz, and at ff,
  125 °C, 1.71 V the osc bench lost its monitor reading (VC_LOW and VC_HIGH both rose to 1.74 V at
  59.4 µs of the VCTRL ramp and stayed high with VCTRL at 0.9 V, the bias steady; scratch rerun of
  the bench's first transient), so that crossing gave no band figures (vc-mon-glitch, since answered by the logic's filter, review K2). Fix for the
  floor: the band unit grows to 3.1 µm square (about 21 fF). The osc bench then gives the figures
  below (`signoff sim sweeps/crossings.toml osc --corner tt,ss_hot,ff_hot_lowv` and `signoff sim
  signoff/pll.toml osc --corner ff_cold` on commit d6b038f), with the monitor read at every one.

  | corner | fmin, MHz | fmax, MHz | overlap, % | largest step, % | band at 800 MHz, Kvco MHz/V | ring power, mW | df/dVDD, MHz/V |
  |---|---|---|---|---|---|---|---|
  | tt | 295.0 | 994.7 | 46.8 | 10.4 | 1, -291.3 | 5.24 | +337.9 |
  | ss_hot | 270.9 | 900.1 | 22.5 | 10.6 | 1, -202.5 | 5.59 | +263.6 |
  | ff_cold | 352.8 | 1152.5 | 61.9 | 9.4 | 3, -346.7 | 6.26 | +428.4 |
  | ff_hot_lowv | 542.3 | 1299.8 | 28.9 | 7.3 | 7, -147.5 | 7.71 | +277.0 |

  The phases bench on the same commit: spacing 8.90 ps mean + 3σ (unmet, 8 allowed), lowest duty
  49.28 % and highest 50.69 % at mean ∓ 3σ (met), the ring tuned to 800.6-803.4 MHz in band 0 or
  1 (`signoff sim signoff/pll.toml phases --corner ss_hot`, 30 samples). The spacing row stays
  unmet after attempt 1 (sizing, 48.2 ps), attempt 2 (converter, 9.62 ps on the old ring) and
  attempt 3 (ring pairs at L = 0.3 and longer low-Vt loads, 8.90 ps with attempt 2): each path
  now spreads by about 1.3 ps (converter 1.04, ring 0.69, driver 0.63 in the two tables above),
  and the next steps are a wider input nfet and driver, then resistive averaging of neighbouring
  phases. The first band guess of the loop benches (benches/bands.py) is refitted to these bands.
- **The drawn ring at the crossings: the bands' overlap breaks.** `signoff sim
  sweeps/crossings.toml osc` on the extracted vco (the sweep now simulates the drawn block as
  the sign-off does; run folder /work/scratch/cross_osc, outside CI) gave, at ff, 125 °C,
  1.71 V: floor 586.9 MHz, ceiling 1297.6 MHz, overlap 9.92 % against 10, IB_RING 40.3 µA; at
  ss, 125 °C, 1.71 V with the passives low: floor 500.8 MHz, ceiling 1101.7 MHz, overlap -3.79 %
  (a gap between two bands), IB_RING 42.9 µA. The bias current follows the bias resistor, so low
  passives nearly double the ring's current; each band then tunes a smaller share of its
  frequency. Not mended (`signoff/pending`, crossing-drawn-overlap). The two cold crossings had
  not finished when this was recorded.
- **The drawn ring at the cold crossings and the model there.** `signoff sim
  sweeps/crossings.toml osc --corner ss_cold_lowv,ff_cold_rchigh` (commit ffc4e96, whose
  crossings sweep named the schematic leaves in the model bench's cells and now names the drawn
  vco): at ff, -40 °C, 1.89 V with the passives high the bench ran all sixteen bands and the
  IB_RING points, then its VDD - 10 mV point gave no edges and its measures failed, so no
  figure was printed; the slow cold crossing's run was stopped after 58 CPU minutes without
  an end (no band reaches 800 MHz there, crossing-band-ss-cold). The model bench at N = 32 (same commit): 809.2, 811.4 and 799.5 kHz,
  62.9, 62.8 and 63.6 deg, jitter 11.1, 24.0 and 25.5 ps at ff, 125 °C, 1.71 V; ss, 125 °C,
  1.71 V with the passives low; and ff, -40 °C, 1.89 V with the passives high; at ss, -40 °C,
  1.71 V its band search stopped on a measure out of its window (no band there reaches the
  target). Not mended; listed under crossing-drawn-overlap and crossing-band-ss-cold.

## Jitter by the impulse sensitivity (bench `model`)

The model bench now takes the ring's noise from its impulse sensitivity (model/noise.py,
benches/ring_noise.py). The loaded ring at the lock point takes 20 charge kicks a site, spread over
the cycle and four periods apart, in one transient for each kick size (0, 1 and 2 fC, side by
side); a kick's phase shift is read from O0P's crossings two periods after it. The sites are the
ring node (O0P to ground) and the tail node (T0 to ground); the pair's site, out of O0P into T0,
is the node's function less the tail's. Each device of stage 0 (pair, both loads, both tails) is
then held at 16 points of one cycle for a .noise run of its drain current, and its thermal part
(at 1 GHz) and flicker excess are weighted by the function's mean square and its DC part. The
lines (VCTRL to tail current, IB_RING, VBP), the pump, the switched resistor, the REF and FB
edges (benches/edge_noise.py), the supply at the architecture's 0.3 µV/√Hz and an assumed
reference are added at the output through the loop's transfers, 10 kHz to 12.5 MHz. Every figure
is an estimate from simulated sensitivities and device noise.

- **Attempt 1: the supply rail (C1 and C2 on VDD) with every source in.** On the schematic of
  commit 71640e8 the estimate at N = 32 reads 21.99, 19.05 and 25.69 ps at tt, ss_hot and ff_cold
  against 15 (`signoff sim signoff/pll.toml model --corner C --at n=32`, the noise model of the
  next commit on that schematic). The ring's devices give 5.4-5.8 ps of it; the closed-form
  thermal estimate and the function agree to within 2.2-3.7 dB on the free-running ring at 1 MHz
  (-98.3 against -100.9 dBc/Hz at tt), and the 1 and 2 fC kicks give functions within 1.5-5.4 %
  rms of each other. The two bias lines hold the rest. Jitter by source at ff_cold, the worst
  corner, in ps:

  | total | ring devices | VCTRL line | IB_RING line | VBP line | supply | SC resistor | pump | edges | reference |
  |---|---|---|---|---|---|---|---|---|---|
  | 25.69 | 5.80 | 16.76 | 15.21 | 7.51 | 6.85 | 2.37 | 2.18 | 0.51 | 0.38 |

  Cause: the IB_RING line reaches the tails through a filter whose corner (about 47 kHz) sits an
  octave under the loop's bandwidth, so bias_cgm's and MB1's flicker pass near 800 kHz, where the
  loop suppresses least; the VCTRL line's small diode MDV (six units of 1/0.5) carries its flicker
  into the control tails at four times its current.
- **Attempt 2: the IB_RING filter's corner down fourfold.** MCF from 5 to 20 units of 10/10
  (about 17 pF), RF kept. A scratch .noise of the ring deck at tt put VBNF's noise at 1 MHz at
  1.36 nV/√Hz against 4.26 (RF at 1.5 MOhm as well: 0.59); the larger resistor was left out, since
  it lengthens the filter's settling further. At ff_cold the estimate reads 21.35 ps (IB_RING line
  6.21 ps; `signoff sim` model at ff_cold, N = 32, the same noise model on this schematic), and
  21.40 ps with the pair's site taken from the node and tail kicks, which cut the bench's CPU from
  11.5 to 8.4 minutes. The VCTRL line (16.8 ps) now holds most of it.
- **Attempt 3: the control line's diode.** A scratch .noise of the ring deck at tt (schematic of
  attempt 2) put the VCTRL line's input noise at 1 MHz at 111 nV/√Hz with MDV, M08 and MR5 in
  units of 1/0.5, 70 with units of 2/1 and 50 with 4/2; MV at four times its area changed nothing,
  so MDV's flicker, which reaches the tails at four times its current, holds the line. Four forms
  were run as uncommitted changes, the first three on the schematic of attempt 2 and the last on
  the merge commit 00b519d (`signoff sim` model at ff_cold, N = 32, and osc at ss_hot):

  | form | jitter at ff_cold, ps | VCTRL line, ps | Kvco at ff_cold, MHz/V | osc at ss_hot |
  |---|---|---|---|---|
  | MDV, M08 and MR5 at 4/2 | 13.49 | 5.83 | -329.7 | windows not clean |
  | MDV alone at 4/2 | 13.23 | 4.20 | -246.7 | overlap -42.4 %, supply ratio 0.49 |
  | MDV alone at 2/1 | not run | not run | not run | overlap -4.9 %, supply ratio 0.56 |
  | MDV 1:1 with a stage (24 units of 1/0.5), MV at 120/1, RV at a quarter | 14.04 | 5.62 | -126.7 | ceiling 793.9 MHz, overlap -93.9 % |

  The first form meets the row at ff_cold, but VBNV now carries about 7 pF of gate and settles in
  about 13 ns, where the osc bench opens each window 1.7 or 3.2 ns after VCTRL's step and checks
  the first cycle against the window's mean to 0.5 %: every band at ss_hot read off. MDV longer
  than the units it feeds sets a mirror ratio that moves with VCTRL and the corner, and the bands
  lose their overlap. The 1:1 diode, meant to keep VBNV fast with its area, moved the V-to-I's
  transfer (Kvco at ff_cold -126.7 against -342.2 MHz/V), cause not traced. None was taken. The
  next step is the first form with the osc bench's windows opened about 30 ns after each step,
  about half as much again of that bench's time.
- **The design as it stands: attempt 2 with the supply work's attempts 2 and 3** (merge commit
  00b519d, `signoff sim signoff/pll.toml model --corner C --at n=32` and `osc --corner C`). The
  bands stay met and supply_sensitivity reads 0.0743, 0.1170 and 0.1542 at tt, ss_hot and ff_cold
  (0.0903 at ss_hot before MCF grew; the larger filter also leaves VBNF's opening step at 0.45,
  0.58 and 0.34 mV against 0.28, 0.46 and 0.16). The `bias` bench starts at ss_hot and ff_cold
  (IB_RING 20.36 and 19.87 µA). Jitter by source at N = 32, in ps:

  | corner | total | ring devices | VCTRL line | IB_RING line | VBP line | supply | SC resistor | pump | edges | reference |
  |---|---|---|---|---|---|---|---|---|---|---|
  | tt | 18.94 | 4.72 | 14.08 | 4.04 | 9.96 | 3.76 | 2.04 | 2.04 | 0.45 | 0.38 |
  | ss_hot | 15.83 | 4.77 | 10.64 | 3.17 | 8.76 | 4.57 | 1.67 | 1.90 | 0.67 | 0.38 |
  | ff_cold | 21.67 | 5.14 | 16.76 | 4.75 | 9.41 | 6.42 | 2.26 | 2.13 | 0.31 | 0.39 |

  The row stays unmet after three attempts; the VCTRL line (attempt 3's diode, not taken) and the
  VBP line, which grew with the wider fixed tail's replica (7.5 to 9.4 ps at ff_cold), hold it.
  The phase noise by source at tt, N = 32, is doc/plots/phase_noise_tt.png (model, this run).

## The control line in 4/2 units (benches `osc`, `phases`, `model`, `steps` and the band fits)

MDV, MR5 and the stages' M08-M38 were moved from units of 1/0.5 to units of 4/2 (review Z1), with
the drawn `vco` redrawn to match (each stage's M8 two rows of twelve 4/2 fingers about one VBNV
gate bar, MDV and MR5 one block of two rows of six, the cell 190.6 x 139.9 um against 190.6 x
132.4; `signoff run signoff/vco.toml` on the layout commit 19a4012: SIGNOFF PASS, DRC 0, LVS match,
band_ceiling_drawn 978.71, 883.66 and 1140.86 MHz at tt, ss_hot and ff_cold, the layout fault
caught at 758.29 MHz). The benches were made to wait for the slower line. The change was then
taken back, schematic and layout both (commit fd99552), because the loop benches' transistor
rings no longer matched their fits; the benches' waits stay, and with the 1/0.5 units they come
to the ring's own settling.

- **The osc bench opened each window 1.7 or 3.2 ns after VCTRL's step.** With the 4/2 units the
  control line's time constant, from AC runs of the schematic ring (a scratch deck of the osc
  bench's ring, bias and loads), ran 7.4-18.5 ns at tt, 10.1-24.7 ns at ss_hot and 5.5-12.4 ns at
  ff_cold from 0.55 to 1.15 V (about 0.6 ns at 1/0.5). Fix: the bench reads the line's pole at
  each level from an AC run (the -3 dB point of the ring rail's current against VCTRL; the tails
  carry 17 times the V-to-I's own current, so it sits on VBNV's pole) and opens each window once
  five time constants would leave a 0.25 V step (5 + ln(dV/0.25 V), at least three, for smaller
  steps), with the levels from the window's high end down. On the 4/2 extraction the waits were
  39-71 ns at ss_hot and the bench took 18.0 wall minutes there beside the other corners' osc and
  model runs (13 in the CI run of commit d36fb6c).
- **With the hold released after the first window, the VCTRL steps' kicks stayed on VBNF.** At
  ss_hot (4/2 extraction, bands 0-9) the same bands read 0.38-0.60 % lower with the levels run
  from the top down than from the bottom up, and V(VBNF) - V(IB_RING) read 0.86-1.79 mV against
  -0.17-0.80 mV. Fix: TAIL_HOLD stays high through the osc bench's band runs; RF carries no DC
  current, so VBNF sits at IB_RING's level as with the hold open. The kick then read at most
  0.112, 0.059 and 0.030 mV at ss_hot, tt and ff_cold.
- **The phases bench tuned from a 50 mV step read 2.2 ns after it.** With the slower line the
  second frequency would have read almost the first. Fix: two runs, each held at its level from
  the start. Two samples at ss_hot on the 4/2 extraction (`signoff sim phases --corner ss_hot
  --samples 2`) tuned to 799.06-799.68 MHz, 1.6 CPU minutes a sample.
- **The band fits read each level 5 ns after a 0.15 V step.** Fix: `bands.py` measures each fit
  level's time constant by an AC run of VBNV in the band search's ngspice session and waits 4.5
  of them (at least the ring's own 5 ns) after each step. On the 4/2 extraction at tt (spur
  bench, N = 32): 19.2 to 7.7 ns from 1.15 to 0.55 V, the band and fit in 4.50 CPU minutes,
  spur -65.0 dBc. The model and steps benches carry the line's pole in the loop.
- **The loops' transistor rings ran 0.45-0.50 % fast at the fits' lock points, and lock and
  steps failed.** The CI run of commit 722050d (4/2 units, fits from the top down after the
  waits; stopped after the steps and lock benches) printed ring.start_error_ppm 5017, 4447 and
  4835 at tt, ss_hot and ff_cold (-349, -426 and +88 in the CI run of commit 7bdb080), lock 0 at tt
  and ss_hot (the transistor run's error from +299 to -879 ps at tt), and settle_phase 125.5 and
  115.7 %, settle_freq 57.7 and 52.7 % at tt and ss_hot. Cause, most likely: the ring starts from the DC
  point, and IB_RING and VBNF settle over hundreds of ns after it (at tt, hold high, the loaded
  ring at VCTRL = 0.85 V: VBNF 0.7313 V at 2 ns, 0.7306 at 60, 0.7299 at 240 and still falling,
  with the 1/0.5 units the same within 0.1 mV; f 782.3 MHz from 60 ns against 779.6 from 200 ns).
  The loop decks open TAIL_HOLD at 90 ns, so their rings keep VBNF about 0.6 mV high through RF's
  microseconds, while the new fit read most levels later, nearer the settled VBNF: the fit's
  lock point left the transistor ring fast. The old fit, read from 60 ns at the 5 ns waits,
  matched the loop decks by reading early as they run. The 4/2 units were taken back with the
  fits' old order (commit fd99552).
- **The start's kick on VBNF, measured, and the fits run as the loop decks start.** A scratch
  deck of the spur bench's loaded ring on the 4/2 extraction (tt, band 2, VCTRL 0.85 V, 1.45 us)
  read, with the hold high throughout, VBNF 0.73058, 0.73026, 0.73003, 0.72983 and 0.72979 V at
  60, 100, 150, 300 and 600 ns and f 782.3, 781.0, 780.1, 779.2 and 779.1 MHz: the ring's start
  kicks VBNF up by about 0.8 mV, and the kick drains through the hold and MB1 with a time
  constant of about 80 ns. With the hold released at 90 ns through the kit inverter, as in the
  loop decks, VBNF stayed at 0.73049-0.73042 V from 100 ns to 1.4 us (RF's microseconds) and f
  at 781.9-782.1 MHz, 0.38 % above the settled ring. Fix (commit 9e3328b, now on branch `attempt/z1-retake`): each fit
  level is a run of its own that starts the ring from .ic at its level and releases the hold
  at 90 ns through the same inverter, read once the hold has opened and five of the control
  line's time constants have passed since the start. The fit at tt read 781.7 MHz at VC_MID
  against 782.1 for the released ring; it costs about 2.4 CPU minutes against 1.5 for the
  stepped sweep. With the 4/2 units back (commit db0adeb), `signoff sim` on the extraction
  printed ring.start_error_ppm 62.6 at ff_cold (steps) and lock 1 at tt (lock, transistor
  run's error +297 to -32 ps, 14.95 mW).
  Lock held at ss_hot too (14.11 mW), and steps at ff_cold printed settle_phase 16.06 % and
  settle_freq 17.00 % (17.75 and 19.93 in the CI run of commit e7870b3 on the 1/0.5 units),
  54.6 CPU minutes against 62.0; the transistors' frequency step still peaks 14 % above the
  model's (991 against 871 ps), so the aim of 15 % is not reached there.
- **Jitter with the 4/2 units on the extraction.** `signoff sim model` at each corner and N
  (commits 9e3328b to 2342ff4, which differ only in its bias-point check) printed 10.70, 11.02 and 11.65 ps at tt (N = 24, 28, 32), 10.67,
  12.56 and 14.12 at ss_hot and 11.40, 11.46 and 12.60 at ff_cold, with bandwidth 784.9-829.8
  kHz, phase margin 60.2-61.3 degrees and VBNV's pole 13.6, 16.8 and 20.8 MHz at ss_hot, tt and
  ff_cold (N = 32). The row is met at every corner and N; the aim of 12 ps is not, at ss_hot,
  N = 28 and 32, where the supply share (10.9 ps at N = 32, at the assumed 0.3 uV/rtHz) leads
  the VBP line (5.9), the control line (3.9) and the IB_RING line (3.0).
- **The clean-clone CI run of commit 1a36088 failed, and the 4/2 units were taken back a
  second time.** The run (4/2 units, each fit level run as the loops start, the model bench's
  bias-point check) met jitter at every corner and N (10.70-14.12 ps, the figures above),
  bandwidth, phase margin (60.2-61.3 degrees), spur (-50.2 dBc at worst), lock (1 at all
  three corners), power (14.95 mW) and the osc bench's bands (ceiling 972.5 and 879.0 MHz,
  overlap 49.1 and 22.5 % at tt and ss_hot; 15.5 % at ss_hot on the 1/0.5 units), and steps at
  tt and ff_cold (phase 14.42 and 16.06 %, frequency 9.36 and 17.00 %). Two benches failed:
  - *steps at ss_hot exited in its REF alignment* ("REF's first edge at -11.20 ns"). The
    first pre-run (REF from 10.09 ns) put FB 13.86 ns after REF_D; `align` moved REF to 23.99
    ns to meet the static offset, and the second pre-run's FB then ran 4.95 ns after REF_D:
    the dividers are released on REF_D's first edge (W5), so moving REF moved the release and
    FB by one /4 period (5 ns) more than the alignment assumed. The judged FB edge then lay
    past the second pre-run's end, its error was read against the edge before (-35.1 ns), and
    the correction put REF's first edge before zero. The earlier CI runs placed REF near the
    first pre-run's start and never crossed a /4 edge. Not mended: `align` must keep the
    release where the first pre-run had it (or repeat the pre-run until FB lands on its aim),
    and check that the judged edge lies inside the run.
  - *phases sample 27 (ss_hot) found no tuning.* Its deck's operating point put VBNF at about
    0 V while IB_RING sat at 0.717 V with the hold high (scratch rerun of the run folder's
    deck), a point that violates the current balance at VBNF and that ngspice's dynamic gmin
    stepping accepted; with the fixed tails off, band 0 ran at about 314 MHz, the tuning
    extrapolated VCTRL to -0.21 V and the measure found no edges. It is the same family as
    model-bias-op: the ring's bias point must be checked (or steered) in every deck that
    starts the ring from an operating point.
  The change is kept on branch `attempt/z1-retake` (commits db0adeb to 1a36088), and the
  project's tree is back at commit 8ac6c19's (the last green clean-clone CI run, commit
  e7870b3, with documents). The run took 85 minutes to the end of its spec group and fault
  check.
- **The model bench's pole and VBP line (review Z1, Z2), kept.** The model bench measures VBNV's
  pole at the lock point by an AC run and carries it in the sampled loop; the VBP line is taken
  with VBNV and VBNF held, which removed 24-36 % of that line's power, counted twice before. On
  the 1/0.5 extraction (scratch clones of commit 2584239) jitter moved from 16.60/15.90/16.63 to
  16.01/15.31/15.91 ps at tt (N = 24/28/32), from 13.06/13.50/15.11 to 12.56/13.02/14.52 at
  ss_hot and from 19.41-19.47 to 19.00/18.85/18.36 at ff_cold; the pole read 87-171 MHz. On the
  schematic with the 4/2 units (`--schematic`) it read 11.09/11.99/12.44, 11.52/12.52/15.44 and
  12.42/13.64/15.09 ps: the VCTRL line fell to 3.3-5.2 ps, the supply share (4.9-12.6 ps at the
  architecture's assumed 0.3 uV/rtHz) held the row at ss_hot and ff_cold, and the pole read
  14.0-15.2, 9.5-13.5 and 19.3-20.3 MHz at tt, ss_hot and ff_cold, under the ring row's 15 MHz at
  tt and ss_hot, with 59.2-61.0 degrees of phase margin. The `--schematic` runs had read the
  ring's inner nets under the extraction's flat names before (`sim.vco_drawn`), so no earlier
  `--schematic` figure of the model bench on the drawn configuration stands.
- **Each rail alone (review Z3).** The osc bench prints df/dVDD on the ring's rail alone (ring,
  replica, V-to-I, band switches; VCTRL moves with it) and on the converters' rail alone beside
  the whole (own rows supply_ratio_ring and supply_ratio_conv). On the 4/2 extraction (commit
  f0b930d, `signoff sim osc --corner C`) the whole read 0.214, 0.507 and 0.174 at tt, ss_hot and
  ff_cold, the ring's rail 0.352, 0.761 and 0.243 and the converters' rail 0.146, 0.236 and
  0.072. A replica amplifier was designed on the 4/2 schematic (scratch decks, not taken): a
  one-eighth replica of one stage side (MA1-MA6) against the existing reference branch, a PMOS
  OTA (pair 16/4 lvt, mirror 4/16, about 10 uA, 8 pF on its output) that drives a third tail in
  every stage (M09-M39, eight 4/1 units, about 0.1 mA, M07 down to 24 units), MR1 as an
  nfet_03v3_nvt cascode on VBNF, the pairs low-Vt, every tail unit two fingers on one drain, MV
  at 60/2 and about 70 kOhm on the replica's output. The ring's rail alone then read 0.006, 0.014
  and 0.024 (|Kvco| 309, 232 and 361 MHz/V; ring 6.94 mW at tt), the amplifier's loop 40.8, 38.6
  and 41.0 dB with 86-88 degrees of margin; but the converters' rail alone still read 0.135,
  0.190 and 0.046, a VCTRL step settled with a slow tail of about 8 % of the step over 250 ns,
  the amplifier's line carried 222 nA of noise against the VCTRL line's 59 nA on a stage's tail
  (10 kHz-10 MHz, tt), and the native device has no process corners in the kit. It is the next
  attempt for supply_sensitivity and supply_ratio_ring, with the converters' rail beside it.
- **The model bench's ring deck found a spurious operating point at ss_hot, N = 32.** In the
  clean-clone CI run here of commit e7870b3 (band 1, VCTRL 0.725 V) the deck's operating point
  put VBNF at -1.48 V and IB_RING at -0.86 V (the deck rerun by hand with a print of both), so
  the IB_RING line read 1551.7 ps and the row's figure there is no measurement; the other lines
  add to about 13.8 ps. Cause: most likely the far solution of the xhigh_po filter resistor's
  model that the osc bench meets with `.option rshunt` and a `.nodeset`. A `.nodeset` of both
  nodes at 0.73 V left the same point (`signoff sim model --corner ss_hot --at n=32`, scratch),
  and a check that fails the bench there would leave the met bandwidth and phase margin rows
  without a value, so neither was taken. Fix, in part (commit d07221c, on branch
  `attempt/z1-retake`, not in the tree): the deck prints IB_RING and VBNF at its
  operating point, and one with VBNF more than 1 mV from IB_RING (RF carries no DC current) or
  IB_RING under 0.3 V leaves jitter_ps and its parts unprinted, so the row fails there, while
  bandwidth and phase margin, printed before, stand. On the 4/2 extraction the same run
  (`signoff sim model --corner ss_hot --at n=32` on commit d07221c before its check) found the ring's
  own point (IB_RING 0.7163 V, VBNF 5 uV below it) and printed 14.12 ps.
