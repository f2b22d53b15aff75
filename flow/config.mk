# Sequencer flow configuration

export DESIGN_NAME = seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(COCDOUBLER_ROOT)/rtl/seq.sv
export SDC_FILE      = $(COCDOUBLER_ROOT)/flow/constraint.sdc

# Slow and fast corners
# The stock flow repairs one corner unless it is given both, so hold is repaired at the fast one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core spans two of the platform's met5 straps, which are 27.2 um apart.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
