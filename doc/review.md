# Review table

Each finding of the design review of the architecture (R1-R10) and of the second review of the
plan (S1-S4, `doc/design_review.rst`), the test or run in this project that answers it, and its
state. "Open" names the area that will answer it. Figures name the run that made them.

| # | finding | answered by | state |
|---|---|---|---|
| R1 | pump pulse on the SC switch edges | `noc` delays REF by t_d into REF_D; own bench `noc` (`tests/own_benches.sh`, run by CI at tt) prints the pulse-to-phi2 margins, gaps and early-phase leads and fails outside the budget; the `spur` bench at +/-1 ns comes with the spur row | RESULT_R1 |
| R2 | trim forcing drives the pump out of compliance | `sc_filter` has TRIM_SHORT; the `cp` bench runs one forced pass (TRIM_SHORT = 1, CP_EN = 0, FORCE_DN 8 periods) and prints VCTRL's step against k*Icp*T/(C1+C2) | RESULT_R2 |
| R3 | trim counts too coarse, passes off-centre | open: the logic (`icp_trim`, M = 4096) and the model's trim equation | open (logic, model) |
| R4 | trim divides by bad counts | open: logic scenario "trim with delta-c of 0, negative and overflowing" | open (logic) |
| R5 | lock point outside the window, drift, LOCK_WAIT for ever | `vc_mon` window comparators exist; `osc` prints each band's range between the monitor's trip points; the logic's band stepping and LOCK_WAIT timeout are open | RESULT_R5 |
| R6 | lost reference runs the loop away and leaves LOCKED set | `osc` runs the extreme bands at VCTRL = 0 and VDD with the divider counting; the watchdog is open (logic) | RESULT_R6 |
| R7 | N or registers changed while running, reset mid-sequence | own bench `div` (CI at tt): div678 from each unused state, at each NSEL, and NSEL changed while running; the registers and reset are open (logic) | RESULT_R7 |
| R8 | bias-line noise missing from the jitter budget | IB_RING low-passed in `ring`; `osc` prints df/dIB_RING; the noise line in `noise.py` is open (model) | RESULT_R8 |
| R9 | spacing budget per pair, worst of eight | `conv` sized for sigma(Vos) <= 2.5 mV; the `phases` bench is open (phases, layout) | open (phases) |
| R10 | the whole-loop bench cannot run in its time | `lock` is a bench of its own; its runtime is below | RESULT_R10 |
| S1 | window monitor aborts a healthy acquisition | `lock` prints VCTRL's swing after CLOSE and the monitor's trips; the sequencer's rule is open (logic) | RESULT_S1 |
| S2 | LOCKED with the loop open after REF starts late | open: sequencer rule and two logic scenarios (`doc/design_review.rst`) | open (logic) |
| S3 | stopped REF rails VCTRL before the watchdog | `osc` runs the slowest band at VCTRL = VDD (the ring keeps running); watchdog rule open (logic) | RESULT_S3 |
| S4 | band rows pass where the monitor forces restarts | `osc` measures band ranges between the trip points 0.60 V and 1.10 V | RESULT_S4 |

## R10: runtime of the whole-loop bench

RESULT_RUNTIME
