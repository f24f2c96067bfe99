# ------------------------------------------------------------------------------
# pll_logic.sdc  clocks, ports and crossings of the PLL's logic
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# clocks
# ------------------------------------------------------------------------------
set ref_period  40.0
set div4_period 3.5

create_clock -name clk_ref  -period $ref_period  [get_ports clk_ref]
create_clock -name clk_div4 -period $div4_period [get_ports clk_div4]

# FB is 25 MHz once locked, but the band search counts it with the ring at any
# band: the fastest band over the least N (1130 MHz / 24) gives 47 MHz.
create_clock -name fb -period 20.0 [get_ports fb]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
set bus_inputs   [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set ref_outputs  [get_ports {reg_read_data[*] band[*] icp[*] cp_en force_up force_dn vc_force
                             trim_short div_hold tail_hold locked trim_fail}]
set async_inputs [get_ports {rst_n vc_low vc_high}]

# drivers and loads of the neighbouring blocks
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# register bus, clocked by REF_D: 40 % of the period outside, no hold credit
set_input_delay -clock clk_ref -max [expr {0.4 * $ref_period}] $bus_inputs
set_input_delay -clock clk_ref -min 0.0                         $bus_inputs

# controls to the analog blocks: 30 % of the period outside
set_output_delay -clock clk_ref -max [expr {0.3 * $ref_period}] $ref_outputs
set_output_delay -clock clk_ref -min 0.0                         $ref_outputs

# NSEL goes to div678, which loads it at its terminal count, a /4 period or so
# before the next FB edge
set_output_delay -clock fb -max 6.0 [get_ports {nsel[*]}]
set_output_delay -clock fb -min 0.0 [get_ports {nsel[*]}]

# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------
# Each crossing below ends on a synchroniser's first stage, on a reset
# synchroniser, or on a port that the analog blocks take without a clock. Its
# path is bounded without clock latency, so that bits of a bus arrive within a
# fraction of the receiving period, and hold is not checked between
# asynchronous clocks.
set crossing_ns 3.0

# FB count in Gray code to REF: one bit changes an FB edge, and a bus skew of
# 3 ns against the 20 ns FB period keeps a sample within one count
set gray_first [get_pins {counter.gray_meta*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to $gray_first $crossing_ns
set_false_path -hold                -from [get_clocks fb] -to $gray_first

# NSEL to FB: the output moves only when two samples agree
set nsel_fb_first [get_pins {nsel_meta*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to $nsel_fb_first $crossing_ns
set_false_path -hold                -from [get_clocks clk_ref] -to $nsel_fb_first

# REF sampled as data, ack and NSEL into the /4 domain of the watchdog
set div4_first [get_pins {watchdog.ref_meta*/D watchdog.ack_meta*/D watchdog.nsel_meta*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to $div4_first $crossing_ns
set_false_path -hold                -from [get_clocks clk_ref] -to $div4_first

# Trip into REF: its synchroniser (trip_pipe) in the sequencer, which STATUS
# also reads, and the lock detector's clear through lock_reset, which asserts
# at once and is released on REF. It reaches CP_EN and TRIM_SHORT without a
# synchroniser on purpose, so that a trip acts without REF. At those ports the
# bound adds the 30 % outside, as it counts to the far end.
set trip_launch [get_cells {watchdog.trip*}]
set trip_first  [get_pins {sequencer.trip_pipe[0]*/D lock_reset.*/RESET_B}]
set trip_ports  [get_ports {cp_en trim_short}]
set_max_delay -ignore_clock_latency -from $trip_launch -to $trip_first $crossing_ns
set_max_delay -ignore_clock_latency -from $trip_launch -to $trip_ports \
    [expr {0.3 * $ref_period + $crossing_ns}]
set_false_path -hold                -from $trip_launch -to $trip_first
set_false_path -hold                -from $trip_launch -to $trip_ports

# VC_LOW and VC_HIGH from the monitor's comparators, and rst_n, asynchronous:
# the comparators have synchronisers in the sequencer, and rst_n asserts at
# once and is released through reset_sync in each domain. The input delay only
# gives the timer a launch clock for the bound.
set_input_delay -clock clk_ref 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs $crossing_ns
set_false_path -hold                -from $async_inputs
