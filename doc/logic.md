# Calibration and control logic

## 1. Design

`pll_logic` (`rtl/`) starts the PLL, picks its band, trims its pump current, watches lock and the
reference, and holds the registers. It is clocked by REF_D, the reference as the phase detector
sees it, so that the divider is released on the same edge that the detector compares. FB edges are
counted in their own domain and handed to REF_D as Gray code through two flip-flops. The REF
watchdog runs on the ÷4 output, and its trip reaches REF_D through two flip-flops except where it
must act without REF (section 2). Each domain has its own reset synchroniser, and reset forces
CP_EN = 0, FORCE_UP = FORCE_DN = 0, VC_FORCE = 1 and TAIL_HOLD = 1 at once.

The table below lists the ports.

| Port | Direction | Meaning |
|---|---|---|
| `clk_ref` | in | REF_D from `noc` |
| `rst_n` | in | asynchronous reset, active low |
| `fb`, `clk_div4` | in | divider output and ÷4 output |
| `vc_low`, `vc_high` | in | window monitor, asynchronous |
| `reg_write`, `reg_address[3:0]`, `reg_write_data[7:0]` | in | register bus, sampled on REF_D |
| `reg_read_data[7:0]` | out | read-back of the addressed register |
| `band[3:0]`, `icp[6:0]` | out | ring band and pump DAC code |
| `nsel[1:0]` | out | divider select, re-timed by FB |
| `cp_en`, `force_up`, `force_dn`, `vc_force`, `trim_short` | out | pump and filter controls |
| `div_hold` | out | holds `div678` at its terminal count for one REF cycle before CLOSE ends |
| `tail_hold` | out | closes the switch across the ring's tail filter, through reset and BIAS_WAIT |
| `locked`, `trim_fail` | out | status |

## 2. Sequencer

`pll_seq` steps through the states below. Every control output is registered.

| Code | State | CP_EN | VC_FORCE | TRIM_SHORT | TAIL_HOLD | Leaves when |
|---|---|---|---|---|---|---|
| 0 | BIAS_WAIT | 0 | 1 | 0 | 1 | 512 cycles (20.5 µs) have passed, for the ring's tail filter |
| 1 | PRECHARGE | 0 | 1 | 0 | 0 | 16 cycles; then BAND_SEARCH, or TRIM after a band step or override |
| 2 | BAND_SEARCH | 0 | 1 | 0 | 0 | five counts of 256 cycles have chosen the band nearest N·fref |
| 3 | TRIM | 0 | 0 | 1 | 0 | two passes have set the code; a failure returns to PRECHARGE |
| 4 | CLOSE | 0 | 0 | 1 | 0 | one cycle with the divider held |
| 5 | LOCK_WAIT | 1 | 0 | 0 | 0 | lock detection reports lock, or 2048 cycles pass |
| 6 | LOCKED | 1 | 0 | 0 | 0 | loss of lock, a monitor trip held 64 cycles, or FB lost |
| 7 | REF_LOST | 0 | 0 | 1 | 0 | REF is back and the watchdog has cleared |
| 8 | FB_LOST | 0 | 0 | 1 | 0 | FB has run again for 16 cycles; then CLOSE |
| 9 | FAILED | 0 | 1 | 0 | 0 | a register restart or a reset |

The rules that the design review asked for are kept as follows.

- In LOCK_WAIT the window monitor is ignored until the timeout. At the timeout, or after VC_LOW or
  VC_HIGH has held for 64 cycles in LOCKED, the band steps one towards the tripped side (VC_LOW
  asks for a faster band, a lower code) and the sequencer returns to PRECHARGE and trims again.
  A timeout with no trip runs a whole band search.
- LOCKED is set only in state LOCKED with CP_EN = 1, VC_FORCE = 0 and TRIM_SHORT = 0.
- The watchdog trips about 60 ns after the last REF_D edge (6, 7 or 9 cycles of ÷4 for N = 24, 28,
  32, after two synchroniser stages). A trip clears CP_EN and sets TRIM_SHORT at once, so C1 holds
  VCTRL. It also clears the lock detector at once through a reset synchroniser, so LOCKED falls
  without a REF_D edge, and the clear is released on the second REF_D edge after the trip ends.
  The sequencer and STATUS bit 6 see the trip through two REF_D flip-flops. When REF returns the
  sequencer resumes at CLOSE if REF stopped in CLOSE, LOCK_WAIT or LOCKED, and restarts at
  BIAS_WAIT otherwise.
