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

RESULTS_TABLE

## Use

Tools the project needs on the machine: ngspice, xschem, the SKY130 kit under `$PDK_ROOT`,
Python 3 with numpy, and **`signoff`**, this machine's sign-off command. `signoff run` prints a
verdict as its last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failure
is on the pending list, `signoff/pending`.

On a fresh machine:

    make lock     # the transistor loop locking at tt, N = 32: band, pump code, locked, lock_us, power_mw
    make test     # what CI runs: netlists, the behavioural loop, the own benches, signoff run

`make test` is the test command that `.ci/run` calls.

## Layout of the project

`xschem/` leaf schematics and symbols · `spice/` the levels above (`vco.spice`, `pll.spice`) ·
`behav/` behavioural blocks with the same ports · `benches/` ngspice decks · `model/` the loop
equations and the command bench (`run.py`) · `signoff/` the sign-off configuration, the locked
limits and the pending list · `tests/` own tests · `doc/` block ports (`blocks.md`), review table
(`review.md`), failure notes (`failures.md`), the second review's cases (`design_review.rst`) and
plots.
