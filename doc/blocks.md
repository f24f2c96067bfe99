# Blocks, ports and conventions

This page fixes the subcircuit names, port orders and signal conventions that the leaves
(`xschem/`), the levels above (`spice/`), the behavioural blocks (`behav/`) and the benches
(`benches/`) share. It follows the architecture's block table; where it departs from it the
departure is listed at the end with its reason.

## Conventions

- Supplies: every subcircuit ends its port list with `VDD VSS`. VDD = 1.8 V ±5 %, VSS = 0.
- Buses are written bit by bit, LSB first: `B0 B1 B2 B3` is BAND[3:0], `ICP0 … ICP6` is ICP[6:0],
  `NSEL0 NSEL1` is NSEL[1:0]. Logic levels are CMOS at VDD.
- Sign: UP means REF_D leads FB. The ring's frequency falls as VCTRL rises, so UP **sinks** current
  from VCTRL and DN **sources** it.
- Bias currents: `bias_cgm` sources each `IB_*` from a PMOS mirror into the consumer's
  diode-connected NMOS to VSS (the node sits near one NMOS VGS). A bench may replace it by an ideal
  current source of the nominal value from VDD into the pin.
- Band code: `BAND = 0` is the fastest band (no band capacitor switched in); each set bit adds its
  binary-weighted MIM capacitor on every ring node, so a higher code is a slower band.
- Ring phases: stage k (k = 0…3) has outputs `OkP OkN`; `O(k+1)P` lags `OkP` by one stage delay,
  T/8, and `O0P` is driven from `O3N`. The eight phases in 45° steps are
  `PH0..PH7 = O0P O1P O2P O3P O0N O1N O2N O3N`.
- Wire loads: a block not drawn carries wire-load capacitors in its schematic, named `CWL*` and
  commented as wire loads: 1-5 fF on the nets that set timing in `noc`, `pfd`, `tspc_div4` and
  `div678`, at about 0.1 fF per µm of met1 over the net's estimated length. The drawn `vco` (ring,
  converters, drivers) has none: its benches simulate Magic's extracted netlist.

## Leaves (xschem schematics, netlisted to `build/xschem/NAME.spice`)

