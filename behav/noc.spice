*------------------------------------------------------------------------------
* noc.spice  behavioural non-overlap clocks and REF delay
*------------------------------------------------------------------------------
* phi1 (PH1) while REF is low, phi2 (PH2) while REF is high. Timing from each REF edge:
*   the phase that ends: early copy falls at +0.1 ns, main phase at +0.6 ns (early 0.5 ns first);
*   the phase that starts: main and early copy rise together at +1.6 ns (1.0 ns gap after the
*   other main phase fell).
* REF_D = REF + 4.0 ns, so a pump pulse with up to +-1 ns of phase error lies inside phi2.
* With these times the sharing factor of the SC filter is alpha = (T/2 - 4 ns + 1.6 ns)/T = 0.44
* at T = 40 ns. Bars are exact complements (no skew). Logic thresholds and output levels follow
* VDD/VSS; the XSPICE delays are all set explicitly (they default to 1 ns).
.subckt noc REF REF_D PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VDD VSS
BN    nref 0 V = (V(REF)-V(VSS))/V(VDD,VSS)
AADC  [nref] [dref] adcnoc
APH2  dref dph2  ph2main
APH2E dref dph2e ph2early
APH1  dref dph1  ph1main
APH1E dref dph1e ph1early
AREFD dref drefd refdelay
ADAC  [dph1 dph2 dph1e dph2e drefd] [a1 a2 a1e a2e ad] dacnoc
BPH1   PH1   VSS V = V(VDD,VSS)*V(a1)
BPH1B  PH1B  VSS V = V(VDD,VSS)*(1-V(a1))
BPH2   PH2   VSS V = V(VDD,VSS)*V(a2)
BPH2B  PH2B  VSS V = V(VDD,VSS)*(1-V(a2))
BPH1E  PH1E  VSS V = V(VDD,VSS)*V(a1e)
BPH1EB PH1EB VSS V = V(VDD,VSS)*(1-V(a1e))
BPH2E  PH2E  VSS V = V(VDD,VSS)*V(a2e)
BPH2EB PH2EB VSS V = V(VDD,VSS)*(1-V(a2e))
BREFD  REF_D VSS V = V(VDD,VSS)*V(ad)
.model adcnoc   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model ph2main  d_buffer(rise_delay=1.6n fall_delay=0.6n input_load=0)
.model ph2early d_buffer(rise_delay=1.6n fall_delay=0.1n input_load=0)
.model ph1main  d_inverter(rise_delay=1.6n fall_delay=0.6n input_load=0)
.model ph1early d_inverter(rise_delay=1.6n fall_delay=0.1n input_load=0)
.model refdelay d_buffer(rise_delay=4n fall_delay=4n input_load=0)
.model dacnoc   dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=50p t_fall=50p)
.ends noc
