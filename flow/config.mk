# ilmota_ctrl on sky130hd through the stock OpenROAD flow (flow/run_flow.py sets FLOW_ROOT)
export DESIGN_NAME = ilmota_ctrl
export DESIGN_NICKNAME = ilmota_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/ilmota_ctrl.sv
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and report at both ends of the library range. The kit has no Liberty at the
# specification's 1.98 V, so the fast corner is its 1.95 V, -40 C view.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a few dozen flops
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5
