PROJECT := $(realpath $(dir $(DESIGN_CONFIG))/..)

# DESIGN
export DESIGN_NAME = synth_logic
export DESIGN_NICKNAME = kakariki
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(addprefix $(PROJECT)/rtl/,dsm3.sv regs.sv monitor.sv band_search.sv icp_trim.sv \
	lock_detect.sv sequencer.sv synth_logic.sv)
export SDC_FILE = $(PROJECT)/flow/synth_logic.sdc
export CROSSINGS_TCL = $(PROJECT)/flow/crossings.tcl
export SYNTH_HDL_FRONTEND = slang

# ABC maps for area. The netlist has a tenth fewer cells, and its setup slack
# at the slow corner is no worse than with the speed script.
export ABC_AREA = 1

# CORNERS
export CORNERS = slow fast
# The SDC holds the 0.1 ns hold margin as clock uncertainty, so every reported
# hold slack is already net of it. The repair aims 0.05 ns past that, because
# detailed routing moved hold slack by up to 8 ps after the last repair.
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl

# Two free sites on either side of every cell keep the pins of neighbours
# apart. Pin access then takes a fifth of the time, and fewer violations are
# left after the detailed router's first pass.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Global placement without its timing and routability loops. The block is
# far from congested, and the repairs after placement, clock tree and global
# route still close setup and hold.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# CLOCK TREE
# The kit's Liberty limits fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING AND FILL
# Global routing used under 1 % of Metal5, and a layer fewer makes every pass
# of the detailed router cheaper.
export MAX_ROUTING_LAYER = Metal4
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# The access points that global routing computed are kept in the database,
# so the detailed router takes them instead of computing them again.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
# Only the corner slack report is read, so the stages' metrics reports and
# the IR drop analysis are skipped.
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_slack.tcl
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
