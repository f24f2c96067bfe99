*------------------------------------------------------------------------------
* pfd.spice  behavioural tristate phase-frequency detector
*------------------------------------------------------------------------------
* Two D flip-flops with D = 1, clocked by REF_D (-> UP) and FB (-> DN); when both are set, an AND
* with 300 ps of delay resets them. UP and DN then overlap for the reset pulse, ~0.4 ns (AND
* 300 ps + reset 50 ps + output edges), inside the 300-500 ps the transistor cell must meet.
* UPB, DNB are exact complements. Logic thresholds at VDD/2; all XSPICE delays set explicitly.
.subckt pfd REF_D FB UP UPB DN DNB VDD VSS
BNR  nr 0 V = (V(REF_D)-V(VSS))/V(VDD,VSS)
BNF  nf 0 V = (V(FB)-V(VSS))/V(VDD,VSS)
AADC [nr nf] [dr df] adcpfd
AONE one pupfd
AUP  one dr NULL rst qu qub dffpfd
ADN  one df NULL rst qd qdb dffpfd
ARST [qu qd] rst andrst
ADAC [qu qd] [au ad] dacpfd
BUP  UP  VSS V = V(VDD,VSS)*V(au)
BUPB UPB VSS V = V(VDD,VSS)*(1-V(au))
BDN  DN  VSS V = V(VDD,VSS)*V(ad)
BDNB DNB VSS V = V(VDD,VSS)*(1-V(ad))
.model adcpfd adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model pupfd  d_pullup(load=0)
.model dffpfd d_dff(clk_delay=20p set_delay=20p reset_delay=50p rise_delay=10p fall_delay=10p
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model andrst d_and(rise_delay=300p fall_delay=20p input_load=0)
.model dacpfd dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=30p t_fall=30p)
.ends pfd
