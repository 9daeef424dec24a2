PROJECT := $(realpath $(dir $(DESIGN_CONFIG))/..)

# DESIGN
export DESIGN_NAME = synth_logic
export DESIGN_NICKNAME = kakariki
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(addprefix $(PROJECT)/rtl/,dsm3.sv regs.sv monitor.sv band_search.sv icp_trim.sv \
	lock_detect.sv sequencer.sv synth_logic.sv)
export SDC_FILE = $(PROJECT)/flow/synth_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl

# CLOCK TREE
# The kit's Liberty limits fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING AND FILL
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_slack.tcl
