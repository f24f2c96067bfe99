.. ------------------------------------------------------------------------------
.. design_review.rst  review findings, their fixes and tests
.. ------------------------------------------------------------------------------

1. Review table
===============

The design reviews found the cases below: R1-R10 in the architecture, S1-S4 in the plan, V1-V6 in
the first transistor loop; K1 was found by the steps bench. Each row gives the failing case, its severity, the fix or the reason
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
     - Own bench ``noc`` (CI at tt): noc_pass = 1 at tt, ss_hot and ff_cold with the wire loads
       and REF from a kit inverter, pulse start 1.31-2.20 ns after φ2 is fully on. Bench ``spur``
       (own figures, held runs at N = 32, the worst N at every corner when all three ran them):
       -38.8 to -42.1 dBc with the static error held at ±1 ns at tt and ss_hot, -28.6 and
       -29.5 dBc at ff_cold (CI run of commit 82d8e7b), which stays open
       (``signoff/pending``, r1-spur-1ns). Planted fault ``ref_delay_bypassed`` (REF_D from the REF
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
       (failures = 0, scenarios = 21). The model's equation is open (``model``).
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
     - Own bench ``osc_div`` (CI at tt): band 0 at VCTRL = 0 (1251.5 MHz) and band 15 at VDD
       (371 MHz) divided by exactly 32. Bench ``logic``: REF stops and returns, FB stops.
   * - R7
     - N or registers changed while running; reset mid-sequence.
     - moderate
     - The divider starts itself from every state and takes NSEL at terminal count; shadow
       registers (logic).
     - Own bench ``div`` (CI at tt): div_pass = 1 at tt, ss_hot, ff_cold. Bench ``logic``: N
       changed while locked, reset during trim, illegal NSEL.
   * - R8
     - Bias-line noise missing from the jitter budget.
     - moderate
     - IB_RING low-passed at the ring (pole 47-63 kHz); a line of its own in the noise budget.
     - Bench ``osc``: df/dIB_RING 20.4-23.0 MHz/µA. Noise budget open (``model``).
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
     - ``osc_div``: the slowest band runs at VCTRL = VDD and is counted. Bench ``logic``: the
       watchdog trips 65.5 ns (REF stopped high) and 66.3 ns (low) after the last REF edge.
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
     - Steps from the settling run's voltages, 30 REF edges, one run a step; the ring's tail
       filter held until the ring runs and the ring put on N·fref first; lane trunks lumped,
       checked against the trunk at each corner.
     - Bench ``steps`` in CI at three corners (CI run of commit 4295a0d): phase step 19.3, 12.6,
       13.2 %; frequency step 19.3, 11.0, 29.2 % at tt, ss_hot, ff_cold (ff_cold pending); lumped
       lanes within 0.82 % (own rows ``lane_delay``, ``lane_charge``).
   * - V6
     - The switched capacitor's VC1 side leaves about 1.5 fC a cycle, held by a static offset
       of +128 ps.
     - serious
     - None in the filter: no switch of VCTRL, VC1 or the top plate reaches a rail, so the two
       sides only trade charge through Csc. The whole loop's offset has another source (open).
     - Bench ``cp`` (part D): under 0.06 fC a period on either side at every corner, so no
       dummies were added (they moved the figure by 0.016 fC). Own row ``vc1_charge`` holds the
       VC1 side to ±0.2 fC, the static-offset budget: 0.0076, -0.00002, 0.0048 fC at tt, ss_hot,
       ff_cold. Planted fault ``phi2_dummy_removed`` (the φ2 bottom-plate dummy left out) gives
       -2.55, -2.85, -2.08 fC at the same corners (both from the CI run of commit a424f58). ``lock`` prints static_offset_ps (section 2);
       the transistor run's drift to about +72 ps comes from the ring's tail filter, kicked
       when the ring starts (bench ``steps``, ``doc/failures.md``); the lock bench does not
       hold that filter yet.
   * - K1
     - The ring's tail filter is kicked about 1.3 mV when the ring starts and relaxes over 2 µs,
       so a band read on a short run is 0.2-0.45 % fast of the settled ring.
     - moderate
     - None in the circuit yet (a switch across XRF during BIAS_WAIT would start it settled); the
       steps bench holds the filter with a bench switch until the ring runs and puts the ring on
       N·fref before the step.
     - Bench ``steps`` (commit 6a3f66c): ring.try0_error_ppm -3345, -2134, -4507 at tt, ss_hot,
       ff_cold; pending item ``tail-filter-kick``.

2. Lock bench
=============

The ``lock`` bench answers R10, S1, V3 and V6 with two runs at N = 32. The settling run keeps the
bias, non-overlap clocks, detector, pump, filter, reference buffer and window monitor in
transistors, and replaces the ring and dividers by a phase integrator fitted to the band measured
in the same bench on the loaded ring; lock detection is the RTL in Icarus through d_cosim. The
transistor run starts every block in transistors, with the lane loads, from the settling run's
VCTRL and VC1 and 300 ps from its static offset, for 14 REF cycles. The table below gives what
each run printed in the CI run of commit 4295a0d (bench ``lock``, schematics).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band, pump code
     - 3, 41
     - 2, 54
     - 6, 34
   * - Error at the close (settling run)
     - 5.46 ns
     - 3.96 ns
     - 6.49 ns
   * - Settled after the close (settling run)
     - 4.94 µs
     - 4.74 µs
     - 6.81 µs
   * - static_offset_ps (settling run, budget ±50)
     - -13.0
     - +0.8
     - +1.0
   * - LOCKED from the RTL after the close (settling run)
     - 12.66 µs
     - 12.66 µs
     - 12.65 µs
   * - VCTRL after the close, monitor trips (settling run)
     - 0.787-0.894 V, none
     - 0.748-0.845 V, none
     - 0.818-0.967 V, none
   * - Error at the first and last edge (transistor run)
     - 289.2, 124.0 ps
     - 299.7, 95.8 ps
     - 314.0, 155.8 ps
   * - DIVCLK edges a FB period (transistor run)
     - 32 in every period
     - 32 in every period
     - 32 in every period
   * - power_mw (transistor run)
     - 14.74
     - 13.19
     - 17.11
   * - CPU, settling run and transistor run
     - 14.2, 11.2 min
     - 13.8, 8.7 min
     - 14.8, 15.2 min

Every corner shows lock (locked = 1). At ff_cold the band's lock point is 2 % above VC_MID; an
earlier run (commit b8fdf37, before the wire loads) swung VCTRL to 1.241 V and through the
monitor's upper trip once in acquisition, which the sequencer ignores in LOCK_WAIT (S1). The
transistor run's error does not fall back to the settling run's
offset: at tt it stands at +124 ps at the 14th edge, which the filter does not explain (V6 above;
the ring's tail filter, kicked as the ring starts, is not held in this run). At ff_cold the
error's distance from the offset fell to 0.495 of its start, at the bench's limit of one half
(``signoff/pending``, lock-ff-margin).
The whole transistor loop from its precharged start is ``make lock-long``; its outcome is in
``doc/failures.md``.
