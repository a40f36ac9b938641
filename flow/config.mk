# Hayslew gain decoder flow

export DESIGN_NAME = gain_decode
export DESIGN_NICKNAME = gain_decode
export PLATFORM = ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/gain_decode.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# time and repair at both Liberty extremes of the platform
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export ABC_CLOCK_PERIOD_IN_PS = 10000

# The stock power grid needs a core of about 80 um; 40 um stopped at PDN-0185.
export DIE_AREA = 0 0 115.2 115.92
export CORE_AREA = 17.28 17.64 97.92 98.28
export PLACE_DENSITY = 0.3
export IO_CONSTRAINTS = $(FLOW_CONFIG_DIR)/pins.tcl

# Fill without decap cells, so that the transistor view stays small. Every
# fill cell holds a floating piece of poly that extracts as a net of its own,
# so the widest fill goes first: 428 cells instead of 1,733, and a transient
# of the extracted channel runs about as fast as with the decoder's schematic.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# Keep the resizer off sg13g2_buf_2. Its output line is 0.565 um wide and
# runs 1.2 um at 0.18 um from the cell's own Metal1, under the 0.22 um of
# rule M1.e that layout/rules.py measures; the kit's deck as signoff runs it
# does not flag it.
export DONT_USE_CELLS = sg13g2_buf_2

# fix the seed and the threads for repeatable runs
export OR_SEED = 1
export NUM_CORES = 2
