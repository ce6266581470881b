export DESIGN_NAME = gibor_seq
export PLATFORM = sky130hd

# run-time copies beside this file
export SEQ_RUN_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQ_RUN_DIR)/gibor_seq.sv
export SDC_FILE = $(SEQ_RUN_DIR)/constraint.sdc

# the flow unsets SDC_FILE before POST_CTS_TCL, which sources the SDC again
export SEQ_SDC_FILE = $(SEQ_RUN_DIR)/constraint.sdc
export POST_CTS_TCL = $(SEQ_RUN_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# corners
PDK_ROOT ?= /opt/pdk
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
# cold is the faster 1.95 V corner, with 13 ps less hold slack on the routed block than ff_100C_1v95
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# synthesis
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 50000

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

# clock tree for power: small buffers, no dummy loads, and no delay buffers
# to balance the ungated synchronisers against the gated trees
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -root_buf sky130_fd_sc_hd__clkbuf_4
