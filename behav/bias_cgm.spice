*------------------------------------------------------------------------------
* bias_cgm.spice  behavioural constant-gm bias
*------------------------------------------------------------------------------
* The transistor cell sources each IB_* from a PMOS mirror into the consumer's diode-connected
* NMOS. Here each output is an ideal current from VDD into its pin, at its nominal value, present
* from t = 0 (no start-up transient). The consumers' behavioural blocks load their pins with a
* resistor that sets the pin near one NMOS VGS.
.subckt bias_cgm IB_CP IB_UGB IB_RING IB_MON VDD VSS
ICP   VDD IB_CP   10u   $ pump DAC reference: 0.25 uA per code at 10 uA
IUGB  VDD IB_UGB  10u   $ pump's unity-gain buffer
IRING VDD IB_RING 25u   $ ring replica bias
IMON  VDD IB_MON  5u    $ window comparators
.ends bias_cgm
