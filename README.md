# Multiphase receive-clock PLL (SKY130)

## 1. Design

Clocking IP for a four-lane serial receiver on SKY130: an integer-N charge-pump PLL that locks a
banded differential ring oscillator to a 25 MHz reference and delivers eight phases, 45° apart, at
600, 700 or 800 MHz (N = 24, 28, 32) to the lanes. The loop filter's zero resistor is a switched
capacitor clocked at the reference (Req = 1/(fref·Csc)), driven by non-overlapping clocks with
bottom-plate switching, so the zero follows the reference and a ratio of MIM capacitors. Every
analog block is a transistor circuit (xschem leaves, SPICE levels above); the calibration logic is
SystemVerilog, closed around real-number models of the blocks in its own bench and, in the model
bench, run on those models with each corner's measured blocks to set the pump code; a sampled-loop
model in Python gives bandwidth, phase margin, step responses and a jitter estimate from the blocks
measured at each corner, the ring's share from its impulse sensitivity function (charge kicks in
the loaded ring, device noise at 16 points of its cycle). The ring with its bias, the four
converters and the eight phase-buffer drivers are drawn as one Magic cell, `vco`
(`layout/vco.tcl`), and every bench that holds the oscillator simulates its extracted netlist
(capacitance only); the logic goes through OpenROAD-flow-scripts on sky130hd (`flow/`), judged by
its own timing at the slow and fast corners, Magic's DRC and Magic/Netgen LVS.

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
      +--> logic: sequencer, band search, Icp trim, lock detect   BAND[3:0] MIM bank) -> 4 phase
                                                               pairs -> PH0..PH7 -> lane trunks
