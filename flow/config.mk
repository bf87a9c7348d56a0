export DESIGN_NAME = auroraring_controller
export DESIGN_NICKNAME = auroraring_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(AURORARING_ROOT)/rtl/auroraring_health.sv \
                       $(AURORARING_ROOT)/rtl/auroraring_tuner.sv \
                       $(AURORARING_ROOT)/rtl/auroraring_sampler.sv \
                       $(AURORARING_ROOT)/rtl/auroraring_controller.sv
export SDC_FILE = $(AURORARING_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# leaves of at most eight, the Liberty's fanout limit
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1

# the cells' grid and a lighter layer adjustment, which cut the routing time
export MAKE_TRACKS = $(AURORARING_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(AURORARING_ROOT)/flow/fastroute.tcl
