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
is held for one cycle and released on REF_D (CLOSE), so the detector's first pulse is short, and
the loop closes (LOCK_WAIT). LOCKED is set when the lock detector has seen five windows of 64
cycles within its bound. In LOCKED a window trip held for 64 cycles steps the band and trims
again. A lost reference opens the pump within about 60 ns and holds VCTRL on C1 until REF
returns; a lost FB does the same. Three failed trims stop the sequencer with the loop open.
`doc/logic.md` gives the sequencer's states and rules in full.

## 5. Clock outputs

Phase spacing and duty cycle are measured at the farthest lane input of each phase's trunk, on
the extracted `vco` with the real lane trunks, tuned to 800 MHz in the run (bench `phases`). The
table gives, for each phase, the error of its spacing to the next phase (PHk to PH(k+1), against
T/8) and its duty cycle, as mean and 3σ of 30 mismatch samples at ss_hot, and the nominal run at
tt. The samples come from the clean-clone CI run here of commit 1f28a06, the tt run from
`signoff sim signoff/pll.toml phases --corner tt --samples 0` on the same netlist; both tables
are printed by `benches/phase_table.py` from the runs' folders.

| Phase | Spacing error, mean (ps) | 3σ (ps) | tt (ps) | Duty, mean (%) | 3σ (%) | tt (%) |
|---|---|---|---|---|---|---|
| PH0 | -1.75 | 9.21 | TT | 49.78 | 0.68 | TT |
| PH1 | -0.72 | 8.04 | TT | 49.88 | 0.85 | TT |
| PH2 | +0.70 | 6.90 | TT | 49.87 | 0.82 | TT |
| PH3 | -0.49 | 6.40 | TT | 49.78 | 0.60 | TT |
| PH4 | +1.80 | 7.75 | TT | 49.88 | 0.51 | TT |
| PH5 | -0.29 | 5.67 | TT | 49.82 | 0.79 | TT |
| PH6 | -1.28 | 7.57 | TT | 49.77 | 0.53 | TT |
| PH7 | +2.06 | 7.43 | TT | 49.85 | 0.56 | TT |

The specification's row takes the worst of the eight pairs in each sample: 4.62 ps mean and
1.43 ps σ, 8.99 ps mean + 3σ against 8 ps, so the spacing row is not met (section 8). The duty
rows are met: 49.10 % mean − 3σ of the lowest phase and 50.62 % mean + 3σ of the highest, against
47 and 53 %. The ring's own nodes spread less (2.61 ps mean worst pair); the converters and
drivers add the rest.