```

## 2. Results

The table gives the figures of the clean-clone CI run here of commit e7870b3 (`signoff run
signoff/pll.toml` and `signoff/vco.toml`; `doc/failures.md`, "CI"), the lock and power rows
those of commit 9119557, whose other rows read the same, as do those of the runs of commits
cdf5f37 and 438ce98 (the core's rows from `signoff/core.toml`). Every bench that holds the
oscillator simulates the extracted `vco` (capacitance only) with the other blocks as schematics
with wire loads; the `model` bench's figures are model estimates from blocks simulated at the
corner. A row not met stands in `signoff/pending` with its reason. `doc/datasheet.md` gives
the clock outputs phase by phase, power by block and the jitter budget by source (some of its
tables from earlier runs, as it says).

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Lowest band frequency | at most 600 MHz | 331.1 | 302.5 | 393.7 | extracted vco, bench `osc`, between the monitor's trip points |
| Highest band frequency | at least 800 MHz | 982.0 | 888.4 | 1142.4 | extracted vco, bench `osc` |
| Highest band frequency, drawn block alone (`vco.toml`) | at least 800 MHz | 987.5 | 892.8 | 1150.1 | extracted vco, bench `vco` |
| Least overlap of adjacent bands | at least 10 % | 43.6 | 15.5 | 59.0 | extracted vco, bench `osc` |
| Loop bandwidth after trim, N = 24/28/32 | 600 to 1000 kHz | 833.8/771.7/828.6 | 802.2/783.1/812.9 | 789.4/818.5/839.3 | model, bench `model` |
| Phase margin after trim | at least 55° | 62.8-63.2 | 63.0-63.2 | 62.6-63.0 | model, bench `model`, with the control line's pole |
| Integrated jitter, 10 kHz to 12.5 MHz | at most 15 ps | 15.4-16.1 | 12.6, 13.0, (1551.7) | 18.4-19.6 | model estimate, bench `model`; **unmet**; ss_hot at N = 32 is a spurious operating point of the bias line's noise deck, not a figure (below) |
| Lock (locked), N = 32 | 1 | 1 | 1 | 1 | extracted vco, bench `lock`, both runs; static offset 4.8, 18.2, -2.1 ps (clean-clone CI run here of commit 9119557, lumped lanes) |
| Power at 800 MHz, locked, lanes loaded | at most 30 mW | 14.88 | 13.93 | 17.45 | extracted vco, bench `lock`, transistor run, each phase on the lumped lane load (clean-clone CI run here of commit 9119557; the row holds at tt) |
| Reference spur, N = 24/28/32 | at most -32 dBc | -72.9/-67.4/-67.9 | -72.6/-67.0/-75.9 | -50.8/-51.9/-51.5 | bench `spur` (a phase integrator fitted to the extracted ring) |
| Phase spacing error, mean + 3σ | at most 8 ps | | 9.00 | | extracted vco, bench `phases`, 30 samples; **unmet** |
| Lowest duty cycle, mean - 3σ | at least 47 % | | 49.11 | | extracted vco, bench `phases` |
| Highest duty cycle, mean + 3σ | at most 53 % | | 50.62 | | extracted vco, bench `phases` |
| Model against transistors, phase step | at most 20 % | 11.08 | 10.81 | 17.75 | extracted vco and model, bench `steps` |
| Model against transistors, frequency step | at most 20 % | 14.18 | 13.25 | 19.93 | extracted vco and model, bench `steps` |
| Supply sensitivity, ∂f/∂VDD over \|Kvco\| | at most 0.1 | 0.200 | 0.321 | 0.173 | extracted vco, bench `osc`; **unmet** |
| The ring's rail alone (own row, Z3) | at most 0.1 | 0.347 | 0.652 | 0.263 | extracted vco, bench `osc`; **unmet** |
| The converters' rail alone (own row, Z3) | at most 0.1 | 0.175 | 0.236 | 0.090 | extracted vco, bench `osc`; **unmet** at tt and ss_hot |
| Failed checks, scenarios of the logic's bench | 0, at least 12 | 0, 21 | | | bench `logic` |
| Logic setup and hold slack (ss 100 °C 1.60 V; ff -40 °C 1.95 V) | at least 0 ns | 0.260, 0.087 | | | layout, bench `flow`, 5 % derate |
| Logic DRC errors, LVS mismatches | 0, 0 | 0, 0 | | | layout, bench `flow` |
| Net charge into VC1 a REF period (own row, V6) | -0.2 to 0.2 fC | 0.0078 | -0.0017 | 0.0215 | schematic, bench `sc_charge` (`signoff/core.toml`) |
| UP against DN charge per ps of pulse (own row, W3) | at most 5 % | 0.63 | 0.67 | 1.60 | schematic, bench `cp` (`signoff/core.toml`) |
| Lumped lane load against the trunk, delay and charge (own rows) | at most 2 % | 1.32, 0.42 | 1.26, 0.56 | 1.39, 0.53 | schematic converter and driver (their leaves), bench `steps` |
| Timing margins of the own benches (noc_pass, div_pass, div_hold_ok, div_ok_fast, div_ok_slow) | 1 | 1 | 1 | 1 | benches `noc`, `div`, `div_hold`, `osc_div` (`signoff/core.toml`) |

At ss_hot, N = 32, the model bench's ring deck found a spurious operating point of the bias
line (VBNF at -1.48 V, IB_RING at -0.86 V, rerun by hand from that run's deck), and the IB_RING
line read 1551.7 ps; the other lines there add to about 13.8 ps. A guess of the bias line's level
(`.nodeset`, as the osc bench has) did not move that point, and a check that fails the bench there
would leave the met bandwidth and phase margin rows without a value, so neither is taken; the case
stands in `signoff/pending` (model-bias-op). The control
line's mirror units at 4/2 (review Z1) were drawn and taken back in this issue: with them the
loop benches' transistor rings ran 0.45-0.50 % fast at the fits' lock points
(`doc/failures.md`, "The control line in 4/2 units").

The lock bench works in two runs, as the specification allows. The settling run keeps every block
in transistors except the ring and the dividers, which become a phase integrator fitted to the
band measured on the loaded extracted ring in the same bench; the sequencer, the FB counter and
lock detection run as RTL through Icarus and close the loop through the dividers' release on
REF_D. The transistor run starts every block from the settling run's voltages, 300 ps off the
static offset, each phase driving the lumped lane load (`benches/lane_lumped.spice`, checked
against the trunk and its four lane inputs at every corner, own rows lane_delay and
lane_charge), and shows 32 DIVCLK edges in every FB period and an error that returns towards the
offset within its 14 cycles. The spur bench holds detector, pump, filter and non-overlap clocks
in transistors around the same fitted integrator; its runs held at ±1 ns (R1) are
`make spur-held`, outside CI: -33.8 to -36.2 dBc at the three corners, each settled (commit
6a19c85). The steps bench starts the whole transistor loop in lock from the same settling run's
VCTRL and VC1, on the same lumped lanes. The frequency step at ff_cold meets its row with 0.07
points to spare (19.93 %). The loop benches at one corner and N share one calibration (band
search, fit, caps and pump tables), one release latency of the dividers and one set of clock
timings, and the lock and steps benches one settling run and both pre-runs: the first run measures
each into `build/store` and the others read it (`benches/store.py`). The settling run with FB
leading REF_D through acquisition (review W5) is `make lock-early`, outside CI.

The jitter estimate misses mainly through the VCTRL to tail-current line and the replica's VBP
line; the ring's own devices, taken through its impulse sensitivity, give about 4.5 ps. The
phase noise by source at tt, N = 32, is `doc/plots/phase_noise_tt.png` (model, on the extracted
vco, bench `model` in the clean-clone CI run here of commit 9c4eb71). Tuning curves at tt: `doc/plots/tuning_tt.png` (extracted vco,
bench `osc` in the same run of commit 9c4eb71, before TAIL_HOLD was held through the band runs). The model's against the transistors' step responses at tt:
`doc/plots/steps_tt.png` (extracted vco and model, bench `steps`, same run). The behavioural loop (`tests/behav_loop.sh`) locks in 2.31 us:
`doc/plots/lock_behav.png` (behavioural, an earlier run). The lock transient at tt is
`doc/plots/lock_tt.png` (bench `lock` in the CI run of commit 9c4eb71: the settling run with the behavioural
ring and dividers, then the transistor run on the extracted vco). The drawn `vco` is
`doc/plots/vco_layout.png` (layout, rendered by `layout/plot_layout.py` from
`build/layout/vco.gds`).

## 3. Use

Tools the project needs on the machine: ngspice, xschem, Magic, Netgen, OpenROAD-flow-scripts under
`$FLOW_HOME` with its Yosys (read_slang built in) and OpenROAD, KLayout (its Python module,
`$PYTHON_EXE`, for the layout plot), Icarus Verilog, Verilator, the SKY130 kit under `$PDK_ROOT`,
Python 3 with numpy (matplotlib for the plot scripts), and **`signoff`**, this machine's sign-off
command.
`signoff run` prints a verdict as its last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means every failure is on the pending list, `signoff/pending`.

The make targets are listed below.

| Target | Runs |
|---|---|
| `make lock` | the lock bench at tt, N = 32 (about 30 minutes on one core) |
| `make steps` | the steps bench at one corner, `CORNER=tt` by default (45-70 minutes) |
| `make spur-held` | the spur bench's runs held at ±1 ns of static phase error (R1), N = 32, `CORNER=tt` by default (outside CI) |
| `make power` | the supply power of each block in the locked loop, N = 32, `CORNER=tt` by default (`sweeps/power.toml`, about 30 minutes, outside CI) |
| `make lock-early` | the settling run with FB leading REF_D by up to about 5 ns in acquisition (review W5), `CORNER=tt` by default (outside CI) |
| `make lock-long` | the whole transistor loop from its precharged start at tt (hours, outside CI) |
| `make crossings` | the bias, osc, noc, div, cp, sc_charge, pbuf and model benches at the ranges' four crossings (`sweeps/crossings.toml`, outside CI) |
| `make mismatch-path` | PH0's delay and duty by device for 1σ of each threshold on its path, `CORNER=tt` by default (`sweeps/mismatch.toml`, outside CI) |
| `make layout` | the drawn `vco` (`layout/vco.tcl` in Magic): `build/layout/vco.gds` and its cells |
| `make extract` | Magic's extraction of `vco` through `signoff extract`, its parallel fingers merged (`layout/merge_fingers.py`) |
| `make logic` | the logic's Verilator bench and the Icarus reset test |
| `make flow` | the logic through OpenROAD-flow-scripts on sky130hd, then its timing, DRC and LVS (`flow/run.sh`, about 12 minutes on one core) |
| `make test` | what CI runs: the measurement and configuration tests, the behavioural loop, and `signoff run` of `signoff/pll.toml`, `signoff/vco.toml` and `signoff/core.toml` side by side |

`make test` is the test command that `.ci/run` calls.

## 4. Layout of the project

`xschem/` leaf schematics and symbols · `spice/` the levels above (`vco.spice`, `pll.spice`) ·
`behav/` behavioural blocks with the same ports · `benches/` ngspice decks · `rtl/` the logic ·
`rnm/` real-number models · `tb/` the logic's bench · `flow/` the logic's ORFS configuration, constraints
and bench script · `model/` the loop model (`pll.py`) · `layout/` the
drawn `vco` (Magic Tcl), its finger merge and plot · `benches/` also holds the command
benches (`run.py`) and their shared modules · `sweeps/` runs outside CI · `signoff/` the sign-off configurations (`pll.toml` the loop, `vco.toml` the drawn oscillator,
`core.toml` the core's block benches), the locked limits and the pending list · `tests/` own tests and their cases · `doc/` block ports
(`blocks.md`), the logic (`logic.md`), the review table (`design_review.rst`), failure notes
(`failures.md`) and plots.