- At CLOSE the divider waits at its terminal count, so its first FB edge follows the release on
  REF_D by less than one ÷4 period. CP_EN rises on the edge at which the hold begins (pll_core
  retimes DIV_HOLD by one REF_D edge), so when REF_D led FB before CLOSE the first UP pulse lasts
  about one reference period and VCTRL steps before the loop acquires. A hold-over that resumes
  at CLOSE (REF_LOST or FB_LOST) can start the same way.
- FB unchanged for two cycles in LOCK_WAIT or LOCKED enters FB_LOST, a hold-over like REF_LOST.
- Three failed trims in a row stop the sequencer in FAILED with the loop open and the default code.
- TAIL_HOLD closes a switch across the resistor of the ring's tail filter, so that the filter's
  capacitor follows the bias line while the bias starts. It is high through reset (at once, like
  VC_FORCE) and BIAS_WAIT, falls as PRECHARGE begins, before the ring is first counted, and rises
  again whenever the sequencer restarts at BIAS_WAIT (a full restart, or REF lost outside a
  closed loop).

## 3. Trim

With TRIM_SHORT = 1 the forced charge ramps C_trim, VCTRL's whole capacitance (22.17 pF at tt, bench
`model`, commit d3ed56e). One pass forces DN for 4 cycles, waits 16, counts FB over M = 4096 cycles
(c1), forces UP for 8 cycles, waits 16, counts again (c2) and forces DN for 4 cycles back to the
start. The new code is

    code = round(code_test · Δc_target / (c2 − c1))

rounded half up. A difference of zero or less, or a code outside 16 to 127, sets TRIM_FAIL and keeps
the default code. The second pass uses the first pass's code as code_test; the first pass uses the
CODE_SET register (reset 40).

Δc_target is the count difference of a pump that puts the loop's unity gain at 800 kHz. It is
computed in one place, the model: `model/pll.py` (`dc_target_for`) solves the sampled loop of
C1, C2 with its parasitics, Csc and α, and converts its pump current to counts through C_trim. Its
inputs are the tt measurements in `tests/cases/trim_tt.txt`, which names the run that printed them.
`make trim-target` runs `model/trim_target.py`, which writes `rtl/icp_trim_target.svh` (the define
`ICP_TRIM_DC_TARGET`, with the unrounded value and its inputs in comments); the file is committed
with its generator and is never edited by hand. `icp_trim` and the bench include it, so the tools
take `rtl/` as an include directory. The model reads the RTL's value back (`pll.rtl_dc_target`),
so that the model bench trims with exactly the logic's target, and a unit test fails while the
committed file differs from what the generator writes.

## 4. Registers

Writes land in shadow registers and are taken into use when the sequencer enters PRECHARGE or
BIAS_WAIT. A write to CONTROL, NSEL, BAND_SET or CODE_SET restarts at PRECHARGE (bit 7 of CONTROL
restarts at BIAS_WAIT), except during BIAS_WAIT. The table below gives the map.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x09 | 0 trim enable, 1 band override, 2 code override, 3 auto relock, 7 restart (write only) |
| 0x1 | NSEL | rw | 2 | 1:0 divider select (0: 24, 1: 28, 2: 32); 3 is refused and the old value kept |
| 0x2 | BAND_SET | rw | 8 | 3:0 band override |
| 0x3 | CODE_SET | rw | 40 | 6:0 default and override pump code |
| 0x4 | STATUS | r | | 3:0 state, 5 locked, 6 watchdog tripped, 7 trim failed |
| 0x5 | BAND | r | | 3:0 band in use |
| 0x6 | CODE | r | | 6:0 code in use |
| 0x7, 0x8 | C1 | r | | low and high byte of the last c1 |
| 0x9, 0xA | C2 | r | | low and high byte of the last c2 |
| 0xB | FLAGS | r | | 0 trim failed, 1 VC_LOW, 2 VC_HIGH, 3 NSEL refused |

## 5. Bench

`tb/run_logic.sh` lints the logic (Verilator `-Wall`, every warning a failure), runs the Verilator
bench `tb/pll_tb.sv` on the real-number models of `rnm/`, compares every trim of the bench with the
model's (`tb/trim_check.py`), and runs the Icarus reset test `tb/reset_test.sv`, which fails on any
unknown output and on unsafe outputs in reset. It prints `failures`, the sum of the bench's failed
checks, the models' failed assertions, the trims that differ from the model's, the reset test's
and the lint's failures, and `scenarios`.

