*------------------------------------------------------------------------------
* lane_lumped.spice  one lane trunk as a pi, for the steps bench
*------------------------------------------------------------------------------
* Stands for lane_load's trunk and four lane inputs at the driver (bench steps
* compares delay and supply charge at each corner: lane_delay, lane_charge).
.subckt lane_lumped PH VDDL VSS
* trunk 120 fF, four clkinv_4 inputs
CN  PH  VSS 129f
RT  PH  TF  45
CF  TF  VSS 26f
.ends lane_lumped
