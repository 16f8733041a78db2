ifeq ($(PDK_ROOT),)
$(error set PDK_ROOT to the folder that holds sky130A)
endif

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = skifuse_logic
export DESIGN_NICKNAME = skifuse_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/skifuse_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
# Of the kit's libraries, slow and cold is the slowest and fast and cold the
# quickest at this block, so setup and hold are repaired against those two.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The die keeps 2 um around the core. With the default 1 um, a met4 stripe
# at the core's right edge put its via pads on met3 within spacing of the pins
# there and their access wires, and the router was left with 18 violations.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The tree is built on clk alone. Left to itself, CTS also buffers the nets
# behind the clock gate, which makes rd close late at the word decode, and the
# hold repair then pads the word select by up to 10 ns at the slow corner.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

export OR_SEED = 17
