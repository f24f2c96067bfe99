# Multiphase receive-clock PLL (SKY130)

## 1. Design

Clocking IP for a four-lane serial receiver on SKY130: an integer-N charge-pump PLL that locks a
banded differential ring oscillator to a 25 MHz reference and delivers eight phases, 45° apart, at
600, 700 or 800 MHz (N = 24, 28, 32) to the lanes. The loop filter's zero resistor is a switched
capacitor clocked at the reference (Req = 1/(fref·Csc)), driven by non-overlapping clocks with
bottom-plate switching, so the zero follows the reference and a ratio of MIM capacitors. Every
analog block is a transistor circuit (xschem leaves, SPICE levels above); the calibration logic is
SystemVerilog, closed around real-number models of the blocks in its own bench; a sampled-loop
model in Python gives bandwidth, phase margin, step responses and a jitter estimate from the blocks
measured at each corner. The layout and the logic's digital flow are not built yet.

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
      +--> logic: sequencer, band search, Icp trim, lock detect   BAND[3:0] MIM bank) -> 8 phase
                                                               buffers -> PH0..PH7 -> lane trunks
```

## 2. Results

The figures below come from `signoff sim signoff/pll.toml BENCH --corner X` runs named beside
them; every figure is from the schematics (no layout exists), and those of the `model` bench are
model estimates from block measurements. A row not met, or not built, stands in `signoff/pending`
with its reason. CI runs the whole `signoff run signoff/pll.toml` on every landing.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Lowest frequency of the bands | at most 600 MHz | 399.5 | 360.8 | 495.8 | schematic, bench `osc`, between the monitor's trip points (commit 57da029) |
| Highest frequency of the bands | at least 800 MHz | 1082.7 | 1001.3 | 1288.0 | schematic, bench `osc` (same runs) |
| Least overlap of adjacent bands | at least 10 % | 56.3 | 33.7 | 75.4 | schematic, bench `osc` (same runs) |
| Loop bandwidth after trim, N = 24/28/32 | 600 to 1000 kHz | 806/796/801 | 790/804/803 | 817/804/776 | model, bench `model` (commit 82e3b68) |
| Phase margin after trim | at least 55° | 63.4-63.5 | 63.6-63.7 | 63.1-63.4 | model, bench `model` (same run) |
| Integrated jitter, 10 kHz to 12.5 MHz | at most 15 ps | 20.8-21.2 | 16.5-16.9 | 25.0-25.7 | model estimate, bench `model` (same run); **unmet** |
| Lock (locked) | 1 | 1 | 1 | 1 | schematic, bench `lock`, both runs (CI run of commit a424f58); static offset -13.2, +1.0, +1.5 ps |
| Power at 800 MHz, locked, lanes loaded | at most 30 mW | 14.74 | 13.19 | 17.11 | schematic, bench `lock`, transistor run (CI run of commit a424f58; the row holds at tt) |
| Failed checks of the logic's bench | 0 | 0 | | | bench `logic` (commit 6375b93) |
| Scenarios of the logic's bench | at least 12 | 21 | | | bench `logic` (same run) |
| Net charge into VC1 a REF period (own row, V6) | -0.2 to 0.2 fC | 0.0076 | -0.00002 | 0.0048 | schematic, bench `cp` (commit d084d8e) |
| Reference spur, N = 24/28/32 | at most -32 dBc | -72.7/-68.1/-67.0 | -71.1/-78.9/-72.0 | -47.5/-45.3/-43.6 | schematic, bench `spur` (tt, ss_hot: commit e09d897; ff_cold N = 28, 32: commit 2248276; ff_cold N = 24: commit 6a3f66c) |
| Phase spacing error, mean + 3σ | at most 8 ps | | 58.0 | | schematic, bench `phases`, 30 samples (commit 682f1af); **unmet** |
| Lowest duty cycle, mean - 3σ | at least 47 % | | 43.6 | | schematic, bench `phases` (same run); **unmet** |
| Highest duty cycle, mean + 3σ | at most 53 % | | 56.0 | | schematic, bench `phases` (same run); **unmet** |
| Model against transistors, phase step | at most 20 % | 18.3 | 12.6 | 11.5 | schematic and model, bench `steps` (commit 6a3f66c; the same in the CI run of commit 82d8e7b) |
| Model against transistors, frequency step | at most 20 % | 17.9 | 10.3 | 26.8 | schematic and model, bench `steps` (same runs); **unmet** at ff_cold |
| Lumped lane load against the trunk, driver delay (own row) | at most 2 % | 0.77 | 0.82 | 0.67 | schematic, bench `steps` (same runs) |
| Lumped lane load against the trunk, supply charge (own row) | at most 2 % | 0.20 | 0.40 | 0.28 | schematic, bench `steps` (same runs) |
| Flow rows of the logic | | | | | not built (`signoff/pending`) |

The lock bench works in two runs, as the specification allows. The settling run keeps every block
in transistors except the ring and the dividers, which become a phase integrator fitted to the
band measured on the loaded ring in the same bench; in the runs of commit ab24661 it starts
4-6.5 ns off FB and settles within 4.7-7.0 us, and the lock detection RTL, run through Icarus,
asserts LOCKED 12.66 us after the close (tt). The transistor run starts every block and the
lane loads from the settling run's voltages, 300 ps off the static offset, and shows 32 DIVCLK
edges in every FB period and an error that shrinks the right way. The figures of both runs at each corner are in `doc/design_review.rst`,
section 2; the lock transient at tt is `doc/plots/lock_tt.png` (from `model/plot_lock.py`, schematic).
The whole transistor loop from its precharged start (`make lock-long`) locked at tt in 5.17 us
after 1.58 hours of CPU (`doc/failures.md`).

The spur bench holds detector, pump, filter and non-overlap clocks in transistors around the
same fitted phase integrator, and reads VCTRL's component at the reference once locked at each N.
It holds the static error at ±1 ns (R1) at N = 32 only, the worst of the three N at every corner
when all three ran it: -38.8 to -42.1 dBc at tt and ss_hot, -28.6 and -29.5 dBc at ff_cold (CI run
of commit 82d8e7b; `signoff/pending`, r1-spur-1ns). The phases bench runs the ring, its converters
and phase buffers with the lane loads, tuned to 800 MHz in the run; the ring alone gives 8.7 ps
mean + 3σ, and the converters and drivers bring the lanes' inputs to 58.0 ps (V1). The steps bench
starts the whole transistor loop in lock from its own settling run: the ring's tail filter is held
to its input until the ring runs, and VCTRL and VC1 move together until the open ring runs at
N·fref, since the band runs read the ring 0.2-0.45 % fast of its settled rate (`doc/failures.md`).
The lane trunks are lumped there, within 0.82 % of the trunk's driver delay and supply charge at
every corner. A corner takes 50-76 CPU minutes; at ff_cold the frequency step misses (26.8 %).

The jitter estimate misses mainly through the ring's two bias paths, the IB_RING line and the
VCTRL to tail-current converter; the phase noise by source at tt is `doc/plots/phase_noise_tt.png`
(model). Tuning curves at tt: `doc/plots/tuning_tt.png` (schematic). The behavioural loop
(`tests/behav_loop.sh`) locks in 3.8 us: `doc/plots/lock_behav.png` (behavioural).

## 3. Use

Tools the project needs on the machine: ngspice, xschem, Icarus Verilog, Verilator, the SKY130
kit under `$PDK_ROOT`, Python 3 with numpy, and **`signoff`**, this machine's sign-off command.
`signoff run` prints a verdict as its last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means every failure is on the pending list, `signoff/pending`.

The make targets are listed below.

| Target | Runs |
|---|---|
| `make lock` | the lock bench at tt, N = 32 (about 30 minutes on one core) |
| `make steps` | the steps bench at one corner, `CORNER=tt` by default (45-55 minutes) |
| `make lock-long` | the whole transistor loop from its precharged start at tt (hours, outside CI) |
| `make logic` | the logic's Verilator bench and the Icarus reset test |
| `make test` | what CI runs: the measurement tests, the behavioural loop, the own benches and `signoff run` |

`make test` is the test command that `.ci/run` calls.

## 4. Layout of the project

`xschem/` leaf schematics and symbols · `spice/` the levels above (`vco.spice`, `pll.spice`) ·
`behav/` behavioural blocks with the same ports · `benches/` ngspice decks · `rtl/` the logic ·
`rnm/` real-number models · `tb/` the logic's bench · `model/` the loop model and the command
benches (`run.py`) · `sweeps/` runs outside CI · `signoff/` the sign-off configuration, the locked
limits and the pending list · `tests/` own tests and their cases · `doc/` block ports
(`blocks.md`), the logic (`logic.md`), the review table (`design_review.rst`), failure notes
(`failures.md`) and plots.
