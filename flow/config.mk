# alamon sequencer on sky130hd
export DESIGN_NAME = alamon_sequencer
export DESIGN_NICKNAME = alamon_sequencer
export PLATFORM = sky130hd

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/alamon_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/alamon_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# VCCD spans 1.6 to 1.95 V and the macro 0 to 70 C. The kit has no Liberty at 0 or 70 C, so
# ss at 1.60 V and 100 C is the slow corner and ff at 1.95 V and -40 C the fast one. Their
# supplies are the ends of the VCCD range and their temperatures lie beyond it on both sides.
# flow/corner_slack.tcl also times ss at -40 C and ff at 100 C, because at low voltage a cell
# can be slower cold than hot.
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The logic needs about 800 um2. The core is 60 um square to hold two met4 and two met5 straps
# of the stock grid, whose pitch is 27 um.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# Port buffers
# Without a cell named here buffer_ports picks clkdlybuf4s15_1, which adds 0.55 ns on each
# output at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
