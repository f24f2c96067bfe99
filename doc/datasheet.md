# Multiphase receive-clock PLL, SKY130: datasheet

## 1. Design

The PLL is an integer-N charge-pump loop on SKY130 that locks a banded differential ring
oscillator to a 25 MHz reference and delivers eight phases, 45° apart, at 600, 700 or 800 MHz
(N = 24, 28, 32) to the four lanes of a serial receiver. The loop filter's zero resistor is a
capacitor switched at the reference rate (Req = 1/(fref·Csc)), so the zero follows the
reference and a ratio of MIM capacitors. The calibration logic picks one of sixteen bands by
counting the divider's output, trims the pump current so that the unity-gain bandwidth stays
near 800 kHz in every band and at every corner, and watches lock and the reference.

```
 REF -+-> noc (phi1/phi2, early phases, REF_D = REF + t_d)
 25M  |        |                REF_D ---> pfd --UP/DN--> cp (steering, UGB dummy, 7-bit DAC) --+
      |        v                             ^                                                  |
      |   sc_filter: C2 on VCTRL, Csc switched VCTRL <-> VC1, C1 on VC1 <-----------------------+ VCTRL
      |   vc_mon: VCTRL window comparators -> VC_LOW, VC_HIGH                                    |
      |                                      FB <-- div678 (/6/7/8) <-- tspc_div4 (/4) <-- DIVCLK |
      |                                                                                         v
      |   bias_cgm -> IB_CP, IB_UGB, IB_RING, IB_MON          vco (drawn): ring (4 differential
      |                                                        stages, symmetric loads, replica
      +--> pll_logic: sequencer, band search, Icp trim,        bias, BAND[3:0] MIM bank) -> 4
           lock detect, REF watchdog, registers                phase pairs -> PH0..PH7 -> lanes
```

The ring, its four converters and the eight phase-buffer drivers form one drawn cell, `vco`.
Every figure below that involves the oscillator comes from its extracted netlist (capacitance
only); the other analog blocks are schematics with estimated wire loads. The logic is placed and
routed on sky130hd by OpenROAD-flow-scripts.

## 2. Ports

The analog top (`pll` in `spice/pll.spice`) and the logic (`pll_logic` in `rtl/`) are joined by
the control buses below. The table lists the ports that leave the IP.

| Port | Direction | Meaning |
|---|---|---|
| `REF` | in | 25 MHz reference, CMOS at VDD, duty 45-55 % |
| `PH0` … `PH7` | out | eight phases, PHk lags PH0 by k·45°, each driving one lane trunk (600 µm met3, four lane inputs) |
| `rst_n` | in | asynchronous reset of the logic, active low |
| `reg_write`, `reg_address[3:0]`, `reg_write_data[7:0]` | in | register bus, sampled on REF_D |
| `reg_read_data[7:0]` | out | read-back of the addressed register |
| `locked`, `trim_fail` | out | status |
| `VDD`, `VSS` | supply | 1.71-1.89 V, 0 V |

Inside the IP the logic drives `BAND[3:0]`, `ICP[6:0]`, `NSEL[1:0]`, `CP_EN`, `FORCE_UP`,
`FORCE_DN`, `VC_FORCE`, `TRIM_SHORT`, `DIV_HOLD` and `TAIL_HOLD`, and reads `FB`, the ÷4 clock,
`VC_LOW` and `VC_HIGH`. `doc/blocks.md` gives every block's ports.

## 3. Registers

Writes land in shadow registers and take effect when the sequencer enters PRECHARGE or
BIAS_WAIT. The register map is given below.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x09 | 0 trim enable, 1 band override, 2 code override, 3 auto relock, 7 restart (write only) |
| 0x1 | NSEL | rw | 2 | 1:0 divider select (0: 24, 1: 28, 2: 32); 3 is refused |
| 0x2 | BAND_SET | rw | 8 | 3:0 band override |
| 0x3 | CODE_SET | rw | 40 | 6:0 default and override pump code |
| 0x4 | STATUS | r | | 3:0 state, 5 locked, 6 watchdog tripped, 7 trim failed |
| 0x5 | BAND | r | | 3:0 band in use |
| 0x6 | CODE | r | | 6:0 code in use |
| 0x7, 0x8 | C1 | r | | low and high byte of the last first count |
| 0x9, 0xA | C2 | r | | low and high byte of the last second count |
| 0xB | FLAGS | r | | 0 trim failed, 1 VC_LOW, 2 VC_HIGH, 3 NSEL refused |

