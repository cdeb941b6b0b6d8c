# wento_trim through ORFS's stock sky130hd flow: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>
WENTO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Design
export PLATFORM        = sky130hd
export DESIGN_NAME     = wento_trim
export DESIGN_NICKNAME = wento_trim
export VERILOG_FILES   = $(abspath $(WENTO_FLOW)/../rtl/wento_trim.sv)
export SDC_FILE        = $(WENTO_FLOW)/constraint.sdc

# Corners
# VDDD spans 1.6-1.95 V over 0-70 C; the kit's ss 100 C 1.60 V and ff -40 C 1.95 V views bound it
# (synthesis maps at the platform's tt view)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# 23 flip-flops and their muxes, about 1000 um2 of cells; 40 % leaves room for hold buffers
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

# Timing repair
# Both corners at once; hold fixed 0.1 ns past zero so that routing's extra wire keeps it (the flow's
# estimates before routing are not the extracted RC)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Clock tree
# CS_N also reaches the shift enable and, through the AND with RST_N, the bit count's clear. Left to find
# its own roots, the tree builder took that clear net for a gated branch of CS_N and balanced its rising
# edge (CS_N's fall, 50 ns after its rise in the SDC's frame) against the load register's with 406 delay
# buffers, which the legaliser could not seat (DPL-0036); -delay_buffer_derate 0 did not stop it. Naming
# the two roots builds a tree on each and none on the clear, whose timing is the SDC's recovery and
# removal checks.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {SCK CS_N}
