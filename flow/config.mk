# reetia_seq through the kit's stock OpenROAD flow (platform ihp-sg13g2), read by $FLOW_HOME/Makefile as DESIGN_CONFIG.
# flow/seq_flow.sh runs it in a work folder outside the sources; `make netlist` runs its synthesis alone.
# Settings: the tool traps between a stock flow and sign-off (`signoff help closing`), every kit and ihp-sg13g2.
SEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = reetia_seq
export PLATFORM    = ihp-sg13g2

# The sequencer's RTL (default parameters) and its clock gate as the flow maps it: the RTL's reetia_seq_cg is
# gclk = clk | ~enable, which Yosys's ABC maps to a nand2b whose inverter on A_N switches with clk every cycle, in
# power-down too. flow/reetia_seq_cg_or2.sv is the same function on the kit's sg13g2_or2_1 (clk on A), so that an
# OR cell sits on the clock path; seq_flow.sh proves it equal to the RTL's gate before the flow runs.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SEQ_ROOT)/rtl/reetia_seq.sv $(SEQ_ROOT)/flow/reetia_seq_cg_or2.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/constraint.sdc
# the same SDC under a name of our own for the hook after the clock tree (the flow unsets SDC_FILE by then)
export SEQ_SDC       = $(SEQ_ROOT)/flow/constraint.sdc

# Two threads: the machine's cores are shared.
export NUM_CORES = 2

# 30-odd cells (about 570 um2): at 10% the core is some 75 um wide, which the platform's grid needs (its TopMetal1
# straps start 13.6 um in and take 40 um; a core of 53 um stopped pdngen with PDN-0185).
export CORE_UTILIZATION = 10
export PLACE_DENSITY    = 0.60

# The stock flow repairs one corner: give it both, with a hold margin (ns).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the clock tree in a hook of our own: the SDC sourced again once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl

# ihp-sg13g2: Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ihp-sg13g2: tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5), layer adjustment 0.3.
export MAKE_TRACKS   = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# ihp-sg13g2: fill cells without decaps.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The clock gate's OR cell is never resized, buffered or swapped (it would turn back into another gate).
export PRE_FLOORPLAN_TCL = $(SEQ_ROOT)/flow/dont_touch_cg.tcl
