# Pulkey sequencer flow configuration
# Read by the stock ORFS Makefile through DESIGN_CONFIG; flow/run.sh sets FLOW_ROOT and the work directory.

export DESIGN_NAME = pulkey_seq
export DESIGN_NICKNAME = pulkey_seq
export PLATFORM = sky130hd

# Read the SystemVerilog through yosys-slang
export VERILOG_FILES = $(FLOW_ROOT)/rtl/pulkey_seq.sv
export SYNTH_HDL_FRONTEND = slang
# Take the kit's clock gate in place of its behaviour
export VERILOG_DEFINES = -D PULKEY_KIT_CELLS
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc

# Repair at the slow and fast corners
# The stock platform repairs at tt alone; ss_cold and ff are the project's flow corners.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Buffer the inputs only
# The stock flow puts a buffer on every port; on sen, cb and mkey each costs about 0.3 ns at the
# slow corner, and the 0.01 pF pin load needs none. Without its input buffer, rst_n reaches the
# flops so soon that hold repair delays it past the falling-edge flops' recovery.
export BUFFER_PORTS_ARGS = -inputs

# Keep the loop's pins together
export IO_CONSTRAINTS = $(FLOW_ROOT)/flow/io_constraints.tcl

# Size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Repair after the tree with the SDC sourced again
# SDC_FILE is unset by the CTS step, so the path travels as PULKEY_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export PULKEY_SDC = $(SDC_FILE)
export PRE_CTS_TCL = $(FLOW_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl

# Give ABC the clock period
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Build the tree without non-default rules and without delay buffers
# repair_timing after the tree stops with ODB-0445 otherwise. The delay buffers would balance every
# sink against the gated clocks' subtrees, which the loop and mkey's paths pay for.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none -delay_buffer_derate 0
