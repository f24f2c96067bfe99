*------------------------------------------------------------------------------
* pbuf_drv.spice  behavioural phase-buffer driver
*------------------------------------------------------------------------------
* A 50 ps pole on IN (1 kohm, 50 fF, through a unity buffer so that IN is not loaded), then an
* ideal comparator against VDD/2 (tanh, 150 mV wide): about 50 ps from IN to PH at VDD/2 for a
* CMOS edge. PH is in phase with IN; 50 ohm output into the lane trunk.
.subckt pbuf_drv IN PH VDD VSS
EIN  din 0 IN VSS 1
RP   din dp 1k
CP   dp  0  50f
BCMP cmp VSS V = V(VDD,VSS)*0.5*(1+tanh((V(dp)-0.5*V(VDD,VSS))/0.15))
RO   cmp PH 50
.ends pbuf_drv
