*------------------------------------------------------------------------------
* lane_load.spice  one lane trunk with four lane inputs
*------------------------------------------------------------------------------
* A 600 um met3 trunk, about 94 ohm and 120 fF in all, as four pi sections of 150 um
* (23.5 ohm each, half of its 30 fF at each end). At the end of each section a lane input, a
* sky130_fd_sc_hd__clkinv_4, drives 20 fF. The lane inverters sit on a lane supply of their own,
* VDDL, so that charging the trunk and their inputs is counted on the driver's supply and their own
* switching is not. PH is the trunk's driven end; the farthest lane input is node T4.
* Kit cell port order: A VGND VNB VPB VPWR Y.
.subckt lane_load PH VDDL VSS
* section 1: PH -> T1
CW1A PH  VSS 15f
RW1  PH  T1  23.5
CW1B T1  VSS 15f
* section 2: T1 -> T2
CW2A T1  VSS 15f
RW2  T1  T2  23.5
CW2B T2  VSS 15f
* section 3: T2 -> T3
CW3A T2  VSS 15f
RW3  T2  T3  23.5
CW3B T3  VSS 15f
* section 4: T3 -> T4 (far end)
CW4A T3  VSS 15f
RW4  T3  T4  23.5
CW4B T4  VSS 15f
* the four lane inputs, each driving 20 fF
XL1 T1 VSS VSS VDDL VDDL L1 sky130_fd_sc_hd__clkinv_4
XL2 T2 VSS VSS VDDL VDDL L2 sky130_fd_sc_hd__clkinv_4
XL3 T3 VSS VSS VDDL VDDL L3 sky130_fd_sc_hd__clkinv_4
XL4 T4 VSS VSS VDDL VDDL L4 sky130_fd_sc_hd__clkinv_4
CL1 L1 VSS 20f
CL2 L2 VSS 20f
CL3 L3 VSS 20f
CL4 L4 VSS 20f
.ends lane_load
