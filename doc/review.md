# Review table

Each finding of the design review of the architecture (R1-R10) and of the second review of the
plan (S1-S4, `doc/design_review.rst`), the test or run in this project that answers it, and its
state. "Open" names the area that will answer it. Figures name the run that made them.

| # | finding | answered by | state |
|---|---|---|---|
| R1 | pump pulse on the SC switch edges | `noc` delays REF by t_d into REF_D; own bench `noc` (`tests/own_benches.sh`, run by CI at tt) prints the pulse-to-phi2 margins, gaps and early-phase leads and fails outside the budget; the `spur` bench at +/-1 ns comes with the spur row | noc_pass = 1 at tt, ss_hot, ff_cold with the wire loads (bench `noc`, signoff sim): pulse start 1.31-2.20 ns after phi2 fully on, pulse end 12.1-14.9 ns before PH2E falls, gaps >= 1.31 ns, early leads >= 0.76 ns, phases >= 17.8 ns, reset 366-464 ps, skews <= 5.4 ps; spur bench open (spur) |
| R2 | trim forcing drives the pump out of compliance | `sc_filter` has TRIM_SHORT; the `cp` bench runs one forced pass (TRIM_SHORT = 1, CP_EN = 0, FORCE_DN 8 periods) and prints VCTRL's step against k*Icp*T/(C1+C2) | trim_step_err_pct -0.46 / -0.51 / -0.48 % at tt / ss_hot / ff_cold (bench `cp`, signoff sim, clocks from kit inverters); VCTRL rises ~0.19 V from 0.85 V, inside the window. The ramp lands on C1 + C2 + Csc (22.0 pF at tt), which the model's trim equation must use: answered for the pump and filter; the trim itself is open (logic) |
| R3 | trim counts too coarse, passes off-centre | open: the logic (`icp_trim`, M = 4096) and the model's trim equation | open (logic, model) |
| R4 | trim divides by bad counts | open: logic scenario "trim with delta-c of 0, negative and overflowing" | open (logic) |
| R5 | lock point outside the window, drift, LOCK_WAIT for ever | `vc_mon` window comparators exist; `osc` prints each band's range between the monitor's trip points; the logic's band stepping and LOCK_WAIT timeout are open | monitor trips 0.600/0.622 V and 1.102/1.079 V (scaled to 1.8 V) at all corners (bench `bias`); band overlap between the trip points 56.3 / 36.6 / 74.0 % at tt / ss_hot / ff_cold (bench `osc`); the logic is open |
| R6 | lost reference runs the loop away and leaves LOCKED set | `osc` runs the extreme bands at VCTRL = 0 and VDD with the divider counting; the watchdog is open (logic) | `osc_div` (own bench, CI at tt): band 0 at VCTRL = 0, 1251.5 MHz, and band 15 at VDD, 371 MHz, each divided by exactly 32 (div_ok_fast = div_ok_slow = 1); the /4 counts to 4.0 GHz at ss_hot with the wire loads (scratch sweep); watchdog open (logic) |
| R7 | N or registers changed while running, reset mid-sequence | own bench `div` (CI at tt): div678 from each unused state, at each NSEL, and NSEL changed while running; the registers and reset are open (logic) | div_pass = 1 at tt, ss_hot, ff_cold with the wire loads (bench `div`, signoff sim): every start state reaches N = 24, 28, 32, NSEL 8->6 and 6->8 while running without a wrong period; registers, reset open (logic) |
| R8 | bias-line noise missing from the jitter budget | IB_RING low-passed in `ring`; `osc` prints df/dIB_RING; the noise line in `noise.py` is open (model) | IB_RING filter pole 53.8 / 47.3 / 62.7 kHz at tt / ss_hot / ff_cold; df/dIB_RING 23.0 / 20.4 / 21.8 MHz/uA (bench `osc`); noise.py open (model) |
| R9 | spacing budget per pair, worst of eight | `conv` sized for sigma(Vos) <= 2.5 mV; the `phases` bench is open (phases, layout) | open (phases) |
| R10 | the whole-loop bench cannot run in its time | `lock` is a bench of its own; its runtime is below | CI run on commit 644b0ed: the runtime table below; not locked within CI's time at any corner |
| S1 | window monitor aborts a healthy acquisition | `lock` prints VCTRL's swing after CLOSE and the monitor's trips; the sequencer's rule is open (logic) | CI run (commit 644b0ed): after CLOSE, VCTRL stayed within 0.849-0.888 V at tt (first 2.0 us) and 0.808-0.839 V at ss_hot (2.5 us), with no VC_LOW or VC_HIGH trip (phase-aligned close); the sequencer's rule is open (logic) |
| S2 | LOCKED with the loop open after REF starts late | open: sequencer rule and two logic scenarios (`doc/design_review.rst`) | open (logic) |
| S3 | stopped REF rails VCTRL before the watchdog | `osc` runs the slowest band at VCTRL = VDD (the ring keeps running); watchdog rule open (logic) | `osc_div` runs band 15 at VCTRL = VDD: the ring keeps running (371 MHz at tt) and the divider counts it, so the "ring stops, watchdog freezes" part does not hold here; the rail part does; watchdog open (logic) |
| S4 | band rows pass where the monitor forces restarts | `osc` measures band ranges between the trip points 0.60 V and 1.10 V | fixed: fmin/fmax/overlap between 0.60 and 1.10 V: 399.7 / 1082.8 MHz / 56.3 % at tt, 356.1 / 994.1 / 36.6 at ss_hot, 507.1 / 1303.4 / 74.0 at ff_cold (bench `osc`, signoff sim); the logic scenarios open (logic) |