| subcircuit | ports | nominal |
|---|---|---|
| `bias_cgm` | `IB_CP IB_UGB IB_RING IB_MON VDD VSS` | constant-gm with start-up; 10, 10, 20, 5 µA at tt |
| `noc` | `REF REF_D PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VDD VSS` | φ1 while REF low, φ2 while REF high; early copies fall ≥ 0.5 ns first; REF_D is PH2 delayed ~1.6 ns, so t_d = 3.9 / 5.2 / 6.8 ns at ff_cold / tt / ss_hot (bench `noc`, with wire loads) |
| `pfd` | `REF_D FB UP UPB DN DNB VDD VSS` | tristate, reset pulse 300–500 ps |
| `cp` | `UP UPB DN DNB CP_EN FORCE_UP FORCE_DN ICP0 … ICP6 IB_CP IB_UGB VCTRL VDD VSS` | Icp = code × 0.25 µA at IB_CP = 10 µA |
| `sc_filter` | `VCTRL VC1 PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VC_FORCE TRIM_SHORT VCM VDD VSS` | C2 1 pF on VCTRL, Csc 1 pF, C1 20 pF on VC1 |
| `vc_ref` | `VCM VDD VSS` | VC_MID = 0.85 V at 1.8 V |
| `vc_mon` | `VCTRL IB_MON VC_LOW VC_HIGH VDD VSS` | VC_LOW below 0.60 V, VC_HIGH above 1.10 V, 20 mV hysteresis |
| `ring` | `VCTRL B0 B1 B2 B3 IB_RING TAIL_HOLD O0P O0N O1P O1N O2P O2N O3P O3N VDD VSS` (VDD is the ring's rail, VDDR inside `vco`) | four differential stages, symmetric loads, replica bias; TAIL_HOLD high ties the tail filter (VBNF) to IB_RING |
| `conv` | `INP INN OUTP OUTN VDD VSS` | differential to CMOS, each input AC-coupled into an inverter held at its own trip point, the two sides tied by weak cross-coupled inverters; OUTP in phase with INP, OUTN with INN |
| `pbuf_drv` | `IN PH VDD VSS` | the phase buffer's drivers into one lane trunk; PH in phase with IN |
| `tspc_div4` | `CLK HOLD OUT VDD VSS` | TSPC ÷4; HOLD high holds OUT low, and OUT rises on the first CLK fall after HOLD falls |
| `div678` | `CLK HOLD NSEL0 NSEL1 FB VDD VSS` | ÷6, ÷7, ÷8 for NSEL 0, 1, 2 (3 counts as 2); HOLD high resets it to its terminal count with FB low, and FB rises on the first CLK rise after HOLD falls |

## Levels above (hand-written SPICE in `spice/`)

| subcircuit | file | ports |
|---|---|---|
| `phase_pair` | `spice/vco.spice` | `INP INN PH PHC TAP VDD VSS`: `conv`, then a `pbuf_drv` on each output (PHk and PH(k+4)), and a small tap inverter on each output so that all eight carry the same load |
| `vco` | `spice/vco.spice` | `VCTRL B0 B1 B2 B3 IB_RING TAIL_HOLD PH0 … PH7 DIVCLK VDDR VDD VSS`: ring on its own rail VDDR, four phase pairs, DIVCLK from PH0's tap through one more inverter; drawn in `layout/vco.tcl` |
| `pll_core` | `spice/pll.spice` | `REF ICP0 … ICP6 CP_EN FORCE_UP FORCE_DN VC_FORCE TRIM_SHORT FB VC_LOW VC_HIGH VCTRL VC1 REF_D IB_RING DIV_HOLD HOLD VDD VSS`: bias, `noc`, `pfd`, `cp`, `sc_filter`, `vc_ref`, `vc_mon`, and the divider's release: DIV_HOLD (in, from the logic) retimed on REF_D by a `sky130_fd_sc_hd__dfxtp_1` to HOLD (out) |
| `pll` | `spice/pll.spice` | `REF B0 … B3 ICP0 … ICP6 NSEL0 NSEL1 CP_EN FORCE_UP FORCE_DN VC_FORCE TRIM_SHORT DIV_HOLD TAIL_HOLD PH0 … PH7 FB VC_LOW VC_HIGH VCTRL VDD VSS`: `pll_core`, `vco` (VDDR tied to VDD), `tspc_div4` and `div678`, both dividers on `pll_core`'s HOLD |

Inner nets that benches probe: `xpll.ref_d`, `xpll.vc1`, `xpll.up`, `xpll.dn`, `xpll.divclk`,
`xpll.hold`; benches start the ring by `.ic` on `xvco.o0p` and `xvco.o0n` (`xpll.xvco.o0p`,
`xpll.xvco.o0n` in the whole loop) and read the tail filter at `xvco.xring.vbnf`. In the
extracted `vco` a net inside the ring is flat (`xvco.xring_vbnf`); `benches/sim.py` (`inner`)
writes the name the netlist holds.

TAIL_HOLD is driven by the logic: high through reset and BIAS_WAIT, while the ring starts, and low
before the band search. Benches drive it through a kit inverter.

A deck that includes `spice/pll.spice` lists `sky130_fd_sc_hd__dfxtp_1` in its bench's `cell`
list (signoff/pll.toml, sweeps/lock_long.toml); the behavioural loop takes the stand-in in
`behav/kit_cells.spice`.

## Behavioural ring and dividers

`osc_fb` in `behav/osc_fb.spice`, ports `VCTRL IB_RING HOLD FB VDD VSS`, parameters `f0 … f3 vmid
vlo vhi n fref tlat`: the ring and both dividers as one phase integrator at f(VCTRL)/N. While HOLD
is high FB is held low at the dividers' terminal count; FB first rises `tlat` seconds after HOLD
falls (the dividers' latency, bench `div_hold`, figure `tlat_ns`), then every N ring periods.

## Bench-only subcircuit

`lane_load` in `benches/lane_load.spice`, ports `PH VDDL VSS`: a 600 µm met3 trunk (≈ 94 Ω,
120 fF) in four π sections, a `sky130_fd_sc_hd__clkinv_4` at the end of each 150 µm section, each
inverter driving 20 fF, on the lane supply VDDL of its own.

## Departures from the architecture's block table

- `conv` is self-biased (no bias pin), so `bias_cgm` has no `IB_CONV` output. It gives both outputs
  of a phase pair, so each ring stage drives one converter where the architecture counts three,
  and DIVCLK comes from PH0's converter through a tap (no ninth converter, no dummies).
- `cp` takes two bias inputs, `IB_CP` (the DAC's reference) and `IB_UGB` (the dummy branch's
  unity-gain buffer), where the architecture names one `IB`.
- `vc_mon` takes `IB_MON` for its comparators.
- `phase_pair` is a SPICE level above its two leaves, `conv` and `pbuf_drv`, so that only leaves are
  listed as cells.
- REF_D is taken from PH2 rather than straight from REF, so that the pump pulse's start follows
  the non-overlap clocks' own delay (R1 margins at every corner); t_d is then 3.9-6.8 ns, not
  "about 4 ns", and alpha in the model takes t_d and phi1's delay from the `noc` bench.
