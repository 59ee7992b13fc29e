# rovingbeam controller (rtl/ctrl.sv) through the kit's stock OpenROAD-flow-scripts, platform
# ihp-sg13g2, at the bench's clock (250 MHz). Run by flow/run.tcl from the project's root:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
# Settings from `signoff help closing` ("Every kit", "ihp-sg13g2"): both Liberty corners,
# a hold margin, fill cells without decaps, clock-tree leaves of at most 8 sinks, tracks on
# the cells' grid.
# two threads: the machine's cores are shared with the analog runs
export NUM_CORES = 2

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2

export PROJECT_ROOT ?= $(CURDIR)
export VERILOG_FILES        = $(PROJECT_ROOT)/rtl/ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
# SystemVerilog through the slang front end built into Yosys
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(PROJECT_ROOT)/flow/constraint.sdc

# the stock flow repairs every corner it is given: slow (1.08 V, 125 C) and fast (1.32 V,
# -40 C) at the logic supply's +-10 % (1.2 V), from the kit's own Liberty (revision 0.1.4; the
# platform's copies are 0.1.3), the files that flow/sta.tcl times the routed design with
export KIT_LIB_DIR        = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
# repair hold to 50 ps beyond zero, against the clock tree's skew left after routing
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# about 55 cells: a small core with room for the rings (CORE_MARGIN of the platform) and
# hold buffers
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
# about 90 cells after repair: plain global placement (timing- and routability-driven modes
# took 85 s of the flow's 145 s, for a placement that any mode routes)
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# fill cells alone: the decap cells break Metal1 spacing (M1.b) in the kit's deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Liberty's fanout limit of 8 binds the clock tree's leaves; the root needs a buffer distance
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# tracks on the cells' grid (0.48 x, 0.42 y on Metal1 to Metal5) and a layer adjustment of 0.3
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
