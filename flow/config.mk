export DESIGN_NAME = phase_gen
export PLATFORM = ihp-sg13g2

# The project's own gate netlist is placed and routed as it stands, so the
# decode that the hazard test covers is the one in the layout.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/logic/phase_gen_gates.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export PHASE_GEN_SDC = $(SDC_FILE)

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Pins stay where synthesis put them, so the netlist check can match every
# gate input to its driver.
export SKIP_PIN_SWAP = 1

# floorplan
# The core is as small as the stock grid allows, with a pair of TopMetal1
# straps that need 54 um of width.
export DIE_AREA = 0 0 96 96
export CORE_AREA = 17.5 17.5 78.5 78.5
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# routing
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/pre_detail_route.tcl
