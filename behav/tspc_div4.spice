*------------------------------------------------------------------------------
* tspc_div4.spice  behavioural divide-by-4
*------------------------------------------------------------------------------
* A two-bit synchronous counter on CLK's rising edges: q0 toggles every edge, q1 when q0 = 1;
* OUT = q1 (50 % duty, rising every fourth CLK edge). Self-starting (every state counts).
* HOLD (high) sets q0 and clears q1: OUT low, and the first CLK edge after HOLD falls makes OUT
* rise, as the transistor divider does (held QA = QB = 1, OUT rising on the first counted edge).
* Clock-to-output 50 ps; CLK threshold VDD/2; all XSPICE delays set explicitly.
.subckt tspc_div4 CLK HOLD OUT VDD VSS
BN   nclk  0 V = (V(CLK)-V(VSS))/V(VDD,VSS)
BH   nhold 0 V = (V(HOLD)-V(VSS))/V(VDD,VSS)
AADC [nclk nhold] [dclk dhold] adcd4
AONE one pud4
AQ0  one dclk dhold NULL  q0 q0b tffd4
AQ1  q0  dclk NULL  dhold q1 q1b tffd4
ADAC [q1] [aout] dacd4
BOUT OUT VSS V = V(VDD,VSS)*V(aout)
.model adcd4 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model pud4  d_pullup(load=0)
.model tffd4 d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p
+ ic=0 t_load=0 clk_load=0 set_load=0 reset_load=0)
.model dacd4 dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=30p t_fall=30p)
.ends tspc_div4
