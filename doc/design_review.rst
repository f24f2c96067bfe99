.. ------------------------------------------------------------------------------
.. design_review.rst  review findings, their fixes and tests
.. ------------------------------------------------------------------------------

1. Review table
===============

The design reviews found the cases below: R1-R10 in the architecture, S1-S4 in the plan, V1-V6 in
the first transistor loop, W1-W6 in the calibrated loop, X1-X3 at the ranges' crossings, L1-L3 in the drawn oscillator, Z1-Z3 in its review; K1 was found by the steps bench and K2 by the osc bench. Each row gives the failing case, its severity, the fix or the reason
there is none, and the test or run that covers it with what that run printed. Severity is
*serious* where the failing case stops lock, calibration or a row of the specification, and
*moderate* where it costs margin or time. A part that is not built yet is named as open, and its
case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 30 31

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The pump's pulse lands on the switched capacitor's edges, so α and the bandwidth follow a
       race of gate delays.
     - serious
     - ``noc`` delays REF by t_d into REF_D, so every pulse within ±1 ns lies inside φ2.
     - Own bench ``noc`` (own row noc_pass in CI at every corner): noc_pass = 1 at tt, ss_hot and ff_cold with the wire loads
       and REF from a kit inverter, pulse start 1.31-2.20 ns after φ2 is fully on. The spur
       bench's runs held at ±1 ns (own figures, N = 32, the worst N at every corner when all
       three ran them; ``make spur-held``, outside CI since the CI run outgrew its time):
       -35.9 / -35.6, -35.5 / -35.1 and -33.8 / -36.2 dBc at +1 / -1 ns at tt, ss_hot and
       ff_cold, each settled (``signoff sim sweeps/spur_held.toml`` on commit 6a19c85, the
       spur decks at trtol 7; at trtol 14 the ff_cold runs had not settled within 160 REF
       periods). Planted fault ``ref_delay_bypassed`` (REF_D from the REF
       buffer): the pulse starts 0.29-0.47 ns after REF, inside φ1 (α = 0), and the model bench
       gives 502-508, 504-512, 489-511 kHz at tt, ss_hot, ff_cold against 794-804, 788-801,
       775-815 kHz without it, so the row bandwidth fails (signoff's fault check in the CI run of
       commit a424f58 gave the same nine figures).
   * - R2
     - Trim forcing drives the pump out of compliance.
     - serious
     - TRIM_SHORT ties VCTRL to VC1 while forcing, so the charge ramps C1 + C2 + Csc.
     - Bench ``cp``: trim_step_err_pct -0.46, -0.51, -0.48 % at tt, ss_hot, ff_cold with its
       clocks from kit inverters, VCTRL inside the window.
   * - R3
     - Trim counts too coarse, passes off-centre.
     - serious
     - M = 4096 and passes that return to their start (logic); quantisation in the model.
     - Bench ``logic``: the trimmed code against the trim equation for the same counts
       (failures = 0, scenarios = 21). Bench ``model`` runs the logic's band search and trim
       on the RNMs from a table of the blocks it measured and takes the logic's code (own row
       ``model_logic``): at all nine corners and N the logic trims on the measured band, and its
       code is one or two above model/pll.py's (``signoff sim model`` on commit e0a0079).
   * - R4
     - The trim divides by bad counts.
     - serious
     - Δc accepted only where it maps to codes 16-127, else TRIM_FAIL and the default code.
     - Bench ``logic``: scenario with Δc of 0, negative and overflowing, and a case where
       calibration cannot succeed (TRIM_FAIL, default code, no lock).
   * - R5
     - The lock point falls outside the window, or drifts there.
     - serious
     - Per-band tuning of 18 % or more, ``vc_mon`` window comparators, band step on a trip.
     - Bench ``bias``: trips 0.600/0.622 V and 1.102/1.079 V at 1.8 V. Bench ``osc``: overlap
       between the trip points found in the same run 56.3, 33.7, 75.4 % at tt, ss_hot, ff_cold
       (commit 57da029). Bench ``logic``: drift to the window's edge steps the band.
   * - R6
     - A lost reference runs the loop away and leaves LOCKED set; the fastest band outruns the
       divider.
     - serious
     - REF watchdog (logic); the divider counts every band at VCTRL = 0 and VDD.
     - Own bench ``osc_div`` (own rows div_ok_fast, div_ok_slow in CI at every corner): band 0
       at VCTRL = 0 (1251.5 MHz) and band 15 at VDD (371 MHz) divided by exactly 32. Bench ``logic``: REF stops and returns, FB stops.
   * - R7
     - N or registers changed while running; reset mid-sequence.
     - moderate
     - The divider starts itself from every state and takes NSEL at terminal count; shadow
       registers (logic).
     - Own bench ``div`` (own row div_pass in CI at every corner): div_pass = 1 at tt, ss_hot,
       ff_cold. Bench ``logic``: N changed while locked, reset during trim, illegal NSEL.
   * - R8
     - Bias-line noise missing from the jitter budget.
     - moderate
     - IB_RING low-passed at the ring (pole 47-63 kHz); a line of its own in the noise budget.
     - Bench ``osc``: df/dIB_RING 20.4-23.0 MHz/µA. Bench ``model`` prints the IB_RING line's
       share of the jitter: 4.0 ps at tt, N = 32 (jitter_bias_ps, CI run of commit d36fb6c).
   * - R9
     - Spacing budget stacked per path but judged per pair, worst of eight.
     - serious
     - Per-path σ of 1.45 ps or less; converter σVos of 2.5 mV or less.
     - Unmet. Bench ``phases`` (ss_hot, 30 samples, commit 682f1af): worst pair mean + 3σ
       58.0 ps at the lanes' inputs, 8.7 ps from the ring's own crossings; see V1.
   * - R10
     - The whole-loop bench cannot run in CI's time.
     - serious
     - Lock by two runs (V3); the whole loop from precharge is ``make lock-long``, outside CI.
     - Bench ``lock`` (section 2).
   * - S1
     - The window monitor aborts a healthy acquisition.
     - serious
     - In LOCK_WAIT the sequencer ignores VC_LOW/VC_HIGH until its timeout; in LOCKED they count
       after 64 REF cycles.
     - Bench ``lock``, settling run: VCTRL's swing after the close and the monitor's trips
       (section 2). Bench ``logic``: monitor trip in acquisition.
   * - S2
     - LOCKED with the loop open after REF starts late or pauses.
     - serious
     - Resume at LOCK_WAIT only from LOCK_WAIT or LOCKED; LOCKED only with the loop closed.
     - Bench ``logic``: REF absent at reset release, REF pausing in band search, each ending in a
       real lock.
   * - S3
     - A stopped REF rails VCTRL before the watchdog acts.
     - serious
     - Watchdog clocked from the ÷4 output, trip about 60 ns after the last REF edge, then
       TRIM_SHORT.
     - ``osc_div``: the slowest band runs at VCTRL = VDD and is counted. Bench ``logic``
       (commit 6742b79): the watchdog trips 66.0 ns (REF stopped high) and 66.8 ns (low) after
       the last REF edge, with LOCKED cleared at once. Bench ``flow`` (same commit): the trip
       reaches REF_D only through trip_pipe and the lock detector's reset synchroniser, and the
       CP_EN and TRIM_SHORT ports directly.
   * - S4
     - Band rows pass where the monitor forces endless restarts.
     - moderate
     - Band ranges between the monitor's trip points.
     - Bench ``osc``: fmin, fmax, overlap between the trip points it finds (V4). Bench ``logic``: stable
       LOCKED at 600 and 800 MHz on the ss_hot and ff_cold tables.
   * - V1
     - The phase path's mismatch breaks spacing and duty (6.4 ps σ a path at tt against 1.25).
     - serious
     - Redesign of the ring's pairs and the converters (complementary outputs, fast decision
       node).
     - Unmet. Bench ``phases`` (ss_hot, 30 samples, commit 682f1af): spacing mean + 3σ
       58.0 ps, duty 43.6 to 56.0 % at ±3σ. A 2x first converter stage gave 9.1 against 10.8 ps
       σ of path delay on bench ``pbuf``, not adopted; the redesign is open.
   * - V2
     - VCTRL is held against VSS while the ring is steered from VDD: ∂f/∂VDD above \|Kvco\|.
     - serious
     - Return the filter's capacitors to the V-to-I device's rail.
     - Bench ``osc`` prints Δf/ΔVDD: +359.7, +298.6, +421.9 MHz/V against Kvco -270.1,
       -203.3, -319.3 MHz/V at tt, ss_hot, ff_cold (commit 57da029). The fix is open.
   * - V3
     - The lock bench does not use two runs and starts phase-aligned from an ideal source.
     - serious
     - Two-run lock bench, at least 2 ns of error at the close, REF from a kit inverter.
       Since the dividers are released on REF_D (W5) the close error is their latency, 1.48 to
       2.09 ns, under 2 ns at tt and ff_cold (``signoff/pending``, lock-close-error).
     - Bench ``lock`` (section 2); ``make lock-long``.
   * - V4
     - The band rows' window is neither the window's ends nor the monitor's.
     - moderate
     - Bench ``osc`` ramps VCTRL at 10 mV/µs through ``vc_mon`` (on IB_MON, its outputs into kit
       flops) with the ring stopped, then runs every band at both trips; the window's ends follow
       VDD.
     - Bench ``osc`` (commit 57da029): trips 0.600/1.102, 0.571/1.047, 0.630/1.157 V; fmin 399.5,
       360.8, 495.8 MHz; fmax 1082.7, 1001.3, 1288.0 MHz; overlap 56.3, 33.7, 75.4 % at tt,
       ss_hot, ff_cold.
   * - V5
     - The steps windows do not fit CI.
     - moderate
     - Steps from the settling run's voltages as they are, 30 REF edges, one run a step; the
       ring's tail filter held by TAIL_HOLD until the ring runs; lane trunks lumped, checked
       against the trunk at each corner.
     - Bench ``steps`` in CI at three corners (clean-clone CI run here of commit 7bdb080): phase
       step 2.22, 16.28, 14.65 %; frequency step 7.40, 13.77, 13.10 % at tt, ss_hot, ff_cold
       (7.68, 7.86, 22.08 and 4.28, 9.05, 6.48 % in the CI run of commit 52b7f83, the band then
       fitted on the lane trunks; 19.3, 12.6, 13.2 and 19.3, 11.0, 29.2 % in that of commit
       4295a0d); lumped lanes within 0.82 % (own rows ``lane_delay``, ``lane_charge``). CI's
       time: 63.8, 81.1 and 84.7 minutes (clean-clone CI runs here of commits cdf5f37, 438ce98
       and 47e87b6), ``signoff/pending``, ci-time.
   * - V6
     - The switched capacitor's VC1 side leaves about 1.5 fC a cycle, held by a static offset
       of +128 ps.
     - serious
     - None in the filter: no switch of VCTRL, VC1 or the top plate reaches a rail, so the two
       sides only trade charge through Csc. The spur bench's larger offsets are numerical at
       least in part: at trtol 14 with 100 ps steps its tt, N = 32 deck settled at +74.5 ps, at
       trtol 1 at -7.4 ps; at 7 the bench's offsets still scatter (open).
     - Bench ``sc_charge`` (part D of ``cp`` before the cuts in ``doc/failures.md``, "CI"): under 0.06 fC a period on either side at every corner, so no
       dummies were added (they moved the figure by 0.016 fC). Own row ``vc1_charge`` holds the
       VC1 side to ±0.2 fC, the static-offset budget: 0.0076, -0.00002, 0.0048 fC at tt, ss_hot,
       ff_cold. Planted fault ``phi2_dummy_removed`` (the φ2 bottom-plate dummy left out) gives
       -2.55, -2.85, -2.08 fC at the same corners (both from the CI run of commit a424f58). ``lock`` prints static_offset_ps (section 2);
       the lock bench's settling runs settle at -2.6, 19.0 and 9.5 ps at tt, ss_hot and ff_cold
       (CI run of commit d36fb6c), its transistor runs end near the same offsets with the tail
       filter held until the ring runs (K1). The spur bench's locked run at tt, N = 32 settled
       at +74.5 ps at trtol 14, +4.3 ps at 7 and -7.4 ps at 1 (scratch runs of that CI run's
       deck); at trtol 7 the bench gives -15.3 ps at ff_cold, N = 32 (``signoff sim spur`` on
       commit 6a19c85) and -122.7 to +86.8 ps over its nine runs in the CI run of commit
       9c4eb71 (``signoff/pending``, v6-static-offset).
   * - K1
     - The ring's tail filter is kicked about 1.3 mV when the ring starts and relaxes over 2 µs,
       so a band read on a short run is 0.2-0.45 % fast of the settled ring.
     - moderate
     - A hold switch across the filter's resistor in ``ring`` (MH with its dummy MHD), closed
       while the logic's TAIL_HOLD is high (reset and BIAS_WAIT); band points are read with the
       hold closed from 60 ns, when the start's kick on IB_RING has decayed to about 0.07 % of f.
     - Scratch run at tt, band 3 at VC_MID, hold closed: 807.3 MHz read from 6 ns, 805.5 from
       50 ns, 804.7 from 150 ns and from 370 ns; with the hold opened at 20 ns it still read
       806.5 at 370 ns. Bench ``osc`` (vkick figures) at three corners; rows W6 below. The
       osc bench's VCTRL steps between levels still kick VBNF by up to 0.54, 0.65 and 0.52 mV
       at tt, ss_hot and ff_cold, so its upper levels read 0.20-0.28 % fast (branch h-start,
       commit a09b0a0, not merged). A band's low end is read at its upper level, so the error
       raises the floor and narrows each overlap: band_floor and band_overlap read on the safe
       side, by about 0.3 % and one point (13.01 % at ss_hot in the CI run of commit d36fb6c).
   * - K2
     - ``vc_mon``'s VC_LOW rose, fell and rose again within 10 ns at its 0.6285 V trip at
       ff_cold (osc bench deck in a scratch run, differing only by the start-up pulse); the
       bench's own run tripped cleanly at 0.6302 V.
     - moderate
     - None in the comparator: a trip counts only once held, through two REF flip-flops and a
       run counter, 64 REF cycles in LOCKED, so a chatter of a few ns cannot step the band.
       The comparator's margin at ff_cold was not traced.
     - Bench ``logic``, scenario monitor_trips_in_acquisition: VC_LOW for 12 cycles in
       LOCK_WAIT and 50 in LOCKED is not answered, 70 in LOCKED steps the band (failures 0,
       21 scenarios). Bench ``osc`` reads the trips at every corner (CI run of commit d36fb6c).
   * - W1
     - The phase path's spread comes from the converter's mirrors and slow node, not its pair:
       58.0 ps mean + 3σ against 8 at ss_hot.
     - serious
     - Attempt 2: each ring node AC-coupled into an inverter held at its own trip point, PHk and
       PH(k+4) from one converter whose sides are tied by weak cross-coupled inverters; the
       duty rows are met. Attempt 3: ring pairs at 20/0.3 and low-Vt loads at 23/0.4, the band
       unit at 3.1 µm; standard-Vt loads at L ≥ 0.5 swung twice as far and lost the 800 MHz
       ceiling at ss_hot, so they were not taken. The spacing row stays unmet at 8.90 ps
       (``signoff/pending``, spacing, with the three attempts named).
     - Bench ``phases`` (30 samples at ss_hot, ``signoff sim`` on commit d6b038f): spacing
       8.90 ps mean + 3σ, duty 49.28 / 50.69 % (48.2 ps and 44.0 / 56.4 % with attempt 1 in the
       CI run here of commit 7bdb080). The contribution tables by device (``make mismatch-path
       CORNER=ss_hot``, ``doc/failures.md``, "Phase path spread by device" and the ring's
       section): 11.5 ps root sum of squares with attempt 1, 1.52 ps with attempt 2 (converter
       1.04, ring 0.91, driver 0.63), the attempt-3 ring stage 0.69 ps (1.18 before).
   * - X1
     - At ss, -40 °C, 1.71 V the bias runs at a twentieth of its current (IB_RING 0.75 µA), so
       the ring does not oscillate and the pump never pulses; the detector's arming node stops at
       0.65 V and its reset lasts 3.9 ns.
     - serious
     - The start-up kicked PB and PC to NB, which sat at 0.58 V, and there the mirrors and their
       cascodes found no headroom (a stable state at a twentieth of the current): MS3 and MS4 now
       pull PB and PC to VSS. The detector's xu and xd keepers (W0.42/L1) outran the arming PMOS
       stack at that crossing and go to L = 3. Its reset starver was biased from a PMOS diode
       over a resistor, which leaves VDD - Vtn - |Vtp| of headroom: a resistor into an NMOS
       diode now sets it. The reset there is 547 ps against the noc budget's 500 (listed,
       pfd-reset-ss-cold).
     - Bench ``bias`` at the three corners and the four crossings (``signoff sim
       sweeps/crossings.toml bias``, commit 7ec968b): start-up to IB_RING 13.4 µA at ss, -40 °C,
       1.71 V, 20.04/20.63/20.47 µA at tt/ss_hot/ff_cold as before; bench ``noc`` on commit
       5fc5e1e: reset 385/477/336 ps at tt/ss_hot/ff_cold, 547 ps at ss, -40 °C, 1.71 V, pass
       at the other crossings; bench ``cp`` there (commit 5fc5e1e): slopes 0.010129/0.010317
       fC/ps, 1.84 % apart.
   * - X2
     - At ff, 125 °C, 1.71 V the lowest band frequency is 759.7 MHz, so N = 24 and 28 find no
       band; at ss, -40 °C, 1.71 V no band reaches 800 MHz.
     - serious
     - The band unit goes from 2.45 to 3.1 µm square (with attempt 3's ring and attempt 2's
       lighter converters): the floor there is 542.3 MHz. The slow cold crossing stays open: band
       0 reads 605.6 MHz at the low trip with IB_RING at 13.4 µA (``signoff/pending``,
       crossing-band-ss-cold).
     - Bench ``osc`` (``signoff sim sweeps/crossings.toml osc`` on commit d6b038f): floor 542.3,
       ceiling 1299.8 MHz, overlap 28.9 % at the fast hot crossing; on commit 941c84f with the
       bias fix at the slow cold crossing: 605.6 MHz, no bench figures.
   * - X3
     - At ff_cold with the passives high the bias is at 0.65 of nominal (IB_RING 13.1 µA) and
       the filter's capacitance 24.8 pF against 19.4.
     - moderate
     - None needed for the loop: the trim sets the pump code to 55 there (41 at tt) and the
       model's bandwidth and phase margin stay within their rows; the jitter estimate is 28.3 ps
       (unmet everywhere, ``signoff/pending`` jitter).
     - ``signoff sim sweeps/crossings.toml model --corner ff_cold_rchigh`` on commit b9c6bf4 with
       the model bench of commit 5fc5e1e's sweeps/crossings.toml:
       784.6-819.4 kHz, 63.5-63.8°, trim_ok 1.
   * - W2
     - The ring moves +360, +299, +422 MHz/V with VDD against a Kvco of -270, -203, -319 MHz/V,
       about 50 ps rms for 1 mV of ripple above fc; the jitter estimate has no supply term.
     - serious
     - Attempt 1: C1 and C2 on VDD, the V-to-I's rail; attempt 2: the fixed tail units at 8/1,
       out of triode at ss_hot; attempt 3: a cascode on the bias core, so that IB_RING moves
       0.3 %/V instead of 5. Own row supply_sensitivity at 0.1; the jitter estimate carries a
       supply line (0.3 µV/√Hz through df/dVDD and the filter's capacitors). Met at tt, unmet at
       ss_hot and ff_cold (0.0743, 0.1170, 0.1542); the remainder at ff_cold is not traced.
     - Bench ``osc`` (``signoff sim`` at three corners on the merge commit 00b519d); ``model``
       jitter line ``supply``; ``doc/failures.md`` (ring, vco); ``signoff/pending``
       (supply_sensitivity).
   * - W3
     - The pump's charge per ps of UP pulse read 0.66 and of DN 1.14 of the DC current (tt, code
       41, scratch run), and the frequency step settled over 46 edges against the model's 26 at
       ff_cold.
     - serious
     - The dummy branch's unity-gain buffer rang into the next REF period (peaking 13-25 dB at
       18-26 MHz), so a period's charge hung on the pulses before it; its Miller capacitor goes
       from 0.5 to 2 pF (1.5, 0.7, 2.2 dB). Bench ``cp`` measures charge against pulse width
       through the ``pfd`` (-1 to +1 ns, 100 ps steps) with ``benches/cp_post.py``. The model
       carries both slopes; the loop benches give it the DC current at the lock VCTRL, which
       the measured slopes match within 0.4 % at tt and ss_hot and 2.3 % (DN) at ff_cold,
       inside the ±5 % that the fc budget allows the pump.
     - Bench ``cp`` (``signoff sim`` at each corner, branch commit 159d014): UP/DN 0.010213 /
       0.010238, 0.010214 / 0.010223, 0.010261 / 0.010018 fC/ps, 0.24, 0.09, 2.40 % apart (own
       row ``cp_slope_match``, 5 %); the scratch figures 0.0068 / 0.0117 did not reproduce there.
       ``model/test_pll.py`` (PulseSlopes). Bench
       ``steps``, the third attempt at settle_freq (clean-clone CI run here of commit 52b7f83):
       frequency step 4.28, 9.05, 6.48 % at tt, ss_hot, ff_cold against 19.3, 11.0, 29.2 %
       before; 7.40, 13.77, 13.10 % in the clean-clone CI run here of commit 7bdb080.
   * - W4
     - The logic trimmed to 215 counts and the model to 235, so the bandwidth row judged a pump
       about 9 % stronger than the logic sets.
     - serious
     - The target is computed once by the model from the tt measurements (C2 with its
       parasitics, α, C_trim) and generated into ``rtl/icp_trim_target.svh`` (``make
       trim-target``); the model's trim reads it back, starts from the registers' reset code,
       and the model bench prints the target its own corner gives beside it; the lock, spur and
       steps benches set their code by the same trim on their own measurements.
     - Bench ``logic``: failures 0, 21 scenarios, the RTL's code equal to the model's on the
       same counts at tt, ss_hot and ff_cold (codes 45, 66-67, 33-34). Bench ``model``:
       trim_target_rtl 235 against trim_target_corner 234.7 at ff_cold, bandwidth 784.2 kHz
       (``signoff sim`` at ff_cold, N = 32, on the merged tree).
   * - W5
     - The divider is not released on REF_D, so the first phase error at CLOSE falls anywhere
       in 0-40 ns.
     - serious
     - HOLD on ``tspc_div4`` and ``div678`` stops both at the terminal count with FB low; a
       ``sky130_fd_sc_hd__dfxtp_1`` in ``pll_core`` retimes the logic's DIV_HOLD on REF_D, so FB
       first rises 1.7-2.6 ns after the releasing edge (ss_hot, bench ``div_hold``). That rise
       clears the first UP only when FB led REF_D before CLOSE. CP_EN rises on the edge where the
       hold begins, so an UP set on that edge stands for about one period. The lock bench's
       settling runs close through the sequencer's RTL and that release.
     - Own bench ``div_hold`` (own row div_hold_ok, release_to_fb_ns, tlat_ns) at three
       corners; bench ``lock``: the settling run through the sequencer and the release
       (figures ``settling.*``); ``make lock-early``, outside CI: a settling run whose ring
       runs fast enough that FB gains 1 ns a period on REF_D (figures ``early.*``). No bench
       measures the first UP when REF_D leads at CLOSE (``signoff/pending``,
       close-first-pulse).
   * - W6
     - Figures that do not measure what their rows say: the jitter's ring term, a formula code
       in the lock bench, CP_EN from a PWL, a settled test that passes a slow tail, a 200 µA kick
       and a 10 Ω bench switch inside the IP, the steps' secant shift.
     - serious
     - The settled test also bounds the drift of the 32 edges (first and last eight within
       10 ps); the lock bench's code comes from the trim and CP_EN, VC_FORCE, TRIM_SHORT and
       DIV_HOLD from the sequencer in Icarus; the ring starts from ``.ic`` on one pair with its
       hold (row K1), no kick or bench switch is left in any deck; ``steps`` starts from the
       settling run's voltages as they are and prints the open ring's error there
       (``ring.start_error_ppm``). The jitter's ring term comes from the ring's impulse
       sensitivity (charge kicks, .noise of each device at 16 points of the cycle) with the
       tail and pair flicker, the edges of the divider and detector and the supply in; the row
       stays unmet after three attempts (18.94, 15.83, 21.67 ps at N = 32).
     - ``tests/measure_test.py`` (a 40 ps tail over 32 edges does not settle, either sign;
       device-noise read-out), ``model/test_noise.py`` (known answers, factor-2 kick and sign
       caught), ``tests/edge_noise_test.py``; bench ``model`` (``signoff sim`` at N = 32 on the
       merge commit 00b519d, and CI); benches ``lock``, ``spur`` and ``steps`` in CI;
       ``signoff/pending`` (jitter, model).
   * - L1
     - The drawn ring runs slow: the first cut of ``vco`` gave 643.1 and 593.8 MHz at tt and
       ss_hot against the 800 MHz band ceiling, its ring nodes holding 108-115 fF of wiring and
       converter input.
     - serious
     - The divider and dummy converters go (DIVCLK from PH0's converter through a tap
       inverter, the same tap on every converter output); the ring bus alternates P and N by
       stage at 1.6 µm pitch; the converter is redrawn with its MIMs beside the devices;
       IB_RING rises from 20 to 25 µA and RV falls from 4.2 to 3.6 µm for the bands' overlap
       (``doc/failures.md``, "Drawn oscillator"). Supply sensitivity rose with RV and stays
       unmet (``signoff/pending``).
     - Configuration ``vco``: DRC (KLayout and Magic) clean, LVS match, band_ceiling_drawn
       987.5, 892.8 and 1150.1 MHz at tt, ss_hot, ff_cold, and the layout fault ``ring_bus_paired`` (each node beside its
       complement at 0.7 µm) caught by that row. In the clean-clone CI run here of commit
       d36fb6c, on the extracted vco: band_ceiling 986.8, 893.1, 1149.0 MHz, band_floor 334.3,
       305.1, 398.1 MHz, overlap 41.7, 13.0, 57.5 % at tt, ss_hot, ff_cold.
   * - L2
     - Magic's netlist holds every finger as a transistor (821, 680 of them in parallel
       groups), so each bench on the drawn block runs about three times as long as on the
       schematic, beyond CI's time.
     - moderate
     - ``layout/merge_fingers.py`` writes each parallel group as one device with its count
       (m and mult, which keep the kit's mismatch scaling) and its junction areas summed on the
       right net: 206 devices.
     - Scratch decks at tt: 978.447 against 978.454 MHz, 18 s against 55 s; both
       configurations simulate the merged netlist (``make extract``); LVS is judged on Magic's
       own extraction.
   * - L3
     - The spacing and duty rows must be judged on the drawn phase path, not on its schematic.
     - serious
     - Every bench that holds the oscillator simulates the extracted ``vco`` (capacitance
       only). The spacing row stays unmet at 8.99 ps, as on the schematic (8.90), with its
       three attempts named in ``signoff/pending``; duty is met.
     - Bench ``phases`` in the clean-clone CI run here of commit d36fb6c (30 samples at
       ss_hot): spacing 8.99 ps mean + 3σ, duty 49.10 / 50.62 %; by phase in the datasheet,
       section "Clock outputs".
   * - Z1
     - The control line's mirror units at 1/0.5 carry MDV's flicker into the tails at four times
       its current: the VCTRL line held 14.83 ps of 19.47 at ff_cold, N = 32 (extracted vco).
       Attempt 3's 4/2 units met the row at ff_cold but put VBNV's pole near 18 MHz, and the osc
       bench read its windows 1.7-3.2 ns after each step.
     - serious
     - Open. The benches now wait for the line: osc opens each window five of the line's time
       constants after a step (AC run at each level, TAIL_HOLD high through the band runs), the
       band fits wait 4.5 constants measured at each level, phases tunes from two held runs, and
       the model and steps benches carry the pole. The 4/2 units, drawn, were taken back: the
       loop decks open the tail hold at 90 ns with VBNF still settling, and the fits read after
       the new waits left the transistor rings 0.45-0.50 % fast, so lock and steps failed. The
       retake (branch ``attempt/z1-retake``) runs each fit level as the loop decks start, which
       met jitter at every corner and N, but two benches failed in its CI run (the steps
       bench's REF alignment at ss_hot, a spurious bias point in one phases sample), so the
       units were taken back again.
     - Bench ``model`` (``--schematic``, 4/2 units): VCTRL line 3.3-5.2 ps, jitter 12.44, 15.44
       and 15.09 ps at tt, ss_hot and ff_cold, N = 32, pole 9.5-20.3 MHz, phase margin
       59.2-61.0 degrees; the stopped CI run of commit 722050d (4/2 units): ring.start_error_ppm
       5017, 4447 and 4835, lock 0 at tt and ss_hot, settle_phase 125.5 and 115.7 %; the
       clean-clone CI run of commit 1a36088 (the retake): jitter 10.70-14.12 ps, phase margin
       60.2-61.3 degrees, lock 1 at all three corners, start_error_ppm 345.5, -33.2 and 62.6,
       steps at ss_hot and phases sample 27 without a value (``doc/failures.md``, "The control
       line in 4/2 units").
   * - Z2
     - The VBP line's .noise at VBP also carries VBNV's and VBNF's noise through MR5 and MR4,
       already counted in the VCTRL and IB_RING lines: a third of the line's power counted
       twice.
     - moderate
     - The VBP line from a second .noise run with VBNV and VBNF held; a known-answer test splits
       a line of two sources of known density and catches a double count and a factor of 2.
     - Bench ``model`` on the 1/0.5 extraction (scratch): the carried share 24-36 %, the line 8.40
       to 6.80 ps at tt, N = 32; ``model/test_noise.py``.
   * - Z3
     - The open-loop replica lets the tails' current follow VDD through T0: the ring's rail alone
       gives about 0.38 of \|Kvco\| at tt, and the converters' rail cancels part of it, so the
       whole reads 0.209.
     - serious
     - Open. The osc bench prints each rail alone (own rows supply_ratio_ring and
       supply_ratio_conv, pending). Split by device group, about 80 % of the ring's rail is the
       stage tails, half of it their drain junction at T0 and the rest T0's dips at their triode
       edge, not their DC conductance. A replica amplifier that trims every tail (scratch, not
       drawn) left a slow tail on VCTRL steps and more noise than the VCTRL line; a cascode on
       every tail with lvt pairs read 0.110, 0.561 and 0.089 at tt, ss_hot and ff_cold, held at
       ss_hot by the cascodes' own junction at T. Neutralizing caps in the converters (C3, C4)
       bring their rail to 0.004-0.017, but are not taken until the ring's rail is mended, since
       the whole then rises.
     - Bench ``osc`` (each rail alone) in the clean-clone CI run named in the README; the
       attempts' runs and branches in ``doc/failures.md`` ("Supply rejection by rail").

2. Lock bench
=============

The ``lock`` bench answers R10, S1, V3, V6 and W5 with two runs at N = 32. The settling run keeps
the bias, non-overlap clocks, detector, pump, filter, reference buffer and window monitor in
transistors, and replaces the ring and dividers by a phase integrator fitted to the band measured
in the same bench on the loaded ring; the sequencer, the FB counter and lock detection are the RTL
in Icarus through d_cosim, and the loop closes through the dividers' release on REF_D. The run
stops at the first check (from 3.2 µs, every 0.4 µs) at which its last 32 errors hold the
drift-bounded test, with the transistor loop's pre-run beside it. The transistor run starts every
block in transistors from the settling run's VCTRL and VC1 and 300 ps from its static offset, for
14 REF cycles, each phase driving the lumped lane load. The band, fit, settling run and pre-run
are the steps bench's own at that corner (``benches/store.py``). A second settling run whose
ring runs 2 % fast, so that FB leads REF_D by up to about 5 ns in acquisition (W5, 3.2 µs), is
``make lock-early``, outside CI. The table below gives what each run printed in the clean-clone
CI run here of commit 7bdb080 (bench ``lock``, schematics), when the transistor run drove the
lane trunks and the second settling run ran in the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band, pump code
     - 3, 45
     - 2, 65
     - 6, 32
   * - Error at the close (settling run; early run)
     - 1.62; 1.62 ns
     - 2.09; 2.09 ns
     - 1.48; 1.48 ns
   * - Settled after the close, run stopped at (settling run)
     - 5.72, 6.12 µs
     - 5.21, 5.72 µs
     - 6.16, 6.52 µs
   * - static_offset_ps (settling run, budget ±50)
     - -17.9
     - -3.9
     - -22.6
   * - VCTRL after the close, monitor trips (settling run)
     - 0.810-0.875 V, none
     - 0.736-0.833 V, none
     - 0.868-0.939 V, none
   * - FB's lead at most, VCTRL, monitor trips (early run)
     - 4.67 ns, 0.816-0.952 V, none
     - 4.63 ns, 0.746-0.943 V, none
     - 4.94 ns, 0.871-0.978 V, none
   * - Error at the first and last edge (transistor run)
     - 278.1, 25.1 ps
     - 429.8, 32.5 ps
     - 275.2, 69.7 ps
   * - DIVCLK edges a FB period (transistor run)
     - 32 in every period
     - 32 in every period
     - 32 in every period
   * - power_mw (transistor run)
     - 14.75
     - 13.21
     - 17.12
   * - CPU, settling run, early run and transistor run
     - 9.3, 6.1, 12.2 min
     - 8.5, 5.5, 10.8 min
     - 9.3, 4.9, 14.9 min

Every corner shows lock (locked = 1). The close error is the dividers' latency since the release,
under the 2 ns that the specification asks at tt and ff_cold (``signoff/pending``,
lock-close-error). The logic's LOCKED, five 64-cycle windows after the close, is not reached in
the stopped run; in the 13 µs runs of the CI run of commit 4295a0d it came 12.65-12.66 µs after
the close at every corner. With the ring's tail filter held until the ring runs, the transistor
run's error returns towards the settling run's offset: its distance from the offset falls to
0.15, 0.08 and 0.31 of its start at tt, ss_hot and ff_cold (0.01, 0.00 and 0.10 in the CI run of
commit 52b7f83, before the band fits moved to eight periods and, for the steps, spur and model
benches, to the lumped lanes), where it fell to 0.495 at ff_cold and stood at +124 ps at tt before
the hold (CI run of commit 4295a0d).
The whole transistor loop from its precharged start is ``make lock-long``; its outcome is in
``doc/failures.md``.
