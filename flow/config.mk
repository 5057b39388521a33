export DESIGN_NAME = sar_sequencer
export DESIGN_NICKNAME = sar_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_table.sv $(PROJECT_ROOT)/rtl/sar_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_sequencer.sdc
# abc maps for a 0.6 ns period: it sees no port constraints, and k1 and k0 must pass the
# candidates' 4:1 choice in as few levels as it can find
export ABC_CLOCK_PERIOD_IN_PS = 600

# the kit's own Liberty, slow and fast corners in every timing step
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# clock tree: Liberty's fanout limit of 8 holds on the tree too
# At 100 um between buffers dec's root buffer drove 16 branches. The tree builder balanced the
# clocks' sinks against each other with about 0.8 ns of delay buffers at the slow corner. Nothing
# needs that balance, and -no_insertion_delay leaves them out.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 75 \
  -sink_clustering_size 8 -no_insertion_delay

# repair
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# routing on the cells' grid, fill without decap cells
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