The models read one table a corner, `tests/cases/rnm_CORNER.txt`, written by
`tests/cases/make_rnm_tables.py`. The project stores no per-band sweep, so each corner's sixteen
bands are fitted to four printed figures (the band floor and ceiling of bench `osc`, and the band,
frequency and gain that bench `lock` measured at VC_MID). The filter's capacitors and the pump
pulse's timing are those bench `model` measured at each corner (tt's from `trim_tt.txt`); every
other entry names its source. The bias model holds the ring's tail filter on the bias line while
TAIL_HOLD is high and lets it relax with its pole after.

The models report a broken limit of the design (VCTRL outside the window, the ring past the
dividers' tested speed, the pump driving out of compliance, the ring counted before its tail
current settled) as a failure, except between a fault that the bench injects and the logic's
answer, which the bench bounds on its own. Their own limits are immediate assertions, never
excused, whose `$error` the run script counts line by line (the bench runs with Verilator's error
limit raised, so a failed assertion neither stops the run nor goes uncounted). The table below
lists them.

| Model | Asserted |
|---|---|
| `rnm_pkg` (each table read) | supply 1.6-2.0 V; capacitors, unit current, tail pole positive; REF_D and phase delays inside 0-20 ns; trip points ordered inside the window; every band falling with VCTRL and slower than the band before |
| `rnm_bias` | IB_RING between none and its nominal; TAIL_HOLD known with the supply on |
| `rnm_osc` | BAND, NSEL, VC_FORCE, DIV_HOLD known; VCTRL inside the supply and within 0.2 V of the window, where the table is read; a positive frequency |
| `rnm_pump_filter` | a known code while the pump drives; each leg between none and the DAC's full scale (127 units); φ1 and φ2 never on together; VCTRL, VC1 and Csc inside the supply |
| `rnm_monitor` | VCTRL inside the supply; VC_LOW and VC_HIGH never together |

