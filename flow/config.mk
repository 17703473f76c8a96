export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export SG13G2_STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES          = $(PROJECT_ROOT)/rtl/sequencer.sv $(PROJECT_ROOT)/rtl/clock_gate.sv
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_ARGS             = -nofsm
export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/synth_keep.tcl
export SDC_FILE               = $(PROJECT_ROOT)/flow/sequencer.sdc

# The flow unsets SDC_FILE before CTS, so the post-CTS script finds it here.
export SEQUENCER_SDC = $(SDC_FILE)

# LIBERTY
# The kit's own views, timed at both extremes through every repair step.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SG13G2_STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SG13G2_STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(SG13G2_STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# FLOORPLAN
# The power ring needs a core of at least 100 um, set 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# PLACEMENT
export PLACE_DENSITY = 0.50

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock net as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays refer to the clock tree's mean arrival, so timing is repaired
# only after the SDC is read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# REPAIR
export HOLD_SLACK_MARGIN = 0.05

# FILL
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
