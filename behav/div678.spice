*------------------------------------------------------------------------------
* div678.spice  behavioural divide-by-6/7/8
*------------------------------------------------------------------------------
* A three-bit synchronous counter s = q0 + 2 q1 + 4 q2 on CLK's rising edges, modulus
* M = 6, 7, 8 for NSEL = 0, 1, 2 (3 counts as 2):
*   s' = 0 if s >= M-1 else s+1       (every state >= M-1 returns to 0: self-starting)
*   FB' = (s' < floor(M/2))           (FB registered: its rising edge is the wrap to s = 0)
* NSEL is taken at terminal count: r' = NSEL if s >= M-1 else r, and M follows r (R7); r starts
* at 0 (M = 6) and takes NSEL at the first wrap.
* The next-state functions are look-up tables over the inputs listed, first input the LSB:
*   d0..d2, fb over [q0 q1 q2 r0 r1]   (index q0 + 2 q1 + 4 q2 + 8 r0 + 16 r1)
*   r0 over [q0 q1 q2 r0 r1 NSEL0], r1 over [q0 q1 q2 r0 r1 NSEL1]   (NSEL bit at 32)
* each table written out from the two equations above. Clock-to-FB 50 ps; all delays explicit.
* HOLD (high) sets s = 7 and clears FB at once: a terminal count for every M, so the first clock
* after HOLD falls takes NSEL, goes to s = 0 and raises FB, then every M clocks, as the transistor
* divider does (held at its terminal count with FB low).
.subckt div678 CLK HOLD NSEL0 NSEL1 FB VDD VSS
BNC  nclk 0 V = (V(CLK)-V(VSS))/V(VDD,VSS)
BNH  nhld 0 V = (V(HOLD)-V(VSS))/V(VDD,VSS)
BN0  nn0  0 V = (V(NSEL0)-V(VSS))/V(VDD,VSS)
BN1  nn1  0 V = (V(NSEL1)-V(VSS))/V(VDD,VSS)
AADC [nclk nhld nn0 nn1] [dclk dhold n0 n1] adcd678
AL0  [q0 q1 q2 r0 r1] d0 lutd0
AL1  [q0 q1 q2 r0 r1] d1 lutd1
AL2  [q0 q1 q2 r0 r1] d2 lutd2
ALF  [q0 q1 q2 r0 r1] dfb lutfb
ALR0 [q0 q1 q2 r0 r1 n0] dr0 lutr0
ALR1 [q0 q1 q2 r0 r1 n1] dr1 lutr1
AQ0  d0  dclk dhold NULL q0 q0b dffd678
AQ1  d1  dclk dhold NULL q1 q1b dffd678
AQ2  d2  dclk dhold NULL q2 q2b dffd678
AR0  dr0 dclk NULL  NULL r0 r0b dffd678
AR1  dr1 dclk NULL  NULL r1 r1b dffd678
AFB  dfb dclk NULL  dhold fbq fbqb dffd678
ADAC [fbq] [afb] dacd678
BFB  FB VSS V = V(VDD,VSS)*V(afb)
.model adcd678 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model lutd0 d_lut(table_values="10101000101010001010101010101010" input_load=0 rise_delay=10p fall_delay=10p)
.model lutd1 d_lut(table_values="01100000011001000110011001100110" input_load=0 rise_delay=10p fall_delay=10p)
.model lutd2 d_lut(table_values="00011000000111000001111000011110" input_load=0 rise_delay=10p fall_delay=10p)
.model lutfb d_lut(table_values="11000111110000111110000111100001" input_load=0 rise_delay=10p fall_delay=10p)
.model lutr0 d_lut(table_values="0000000011111100000000001111111000000111111111110000000111111111"
+ input_load=0 rise_delay=10p fall_delay=10p)
.model lutr1 d_lut(table_values="0000000000000000111111101111111000000111000000111111111111111111"
+ input_load=0 rise_delay=10p fall_delay=10p)
.model dffd678 d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model dacd678 dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=30p t_fall=30p)
.ends div678
