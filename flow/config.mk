export DESIGN_NAME = metsync_logic
export DESIGN_NICKNAME = metsync
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# Setup is repaired to 1 ns above zero, about what placement and routing move the slack by.
export SETUP_SLACK_MARGIN = 1.0

# floorplan and routing
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.40
# The platform's own global routing script fixes the layer adjustment at 0.2,
# so it is dropped for the flow's default script, which takes the variable.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# steps and reports that the bench does not read
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# The bench may take up to four threads beside the transistor benches.
export NUM_CORES = 4
export OR_SEED = 1
