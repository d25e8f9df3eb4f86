# Bank sequencer flow configuration

export DESIGN_NAME = culfuse64_seq
export DESIGN_NICKNAME = culfuse64_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/culfuse64_seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time slow and fast corners together
# The nearest Liberty views to the 1.62 V and 1.98 V supply limits are used,
# because the kit has no view at 1.62 V or at 125 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size the block
export DIE_AREA = 0 0 170 170
export CORE_AREA = 10 10 160 160
export PLACE_DENSITY = 0.45