## 4. Operating modes and start-up

After reset the sequencer holds the loop open with VCTRL forced to VC_MID and the ring's tail
filter tied to the bias line for 512 reference cycles (BIAS_WAIT). It then releases the tail
filter, precharges for 16 cycles and counts the divider's output over five windows of 256 cycles
to choose the band nearest N·fref (BAND_SEARCH). The trim forces a known charge onto the filter
in two passes of 4096 cycles and sets the pump code from the change of count (TRIM). The divider
is held for one cycle and released on REF_D (CLOSE), and the loop closes (LOCK_WAIT). CP_EN rises
on the edge at which the hold begins, so when REF_D led FB before CLOSE the first UP pulse lasts
about one reference period and VCTRL steps before the loop acquires. LOCKED is set when the lock
detector has seen five windows of 64 cycles within its bound. In LOCKED a window trip held for 64
cycles steps the band and trims again. The band and pump code are held from calibration while the
bands move with temperature, so one calibration does not hold lock over the whole temperature
range. A temperature change after calibration can move the lock point out of the window, and
LOCKED then stays low through the band step, the trim and the relock. A lost reference opens the
pump within about 60 ns and holds VCTRL on C1 until REF returns, and a lost FB does the same. The
loop resumes through the same CLOSE after REF_LOST or FB_LOST. Three failed trims stop the
sequencer with the loop open.
`doc/logic.md` gives the sequencer's states and rules in full.

## 5. Clock outputs

Phase spacing and duty cycle are measured at the farthest lane input of each phase's trunk, on
the extracted `vco` with the real lane trunks, tuned to 800 MHz in the run (bench `phases`). The
table gives, for each phase, the error of its spacing to the next phase (PHk to PH(k+1), against
T/8) and its duty cycle, as mean and 3σ of 30 mismatch samples at ss_hot, and the nominal run at
tt. The samples come from the clean-clone CI run here of commit d36fb6c, the tt run from
`signoff sim signoff/pll.toml phases --corner tt --samples 0` on commit 3a198b3 (the same
netlists); both columns are printed by `benches/phase_table.py` from the runs' folders.

| Phase | Spacing error, mean (ps) | 3σ (ps) | tt (ps) | Duty, mean (%) | 3σ (%) | tt (%) |
|---|---|---|---|---|---|---|
| PH0 | -1.75 | 9.21 | -2.10 | 49.78 | 0.68 | 49.89 |
| PH1 | -0.72 | 8.04 | +0.28 | 49.88 | 0.85 | 49.10 |
| PH2 | +0.70 | 6.90 | +0.37 | 49.87 | 0.82 | 49.91 |
| PH3 | -0.49 | 6.40 | +0.46 | 49.78 | 0.60 | 49.80 |
| PH4 | +1.80 | 7.75 | +1.31 | 49.88 | 0.51 | 49.82 |
| PH5 | -0.29 | 5.67 | -0.87 | 49.82 | 0.79 | 49.76 |
| PH6 | -1.28 | 7.57 | -0.72 | 49.77 | 0.53 | 49.82 |
| PH7 | +2.06 | 7.43 | +1.23 | 49.85 | 0.56 | 49.85 |

The specification's row takes the worst of the eight pairs in each sample: 4.62 ps mean and
1.46 ps σ, 8.99 ps mean + 3σ against 8 ps, so the spacing row is not met (section 10). The duty
rows are met: 49.10 % mean − 3σ of the lowest phase and 50.62 % mean + 3σ of the highest, against
47 and 53 %. The ring's own nodes spread less (2.61 ps mean worst pair); the converters and
drivers add the rest.

## 6. Performance

