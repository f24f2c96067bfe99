# Multiphase receive-clock PLL (SKY130)

Clocking IP for a four-lane serial receiver on SKY130: an integer-N charge-pump PLL that locks a
banded differential ring oscillator to a 25 MHz reference and delivers eight phases, 45° apart, at
600, 700 or 800 MHz (N = 24, 28, 32) to the lanes. The loop filter's zero resistor is a
switched capacitor clocked at the reference (Req = 1/(fref·Csc)), driven by non-overlapping clocks
with bottom-plate switching, so the zero follows the reference and a ratio of MIM capacitors. This
issue's state: every analog block exists as a first-cut transistor circuit (xschem leaves, SPICE
levels above), and the whole transistor loop is simulated at N = 32; the calibration logic, the
real-number models, the loop model and jitter budget, the layout and the digital flow come later
(`signoff/pending` lists what is not built yet).

```
 REF -+-> noc (phi1/phi2, early phases, REF_D = REF + t_d)
 25M  |        |                REF_D ---> pfd --UP/DN--> cp (steering, UGB dummy, 7-bit DAC) --+
      |        v                             ^                                                  |
      |   sc_filter: C2 on VCTRL, Csc switched VCTRL <-> VC1, C1 on VC1 <-----------------------+ VCTRL
      |   vc_mon: VCTRL window comparators -> VC_LOW, VC_HIGH                                    |
      |                                      FB <-- div678 (/6/7/8) <-- tspc_div4 (/4) <-- DIVCLK |
      |                                                                                         v
      |   bias_cgm -> IB_CP, IB_UGB, IB_RING, IB_MON          vco: ring (4 differential stages,
      |                                                        symmetric loads, replica bias,
      +--> logic (later): band search, Icp trim, lock detect   BAND[3:0] MIM bank) -> 8 phase
                                                               buffers -> PH0..PH7 -> lane trunks
```

## Results

From `signoff run signoff/pll.toml` in CI on a clean clone of commit 644b0ed (2026-12-22,
`build/signoff/pll/spec/table.md`); the verdict was SIGNOFF OPEN: every failure is on the pending
list. "Met on the schematic" means the leaves' netlists, not yet a drawn layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the bands | at most 600 | 507.11 | MHz | ff_cold | 356.08 | 507.11 | met on the schematic |
| Highest frequency of the bands | at least 800 | 994.13 | MHz | ss_hot | 994.13 | 1303.4 | met on the schematic |
| Least overlap of adjacent bands reaching 600-800 MHz, of the narrower band's range | at least 10 | 36.6 | % | ss_hot | 36.6 | 74.03 | met on the schematic |
| Loop bandwidth (open-loop unity gain) after trim | at least 600, at most 1000 |  | kHz |  |  |  | not measured |
| Phase margin after trim | at least 55 |  | deg |  |  |  | not measured |
| Integrated jitter, 10 kHz to 12.5 MHz | at most 15 |  | ps |  |  |  | not measured |
| Adjacent phase spacing error at the lanes' inputs, worst of eight | at most 8 |  | ps |  |  |  | not measured |
| Adjacent phase spacing error, stretch | at most 5 |  | ps |  |  |  | not measured (stretch) |
| Lowest duty cycle of the eight phases at the lanes' inputs | at least 47 |  | % |  |  |  | not measured |
| Highest duty cycle of the eight phases at the lanes' inputs | at most 53 |  | % |  |  |  | not measured |
| Reference spur | at most -32 |  | dBc |  |  |  | not measured |
| The transistor loop locks from its precharged start | at least 1 |  |  |  |  |  | not measured |
| Power at 800 MHz, locked, eight phases loaded | at most 30 |  | mW |  |  |  | not measured |
| Model against transistors, settling after a reference phase step | at most 20 |  | % |  |  |  | not measured |
| Model against transistors, settling after a reference frequency step | at most 20 |  | % |  |  |  | not measured |
| Failed checks and assertions in the logic's bench | at most 0 |  |  |  |  |  | not measured |
| Scenarios of the logic's bench run to their end | at least 12 |  |  |  |  |  | not measured |
| Setup slack of the logic at its slow corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack of the logic at its fast corner | at least 0 |  | ns |  |  |  | not measured |
| DRC errors in the logic's layout | at most 0 |  |  |  |  |  | not measured |
| LVS mismatches in the logic's layout | at most 0 |  |  |  |  |  | not measured |

What the runs show, in short:

- **Bands** (bench `osc`): the sixteen bands cover 600-800 MHz at every corner with 36.6 % or more
  overlap between the window monitor's trip points (0.60-1.10 V), which is stricter than the
  window's ends. Tuning curves at tt: `doc/plots/tuning_tt.png` (from `benches/plot_tuning.py`).
- **Lock** (bench `lock`): the whole transistor loop runs from VCTRL = VC1 = VC_MID with the band
  nearest the target and a pump code from Icp proportional to N/|Kvco| (a stand-in for the trim
  logic). In the CI run it was converging at every corner it reached (ss_hot: phase error down to
  -7 ps at 2.5 us; tt: -170 ps at 2.0 us) but had not met the specification's criterion, 32 REF
  edges in a row under 50 ps, within what CI's 75 minutes allow (1.3-2.3 s of CPU per simulated ns);
  so power after lock is not measured either. Both rows are pending (`signoff/pending`,
  `doc/review.md` R10). Plots: `doc/plots/lock_tt.png`, `doc/plots/lock_ss_hot.png` (from
  `model/plot_lock.py` on the CI run's folders). The behavioural loop (`tests/behav_loop.sh`) locks
  in 3.8 us: `doc/plots/lock_behav.png` (from `benches/plot_lock_behav.py`).
- **Own benches at tt** (`tests/own_benches.sh`): non-overlap and REF_D timing (R1), the divider from
  every unused state and at each NSEL (R7), and the divider counting the extreme bands at VCTRL = 0
  and VDD (R6) all pass.

## Use

Tools the project needs on the machine: ngspice, xschem, the SKY130 kit under `$PDK_ROOT`,
Python 3 with numpy, and **`signoff`**, this machine's sign-off command. `signoff run` prints a
verdict as its last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failure
is on the pending list, `signoff/pending`.

On a fresh machine:

    make lock     # the transistor loop at tt, N = 32: band, pump code, locked, lock_us, power_mw
                  # (about an hour on one core; the span does not yet reach lock, see above)
    make test     # what CI runs: netlists, the behavioural loop, the own benches, signoff run

`make test` is the test command that `.ci/run` calls.

## Layout of the project

`xschem/` leaf schematics and symbols · `spice/` the levels above (`vco.spice`, `pll.spice`) ·
`behav/` behavioural blocks with the same ports · `benches/` ngspice decks · `model/` the loop
equations and the command bench (`run.py`) · `signoff/` the sign-off configuration, the locked
limits and the pending list · `tests/` own tests · `doc/` block ports (`blocks.md`), review table
(`review.md`), failure notes (`failures.md`), the second review's cases (`design_review.rst`) and
plots.
