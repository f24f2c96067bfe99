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
| Lowest frequency of the bands | at most 600 MHz | 399.5 | 360.9 | 495.8 | schematic, bench `osc`, between the monitor's trip points (CI run of commit 4295a0d) |
| Highest frequency of the bands | at least 800 MHz | 1083.0 | 1001.6 | 1288.2 | schematic, bench `osc` (same runs) |
| Least overlap of adjacent bands | at least 10 % | 56.4 | 33.3 | 75.3 | schematic, bench `osc` (same runs) |
| Loop bandwidth after trim, N = 24/28/32 | 600 to 1000 kHz | 804/791/799 | 788/812/789 | 796/800/777 | model, bench `model` (CI run of commit 4295a0d) |
| Phase margin after trim | at least 55° | 63.4-63.5 | 63.5-63.6 | 63.2-63.4 | model, bench `model` (same run) |
| Integrated jitter, 10 kHz to 12.5 MHz | at most 15 ps | 20.5-21.3 | 16.3-17.0 | 24.9-25.6 | model estimate, bench `model` (same run); **unmet** |
| Lock (locked) | 1 | 1 | 1 | 1 | schematic, bench `lock`, both runs (CI run of commit 4295a0d); static offset -13.0, +0.8, +1.0 ps |
| Power at 800 MHz, locked, lanes loaded | at most 30 mW | 14.74 | 13.19 | 17.11 | schematic, bench `lock`, transistor run (CI run of commit 4295a0d; the row holds at tt) |
| Failed checks of the logic's bench | 0 | 0 | | | bench `logic` (CI run of commit 4295a0d) |
| Scenarios of the logic's bench | at least 12 | 21 | | | bench `logic` (same run) |
| Net charge into VC1 a REF period (own row, V6) | -0.2 to 0.2 fC | 0.0076 | -0.00002 | 0.0048 | schematic, bench `cp` (CI run of commit 4295a0d) |
| Reference spur, N = 24/28/32 | at most -32 dBc | -69.6/-68.1/-67.0 | -71.2/-78.9/-71.8 | -47.4/-52.9/-48.0 | schematic, bench `spur` (CI run of commit 4295a0d); ff_cold N = 28 and 32 read before VC1 settled (`signoff/pending`, spur-readout) |
| Phase spacing error, mean + 3σ | at most 8 ps | | 58.0 | | schematic, bench `phases`, 30 samples (CI run of commit 4295a0d); **unmet** |
| Lowest duty cycle, mean - 3σ | at least 47 % | | 43.6 | | schematic, bench `phases` (same run); **unmet** |
| Highest duty cycle, mean + 3σ | at most 53 % | | 56.0 | | schematic, bench `phases` (same run); **unmet** |
| Model against transistors, phase step | at most 20 % | 19.3 | 12.6 | 13.2 | schematic and model, bench `steps` (CI run of commit 4295a0d) |
| Model against transistors, frequency step | at most 20 % | 19.3 | 11.0 | 29.2 | schematic and model, bench `steps` (same runs); **unmet** at ff_cold |
| Lumped lane load against the trunk, driver delay (own row) | at most 2 % | 0.77 | 0.82 | 0.67 | schematic, bench `steps` (same runs) |
| Lumped lane load against the trunk, supply charge (own row) | at most 2 % | 0.20 | 0.40 | 0.28 | schematic, bench `steps` (same runs) |
| Flow rows of the logic | | | | | not built (`signoff/pending`) |

The lock bench works in two runs, as the specification allows. The settling run keeps every block
in transistors except the ring and the dividers, which become a phase integrator fitted to the
band measured on the loaded ring in the same bench; in the CI run of commit 4295a0d it starts
4.0-6.5 ns off FB, settles within 4.7-6.8 us, and the lock detection RTL, run through Icarus,
asserts LOCKED 12.65-12.66 us after the close, five 64-cycle windows, the first of them still
acquiring; the run ends at 13 us. The transistor run starts every block and the
lane loads from the settling run's voltages, 300 ps off the static offset, and shows 32 DIVCLK
edges in every FB period and an error that shrinks the right way. The figures of both runs at each corner are in `doc/design_review.rst`,
section 2; the lock transient at tt is `doc/plots/lock_tt.png` (from `model/plot_lock.py`, schematic).
The whole transistor loop from its precharged start (`make lock-long`) locked at tt in 5.17 us
after 1.58 hours of CPU (`doc/failures.md`).

The spur bench holds detector, pump, filter and non-overlap clocks in transistors around the
same fitted phase integrator, and reads VCTRL's component at the reference once locked at each N.
It holds the static error at ±1 ns (R1) at N = 32 only, the worst of the three N at every corner
when all three ran it: -38.9 to -42.0 dBc at tt and ss_hot, -28.6 and -30.4 dBc at ff_cold (CI run
of commit 4295a0d; `signoff/pending`, r1-spur-1ns). The phases bench runs the ring, its converters
and phase buffers with the lane loads, tuned to 800 MHz in the run; the ring alone gives 8.7 ps
mean + 3σ, and the converters and drivers bring the lanes' inputs to 58.0 ps (V1). The steps bench
starts the whole transistor loop in lock from its own settling run: the ring's tail filter is held
to its input until the ring runs, and VCTRL and VC1 move together until the open ring runs at
N·fref, since the band runs read the ring 0.2-0.46 % fast of its settled rate (`doc/failures.md`).
The lane trunks are lumped there, within 0.82 % of the trunk's driver delay and supply charge at
every corner. A corner took 46-70 CPU minutes in the CI run of commit 4295a0d; at ff_cold the
frequency step misses (29.2 %).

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
| `make steps` | the steps bench at one corner, `CORNER=tt` by default (45-70 minutes) |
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
