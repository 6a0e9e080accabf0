# logic flow settings

HOYPIX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HOYPIX_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hoypix_logic
export DESIGN_NICKNAME = hoypix_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(HOYPIX_FLOW)/../rtl/hoypix_logic.sv
export SDC_FILE = $(HOYPIX_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Repair at the kit's slowest and fastest views, which bracket the channel's 1.62 to 1.98 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HOYPIX_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HOYPIX_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Build the clock trees from the smallest buffers and without insertion delay, because
# each buffer on them draws power at every photon.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 50 -sink_clustering_max_diameter 200 \
    -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
    -buf_list {sky130_fd_sc_hd__clkbuf_1} -root_buf sky130_fd_sc_hd__clkbuf_1
