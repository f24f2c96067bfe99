*------------------------------------------------------------------------------
* kit_cells.spice  behavioural stand-ins for kit cells in spice/
*------------------------------------------------------------------------------
* The analog top instantiates sky130_fd_sc_hd__dfxtp_1 (pll_core's divider
* release); the behavioural loop runs without the kit, so it takes this D
* flip-flop on CLK's rising edge, same name and pins (VNB, VPB unused).
* Clock-to-Q 300 ps; thresholds at half the supply; all XSPICE delays set.
* Inner nets never reuse a port name (SPICE is case-blind: q would join Q).
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
BNC  nclk 0 V = (V(CLK)-V(VGND))/V(VPWR,VGND)
BND  nd   0 V = (V(D)-V(VGND))/V(VPWR,VGND)
AADC [nclk nd] [dclk dd] adckit
AFF  dd dclk NULL NULL dq dqb dffkit
ADAC [dq] [aq] dackit
BQ   Q VGND V = V(VPWR,VGND)*V(aq)
.model adckit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dffkit d_dff(clk_delay=250p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model dackit dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=30p t_fall=30p)
.ends sky130_fd_sc_hd__dfxtp_1

* Transistors of spice/vco.spice (the divider tap): level-1 stand-ins with
* the kit's names and pins, W and L in um as the kit takes them.
.subckt sky130_fd_pr__nfet_01v8 D G S B L=0.15 W=1
M1 D G S B nkit L={L*1e-6} W={W*1e-6}
.model nkit nmos level=1 vto=0.45 kp=250u lambda=0.1 cgso=0.3n cgdo=0.3n cox=8.5m
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 D G S B L=0.15 W=1
M1 D G S B pkit L={L*1e-6} W={W*1e-6}
.model pkit pmos level=1 vto=-0.45 kp=90u lambda=0.1 cgso=0.3n cgdo=0.3n cox=8.5m
.ends sky130_fd_pr__pfet_01v8
