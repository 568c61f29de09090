# ----------------------------------------------------------------------------
# config.mk: stock OpenROAD flow settings of tcam_seq
# ----------------------------------------------------------------------------
# flow/run.py writes the Tcl files named under $(WORK_HOME) before it starts
# the flow, so this file is read through run.py (or make flow).

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT    ?= /opt/pdk
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- design ----
export DESIGN_NAME     = tcam_seq
export DESIGN_NICKNAME = tcam_seq
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PROJECT_DIR)/rtl/tcam_seq.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# ---- corners ----
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan ----
# The power ring needs a core of 100 um or more, 20 um inside the die, which
# leaves the sequencer's 5,200 um2 of cells at about half the core. A high
# placement density packs them toward its middle, on shorter wires.
export DIE_AREA          = 0 0 140 140
export CORE_AREA         = 20 20 120 120
export PLACE_DENSITY     = 0.85
export DONT_BUFFER_PORTS = 1

# ---- kit cells of the RTL ----
# The clock gates, SEN and WCLK buffers, flag-capture delay and clock
# inverter are instantiated by name. Timing-driven placement would strip the
# buffers and the delay cell, and buffer removal in timing repair likewise.
export GPL_TIMING_DRIVEN   = 0
export SKIP_BUFFER_REMOVAL = 1

# ---- clock tree ----
# Liberty's fanout limit of 8 binds the tree too. CLK itself drives exactly
# eight pins (both clock gates, load_enable, clock_inverter, four command
# flops) and gets no tree: one ahead of the search gate would spend SEN's
# 0.65 ns budget. Trees are built below the inverted, gated and delayed
# clocks alone, without delay buffers or dummy loads to balance them against
# CLK. cts_pre.tcl keeps clock_inverter from being cloned onto CLK, and
# cts_post.tcl moves the flag-capture delay cell back onto clock_n.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS         = -sink_clustering_enable -repair_clock_nets \
                          -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                          -distance_between_buffers $(CTS_BUF_DISTANCE) \
                          -root_buf sg13g2_buf_16 \
                          -buf_list {sg13g2_buf_8 sg13g2_buf_16} \
                          -apply_ndr none -no_insertion_delay -dont_use_dummy_load \
                          -clk_nets {clock_n load_open valid_clock capture_clock}
export PRE_CTS_TCL      = $(WORK_HOME)/cts_pre.tcl
export POST_CTS_TCL     = $(WORK_HOME)/cts_post.tcl

# ---- timing repair ----
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# ---- routing ----
# Tracks on the cells' own grid (0.48 um by 0.42 um), not the platform's.
export MAKE_TRACKS   = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# ---- fill ----
# No decap cells: they break rule M1.b.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---- final report ----
# Worst slack of each corner, as metrics beside the flow's own.
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/corner_slack.tcl
