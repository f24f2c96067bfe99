Second review of the plan: cases that held
============================================

A second review read the plan and the specification (nothing was simulated) and found four cases.
Each case below held for the plan as written; how the project answers it, and the run that shows it,
is in ``doc/review.md`` (rows S1-S4). Where the part that must answer a case is not built yet, the
rule it must follow is written here and the case stands in ``signoff/pending``.

S1. The window monitor aborts a healthy acquisition
----------------------------------------------------
At CLOSE the band may be a few per cent off, so the first pump pulses can last tens of ns. C2 alone
takes the charge during phi2, and VCTRL can swing from VC_MID past the monitor's 0.60 V trip within
two or three REF edges. If the sequencer answers VC_LOW/VC_HIGH at once after CLOSE, a normal
acquisition is sent back to PRECHARGE and a new trim, at random.

Rule for ``pll_seq`` (not built yet): in LOCK_WAIT, VC_LOW/VC_HIGH are ignored until the LOCK_WAIT
timeout; in LOCKED they count only after they have held for 64 REF cycles in a row. The transistor
``lock`` bench reports how far VCTRL swings after CLOSE (``vctrl_min_v``, ``vctrl_max_v``) and how
often the monitor trips (``vc_low_rises``, ``vc_high_rises``) in a real acquisition.

S2. LOCKED with the loop open after REF starts late or pauses
-------------------------------------------------------------
If the watchdog resumes the sequencer at LOCK_WAIT whatever state REF stopped in, a REF that starts
after reset, or pauses during band search or trim, skips the calibration and leaves the loop open
(VC_FORCE = 1, CP_EN = 0). A band within 1.6 % of the target then passes the 64-cycle count test and
LOCKED is set on an unlocked clock.

Rule for ``pll_seq`` and ``lock_detect`` (not built yet): after a REF loss, resume at LOCK_WAIT only if
REF stopped in LOCK_WAIT or LOCKED, otherwise restart at BIAS_WAIT; LOCKED may be set only while
CP_EN = 1, VC_FORCE = 0 and TRIM_SHORT = 0. A logic scenario with REF absent at reset release and one
with REF pausing during band search must end in a real lock.

S3. A stopped REF rails VCTRL before the watchdog acts
------------------------------------------------------
With REF stopped high, phi2 stays on and the pump's DN pulse, set by the next FB edge, charges C2
alone: 13 uA for about three FB periods (80 ns) on 1 pF is about 1 V, so VCTRL reaches the rail
before a watchdog of three FB periods trips, and no hold-over frequency is left. The plan also feared
the ring stops at the rail, so that FB, the watchdog and LOCKED all freeze.

In this design the ring's tail current is mostly IB_RING ("light starving"), so the ring keeps
running with VCTRL at VDD; the ``osc`` bench's R6 sweep runs the slowest band at VCTRL = VDD with the
divider counting. Rule for the REF watchdog (not built yet): after CLOSE it is clocked from the /4
output and trips about 60 ns after the last REF edge; a trip forces CP_EN = 0, clears LOCKED and
asserts TRIM_SHORT so that C1 holds VCTRL.

S4. Band rows pass where the monitor forces endless restarts
------------------------------------------------------------
If a band's range is measured between VC_LO and VC_HI, the top band can reach 800 MHz only below the
monitor's 0.60 V trip, so ``band_ceiling`` passes while the sequencer, at that frequency, steps
bands for ever. The same holds near 600 MHz at VC_HI.

Answer: the ``osc`` bench measures every band's range between the monitor's trip points, 0.60 V and
1.10 V, for ``fmin_mhz``, ``fmax_mhz`` and ``overlap_pct`` (stricter than the window's ends, which it
prints beside them as ``fmin_win_mhz``, ``fmax_win_mhz``, ``overlap_win_pct``). Rule for the logic's
bench (not built yet): the scenarios on the ss_hot and ff_cold tables run on to a stable LOCKED at
600 and at 800 MHz.