Every trim the bench runs prints its passes (code_test, c1, c2, the RTL's quotient) and its result.
`tb/trim_check.py` runs `model/pll.py`'s trim (`trim_on_counts`) on the same counts from the same
first code_test with the target the RTL includes; a pass or result that differs, a corner table
(tt, ss_hot, ff_cold) with no finished trim, or a log or target file it cannot read counts as a
failure; so does a target file other than what `make trim-target` writes.

The table below gives the trims of the lock scenarios on each table, from the logic's bench at
commit 6937a6b (`bash tb/run_logic.sh` and `signoff sim signoff/pll.toml logic`: failures 0,
scenarios 21): the code the RTL settled on, the code of `model/pll.py`'s trim on the same counts,
and the code that the bench's check takes for 800 kHz from the table's gain.

| Table | N | Band | c1, c2 of the second pass | RTL code | Model code | Code for 800 kHz |
|---|---|---|---|---|---|---|
| tt | 24 | 8 | 4017, 4250 | 45 | 45 | 43.8 |
| tt | 28 | 5 | 4066, 4302 | 45 | 45 | 43.2 |
| tt | 32 | 3 | 4025, 4259 | 45 | 45 | 43.7 |
| ss_hot | 24 | 6 | 4083, 4314 | 66 | 66 | 64.0 |
| ss_hot | 32 | 2 | 4005, 4243 | 67 | 67 | 65.1 |
| ff_cold | 24 | 13 | 3974, 4209 | 34 | 34 | 32.5 |
| ff_cold | 32 | 6 | 4078, 4313 | 33 | 33 | 31.7 |

The bench runs the scenarios below. A trimmed code is compared with the trim equation for the same
counts, with `model/pll.py`'s trim on them, and with the code that gives 800 kHz for the model's
gain (within 10%). In every scenario TAIL_HOLD must equal "state is BIAS_WAIT" at each REF_D edge
and be high for at least the bias wait's 512 cycles.

| Scenario | Table | What is checked |
|---|---|---|
| lock_n24_tt, lock_n28_tt, lock_n32_tt | tt | nearest band, code, first phase error after CLOSE, LOCKED held 1024 cycles, phase error settled |
| search_trim_ss_hot, search_trim_ff_cold | ss_hot, ff_cold | band and trim |
| ref_stops_and_returns | tt | REF stopped high and low: hold-over time, VCTRL held, relock without recalibration |
| fb_stops | tt | hold-over within 6 cycles, no lock without FB, relock without recalibration |
| drift_to_window_edge | tt | ring slowed until VC_LOW trips; one band step, a new trim, lock |
| monitor_trips_in_acquisition | tt | VC_LOW in LOCK_WAIT ignored, 50 cycles in LOCKED ignored, 70 answered |
| trim_dc_zero, trim_dc_negative, trim_dc_overflow | tt | TRIM_FAIL, default code, FAILED after three trims, loop never closed |
| n_changed_while_locked | tt | LOCKED cleared, new search and trim, lock at 600 MHz |
| illegal_nsel_and_writes | tt | NSEL 3 refused and flagged, lock kept; code override and read-back |
| reset_during_trim | tt | safe outputs (TAIL_HOLD high among them) at once in reset, whole calibration after it |
| ref_absent_at_reset | tt | watchdog trip, no action without REF, whole calibration once REF starts |
| ref_pauses_in_band_search | tt | TAIL_HOLD low in REF_LOST, restart at BIAS_WAIT with TAIL_HOLD high, whole calibration, real lock |
| lock_600_ss_hot, lock_800_ss_hot, lock_600_ff_cold, lock_800_ff_cold | ss_hot, ff_cold | as the tt locks, LOCKED held 4096 cycles |

## 6. Calibration in the model bench

The model bench (bench `model` of `signoff/pll.toml`) runs the logic once a run on models fed with
the blocks it has just measured, and its loop figures take the code the logic sets. After the
band search, the band's f(VCTRL) fit, the pump, the filter's capacitors and the non-overlap timing
at the corner, `benches/logic_trim.py` writes `rnm_run.txt` in the run's folder through the writer
of `tests/cases/make_rnm_tables.py`. The testbench `benches/logic_trim.sv` loads it, releases reset,
writes NSEL for the run's N during BIAS_WAIT and lets the band search and the trim run until the
sequencer reaches CLOSE or FAILED. Verilator builds it beside the band search (about 10 s of CPU)
and the run takes 0.2 s.

The table is filled as follows:

- Bands measured by the bench keep their frequency at VC_MID. Every band takes the measured band's
  cubic f(VCTRL) relative to VC_MID, extended past the fit's ±0.30 V where a level lies outside it.
- The other bands follow the band shape F0/(1 + a·b)^p of `make_rnm_tables.py`, with p from the
  stored corner of the same process and F0 and a through the fastest and slowest bands measured.
- The pump unit is the UP leg per code at the first count point of each pass of `model/pll.py`'s
  trim (least squares through zero), because the count difference comes from the UP step.
- df/dIB and the tail filter's pole are the stored corner's. They do not bear on the result,
  because IB_RING is at its nominal whenever the ring is counted.

`model/pll.py`'s trim on the same blocks stays beside the logic's as a cross-check (`icp_code`).
A trim that fails, a band other than the one the bench measured, a broken limit of a model or a
run that cannot be read ends the bench with a note and a non-zero exit, and no loop figure is
printed. The figures it adds are listed below.

| Figure | Meaning |
|---|---|
| `logic_band` | band the search settled on |
| `logic_icp_code` | pump code after the trim, used for every loop figure |
| `logic_trim_ok` | 1 when the sequencer reached CLOSE |
| `logic_trims` | trims run (three before FAILED) |
| `logic_trimK_c1`, `_c2`, `_dc`, `_code` | counts and quotient of pass K of the last trim |
| `logic_limit_breaks` | limits of the design broken during the run |
| `rnm_icp_unit_ua` | pump unit written to the table |
| `logic_cpu_s` | CPU of the build and the run |

Note that the models interpolate f(VCTRL) linearly between the table's levels (0.55, 0.60, 0.85,
1.10 and 1.15 V). At tt, N = 32 (`signoff sim signoff/pll.toml model --corner tt --at n=32`,
extracted vco) the trim swings VCTRL between 0.78 and 0.92 V, where the table's gain reads 2.1 %
below the cubic's, so the logic trimmed to code 52 against `model/pll.py`'s 51 on band 2. The loop
gave 829.9 kHz and 63.05° at code 52; the same run's pump at code 51 gives 815.4 kHz and 63.18°.
