export DESIGN_NAME = nelka_seq
export DESIGN_NICKNAME = nelka_seq
export PLATFORM = ihp-sg13g2

SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)

# SOURCES
export VERILOG_FILES = $(SEQ_ROOT)/rtl/nelka_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# CORNERS
# VDDL runs from 1.08 to 1.32 V, which the kit's slow and fast views bracket.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is sized for the platform's TopMetal2 straps, which need about 54 um of width (PDN-0185),
# rather than for the cells. Its corners are on the site and row grid.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.76 18.90 82.08 79.38
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# ACLK BUFFER
export PRE_GLOBAL_PLACE_TCL = $(SEQ_FLOW_DIR)/pre_global_place.tcl

# CLOCK TREE
# The kit's Liberty limits fanout to 8, and the tree builder obeys that only with small clusters and
# a set buffer distance at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells placed as fill after detailed routing break the kit's DRC, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
