# Kiestep control logic through the stock OpenROAD flow on ihp-sg13g2 (benches/flow.sh runs it).
export DESIGN_NAME     = kiestep_ctrl
export DESIGN_NICKNAME = kiestep_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KIESTEP_ROOT)/rtl/kiestep_constants_pkg.sv $(KIESTEP_ROOT)/rtl/kiestep_ctrl.sv
export SDC_FILE      = $(KIESTEP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timed and repaired at the slow and the fast corner together.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65
export USE_FILL = 1
# Liberty's fanout limit of 8 binds the clock tree on this kit.
export CTS_CLUSTER_SIZE = 8