The table gives every row of the specification and the project's own rows at the three corners
(tt: 1.80 V, 27 °C; ss_hot: ss, 1.71 V, 125 °C, passives high; ff_cold: ff, 1.89 V, -40 °C,
passives low), from `signoff run signoff/pll.toml` in the clean-clone CI run here of commit
e7870b3. Figures that involve the oscillator are simulated on the extracted `vco` with every
other block a schematic with wire loads; signoff's table labels such a row "on the schematic"
because the deck still holds schematics. Figures of the `model` bench are model estimates from
blocks simulated at the corner.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Lowest band frequency | at most 600 MHz | 331.1 | 302.5 | 393.7 | bench `osc`, between the monitor's trip points |
| Highest band frequency | at least 800 MHz | 982.0 | 888.4 | 1142.4 | bench `osc` |
| Least overlap of adjacent bands | at least 10 % | 43.6 | 15.5 | 59.0 | bench `osc` |
| Loop bandwidth after trim, N = 24/28/32 | 600-1000 kHz | 833.8/771.7/828.6 | 802.2/783.1/812.9 | 789.4/818.5/839.3 | model, bench `model` |
| Phase margin after trim, N = 24/28/32 | at least 55° | 62.8/63.2/62.8 | 63.1/63.2/63.0 | 63.0/62.7/62.6 | model, bench `model`, with the control line's pole |
| Integrated jitter, 10 kHz-12.5 MHz, N = 24/28/32 | at most 15 ps | 16.1/15.4/15.9 | 12.6/13.0/(1551.7) | 18.7/19.6/18.4 | model estimate, bench `model`; **not met**; ss_hot at N = 32 from a spurious operating point (section 8) |
| Phase spacing error, worst pair, mean + 3σ | at most 8 ps | | 9.00 | | bench `phases`, 30 samples; **not met** |
| Lowest duty cycle, mean − 3σ | at least 47 % | | 49.11 | | bench `phases`, 30 samples |
| Highest duty cycle, mean + 3σ | at most 53 % | | 50.62 | | bench `phases`, 30 samples |
| Reference spur, N = 24/28/32 | at most -32 dBc | -72.9/-67.4/-67.9 | -72.6/-67.0/-75.9 | -50.8/-51.9/-51.5 | bench `spur` |
| Lock, N = 32 | 1 | 1 | 1 | 1 | bench `lock`, settling and transistor runs |
| Power at 800 MHz, locked, lanes loaded | at most 30 mW | 14.90 | | | bench `lock`, transistor run |
| Model against transistors, phase step | at most 20 % | 11.08 | 10.81 | 17.75 | bench `steps` |
| Model against transistors, frequency step | at most 20 % | 14.18 | 13.25 | 19.93 | bench `steps` |
| Supply sensitivity, ∂f/∂VDD over \|Kvco\| | at most 0.1 | 0.200 | 0.321 | 0.173 | bench `osc`; **not met** |
| The ring's rail alone, over \|Kvco\| (own row) | at most 0.1 | 0.347 | 0.652 | 0.263 | bench `osc`; **not met** |
| The converters' rail alone, over \|Kvco\| (own row) | at most 0.1 | 0.175 | 0.236 | 0.090 | bench `osc`; **not met** at tt and ss_hot |
| Net charge into VC1 a period (own row) | ±0.2 fC | 0.0078 | -0.0017 | 0.0215 | bench `sc_charge` (`signoff/core.toml` since commit cdf5f37, same figure) |
| UP against DN charge per ps (own row) | at most 5 % | 0.63 | 0.67 | 1.60 | bench `cp` (`signoff/core.toml` since commit cdf5f37, same figure) |
| Lumped lane load, driver delay (own row) | at most 2 % | 1.32 | 1.26 | 1.39 | bench `steps` |
| Lumped lane load, supply charge (own row) | at most 2 % | 0.42 | 0.56 | 0.53 | bench `steps` |
| Logic bench failures, scenarios | 0, at least 12 | 0, 21 | | | bench `logic` |
| Logic setup slack, ss 100 °C 1.60 V | at least 0 ns | 0.260 | | | layout, bench `flow`, 5 % derate |
| Logic hold slack, ff -40 °C 1.95 V | at least 0 ns | 0.087 | | | layout, bench `flow`, 5 % derate |
| Logic DRC errors, LVS mismatches | 0, 0 | 0, 0 | | | layout, bench `flow` (router and Magic DRC, Magic and Netgen LVS) |

