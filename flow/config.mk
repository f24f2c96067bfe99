# ------------------------------------------------------------------------------
# config.mk  ORFS settings of the PLL's logic on sky130hd
# ------------------------------------------------------------------------------
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# design
# ------------------------------------------------------------------------------
export DESIGN_NAME          = pll_logic
export PLATFORM             = sky130hd
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_INCLUDE_DIRS = $(PROJECT)/rtl
export VERILOG_FILES        = $(addprefix $(PROJECT)/rtl/,reset_sync.sv fb_count.sv band_search.sv \
                                icp_trim.sv ref_watchdog.sv pll_seq.sv pll_regs.sv lock_detect.sv \
                                pll_logic.sv)
export SDC_FILE             = $(PROJECT)/flow/pll_logic.sdc

# ORFS unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads this one
export PLL_LOGIC_SDC        = $(SDC_FILE)

# ABC maps for the /4 clock, the fastest of the three
export ABC_CLOCK_PERIOD_IN_PS = 3500

# Magic's deck flags licon.8a inside these cells' own layouts
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
                         sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# ------------------------------------------------------------------------------
# timing repair
# ------------------------------------------------------------------------------
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT)/flow/post_cts.tcl

# conb_1 legalised beside some cells breaks npc.2 in Magic's deck
export PRE_DETAIL_PLACE_TCL = $(PROJECT)/flow/tie_padding.tcl
export PRE_CTS_TCL          = $(PROJECT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT)/flow/tie_padding.tcl
