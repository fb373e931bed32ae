export DESIGN_NAME = hemcurve_tap
export PLATFORM = ihp-sg13g2

TAP_FOLDER := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(TAP_FOLDER)/../rtl/hemcurve_tap.sv
export SDC_FILE = $(TAP_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired, from the platform's own liberty files
export CORNERS = slow fast

# core corners sit on the 0.48 um by 3.78 um grid to avoid IFP-0028. The core must be wider
# than the platform's TopMetal straps (40 um with a 13.6 um offset) in both directions.
export DIE_AREA = 0 0 107.52 94.5
export CORE_AREA = 17.76 18.9 89.76 75.6
export PLACE_DENSITY = 0.5

# liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the shift chain's flop-to-flop paths set the hold slack at fast, so hold is repaired with margin
export HOLD_SLACK_MARGIN = 0.1

# the platform's list would place decap cells. Plain fill is placed ahead of detailed routing,
# which leaves the router no violations.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(TAP_FOLDER)/fill.tcl