The tuning curves at tt are `doc/plots/tuning_tt.png` and the step responses at tt
`doc/plots/steps_tt.png` (extracted vco, and the model, from the same CI run). The lock
transient at tt is `doc/plots/lock_tt.png` (bench `lock`, same run): the settling run with the
behavioural ring and dividers from VC_MID, then the transistor run on the extracted vco from
300 ps off the settled offset.

The drawn block alone (`signoff run signoff/vco.toml`, same CI run of commit e7870b3) has no DRC error in KLayout's
deck or Magic's rules, matches its schematic in Netgen, and reaches 987.5, 892.8 and 1150.1 MHz
in band 0 at the monitor's low trip at tt, ss_hot and ff_cold (row band_ceiling_drawn, at least
800 MHz). Its area is 25235 µm².

## 7. Power

The whole PLL draws 14.88 mW at tt, locked at 800 MHz with each of the eight phases driving
the lumped lane load (bench `lock`, transistor run, clean-clone CI run here of commit 9119557).
The lumped load stands for a lane trunk and its four lane inputs within 0.6 % of their supply
charge (own row lane_charge). The ring with its bias line takes 6.97 mW at its lock point (bench
`model`, tt, N = 32), and the ring, converters and drivers with the lane trunks 14.5 mW in the
tt run of bench `phases` (supply of the vco and the lane trunks, the lane inputs on their own
supply).

The power by block was measured in the lock bench's conditions by `make power` (bench
`power_blocks`, `sweeps/power.toml`) on commit fd58495 of branch h-power at tt, N = 32. The
bench repeats the lock bench's calibration (band 2, pump code 51) and settling run, starts the
transistor loop from that run's VCTRL and VC1 (0.7875 and 0.7876 V) and feeds each block's
supply pin from VDD through a 0 V source of its own. The oscillator is the extracted `vco` and
every other block a schematic. The loop held lock through the run (FB within 46 ps of the settled
offset, DIVCLK at 799.95 MHz over the last 0.5 µs, the window averaged), and the blocks add to
14.89 mW, the main supply's reading. The table compares them with the architecture's budget at tt
and 800 MHz. The filter, its reference and the hold flip-flop are counted in the detector's line.

| Budget line | Blocks (mW) | Measured (mW) | Budget (mW) |
|---|---|---|---|
| Ring | ring with its bias (`vco` pin VDDR) 6.93 | 6.93 | 6 |
| Converters and phase buffers with trunks and lane inputs | converters, drivers, divider taps and the DIVCLK inverter (`vco` pin VDD) 7.36 | 7.36 | 14 |
| Divider path | tspc_div4 0.098, div678 0.035 | 0.133 | 2 |
| Detector, pump, clocks and monitor | cp 0.167, vc_ref 0.055, pfd 0.045, noc 0.042, vc_mon 0.020, hold flip-flop 0.0004, sc_filter 0.00004 | 0.329 | 1 |
| Bias | bias_cgm 0.142 | 0.142 | 0.5 |
| Whole PLL | | 14.89 | 23.5 |

The ring exceeds its line by 15 %, and every other line is well inside its own. The bias
figure includes the four currents that bias_cgm sources (IB_RING, IB_CP, IB_UGB, IB_MON), so the
ring, pump and monitor figures exclude them. The reference and tail-hold drivers and the lane
inverters sit on bench supplies of their own, as in the lock bench, and are not counted.

## 8. Jitter budget

The integrated jitter is a model estimate from sensitivities and device noise simulated at each
corner: the ring's devices through its impulse sensitivity function (charge kicks in the loaded
ring, thermal and flicker noise at 16 points of its cycle), the VCTRL, IB_RING and VBP lines from
.noise at the bias point (the VBP line with VBNV and VBNF held, so that the replica's own devices
are counted once), the pump, the switched capacitor's kT/C, the REF and FB edges, the supply (0.3
µV/√Hz white, an assumption of the architecture) and the reference. The table gives each source's
share in ps rms from bench `model` in the clean-clone CI run here of commit e7870b3, at N = 32 for
tt and ff_cold and at N = 28 for ss_hot, where the N = 32 run found a spurious operating point of
the bias line's noise deck and read 1551.7 ps (`signoff/pending`, model-bias-op); the shares add
in power.