## R10: runtime of the whole-loop bench

Measured in CI on a clean clone of commit 644b0ed (`.ci/run`, 8 cores; the three corners of `lock`
ran side by side with `osc`, the own benches and the behavioural loop; whole CI ~63 minutes):

| corner | band, f at VC_MID | Kvco | code | simulated | CPU | rate | outcome |
|---|---|---|---|---|---|---|---|
| tt | 3, 808.9 MHz (+1.1 %) | -280.9 MHz/V | 41 | 2.0 us at the last checkpoint | 60 min, then the bench's time-out | ~1.47 s/ns | phase error -170 ps and falling; not locked |
| ss_hot | 2, 796.4 MHz (-0.45 %) | -212.5 MHz/V | 54 | 2.5 us | 53.0 min | 0.047 us per CPU-minute (1.27 s/ns) | phase error -7 ps, 8 of 32 edges under 50 ps; not locked |
| ff_cold | 7, 793.4 MHz (-0.8 %) | -324.9 MHz/V | 36 | under 1.5 us | 60 min, then the time-out | > 2.2 s/ns | no checkpoint reached |

Before that, a 20 ns piece of the tt deck (6,464 equations, ~1,250 BSIM4 devices) took 1.7 s/ns on
the sparse solver; KLU saves ~15 %; device bypass saved ~40 % but moved the ring 4.5 % slow and was
dropped (doc/failures.md). The transistor loop behaves as the behavioural one: phase-aligned close,
the band's error pulls VCTRL, VC1 follows through the switched-capacitor zero with its slow tail
(`doc/plots/lock_tt.png`, `doc/plots/lock_ss_hot.png`). The behavioural loop with tt's measured band,
Kvco and code (`benches/loop_behav.sp` with the ring at 808.9 MHz and -281 MHz/V, a scratch run) puts
the first of 32 edges under 50 ps at 4.47 us, so lock is declared at ~5.8 us and power is known at
~6.3 us: ~2.4 hours of CPU at tt, against 30 minutes targeted and CI's 75. ss_hot needs ~3.3 us.
The span is therefore 2.5 us and the rows lock and power stay pending. The ways out are a decision
for the architecture: run `lock` outside the 75-minute CI (a nightly of ~2.5-3.5 hours a corner), a
start nearer the lock point than the specification's precharged VC_MID allows as written, or a
faster loop deck.
