*------------------------------------------------------------------------------
* lane_lumped.spice  one lane trunk as a pi, for the steps bench
*------------------------------------------------------------------------------
* Stands for lane_load's trunk and four lane inputs at the driver (bench steps
* compares delay and supply charge at each corner: lane_delay, lane_charge).
* Most of the trunk behind the resistor: the lane inputs switch late, so the
* driver sees less of them at its own crossing than their charge tells.
.subckt lane_lumped PH VDDL VSS
* trunk 120 fF, four clkinv_4 inputs
CN  PH  VSS 95f
RT  PH  TF  250
CF  TF  VSS 60f
.ends lane_lumped