| Source | tt, N = 32 | ss_hot, N = 28 | ff_cold, N = 32 |
|---|---|---|---|
| VCTRL line (V-to-I and tail) | 11.75 | 7.71 | 14.58 |
| VBP line (replica's own devices) | 6.85 | 6.19 | 6.74 |
| Supply | 5.24 | 5.22 | 5.33 |
| Ring devices | 4.33 | 4.99 | 4.58 |
| IB_RING line | 3.93 | 3.64 | 4.61 |
| Switched capacitor | 1.83 | 1.54 | 2.06 |
| Pump | 1.92 | 1.80 | 2.02 |
| Edges (dividers, detector, clocks) | 0.46 | 0.66 | 0.31 |
| Reference | 0.39 | 0.38 | 0.39 |
| Total | 15.94 | 13.01 | 18.36 |

The VCTRL line dominates: MDV's flicker reaches the tails at four times its current. Its units at
4/2 brought that line to 3.3-5.2 ps on the schematic but were taken back (`doc/failures.md`, "The
control line in 4/2 units"). `doc/plots/phase_noise_tt.png` draws the phase noise by source at
tt, N = 32 (model, on the extracted vco, bench `model` in the CI run of commit 9c4eb71, before the
VBP line was counted once).

## 9. Layout

The drawn `vco` (`layout/vco.tcl`) holds the ring, its bias and band bank, the four converters
and the eight drivers in 25235 µm². The four stages are drawn alike in columns; the ring bus runs
the eight stage outputs in the order O0P O1P O2P O3P O0N O1N O2N O3N at 1.6 µm pitch, so that
no node lies beside its own complement; each driver's output leaves by a wire of the same
length. `doc/plots/vco_layout.png` is the layout (rendered by `layout/plot_layout.py` from the
GDS that `make layout` writes). The logic is placed and routed by `flow/run.sh` on sky130hd and
is not placed beside the analog blocks; no top-level layout is part of this release.

## 10. Not met

Three rows of the specification are not met; each stands in `signoff/pending` with its best
figure and three recorded attempts (`doc/failures.md`).

- Jitter: 19.60 ps at ff_cold (N = 28) against 15 ps. The VCTRL line's flicker noise holds it.
- Phase spacing: 9.00 ps against 8 ps. A path spreads by about 1.3 ps σ (converter, ring and
  driver in about equal shares), and the worst of eight pairs is judged.
- Supply sensitivity: 0.321 at ss_hot against 0.1; the ring's rail alone reads 0.652 and the
  converters' rail alone 0.236 there (own rows). The replica is open loop.

The project's own open items stand in the same list. The converter and driver spread 1.40 ps σ
on one output against the 1.25 ps budget (R9), after three attempts. The lock bench's settling
run closes with 1.48 to 2.09 ns of phase error, under the 2 ns its definition asks at tt and
ff_cold, because the dividers are released on REF_D and FB's first edge follows by their
latency. At the ranges' crossings the detector's reset lasts 547 ps at ss, -40 °C, 1.71 V
against a 500 ps budget, no band reaches 800 MHz there, and the drawn ring's bands overlap by
9.92 % and -3.79 % at the fast hot and the slow hot low-passive crossings. CI took 63.8,
81.1 and 84.7 minutes in three clean-clone runs of the same benches within one morning (commits
cdf5f37, 438ce98 and 47e87b6), against an aim of 30 and a plan of 75. The run of commit 9119557, before the core's
block benches ran beside the loop (`signoff/core.toml`), took 123.6 minutes, over CI's limit of
120, on a day when the same step runs took 1.35 to 1.5 times the CPU. The eight CPUs here do about
four cores' work, and the steps bench at ff_cold ends the run. The sequencer enables the pump one
REF_D edge before the dividers' release (section 4), and no bench measures the long first pulse
that this gives. The model bench's ring deck measures the ring's sensitivities with ideal
currents stepped into IB_RING and VBP and with ideal capacitors on VBNV and VBNF in one noise run.
