*------------------------------------------------------------------------------
* conv.spice  behavioural differential-to-CMOS converter
*------------------------------------------------------------------------------
* A 50 ps pole on INP - INN (1 kohm, 50 fF: at 800 MHz atan(w tau)/w = 49 ps of delay, 3 % of
* amplitude lost), then an ideal comparator: tanh of 260 mV width, which still reaches the rails
* within 1 % for the ring's +-0.7 V swing, and whose ~60 ps edge spans a few time steps, so that
* its crossing is resolved and the next stage's pole does not force ps steps. The pole acts on the
* smooth ring signal, not on the edge. OUTP is in phase with INP, OUTN with INN; 100 ohm outputs.
.subckt conv INP INN OUTP OUTN VDD VSS
EIN  din 0 INP INN 1
RP   din dp 1k
CP   dp  0  50f
BCMP cmp  VSS V = V(VDD,VSS)*0.5*(1+tanh(V(dp)/0.26))
BCMN cmpn VSS V = V(VDD,VSS)*0.5*(1-tanh(V(dp)/0.26))
RO   cmp  OUTP 100
RON  cmpn OUTN 100
.ends conv
