FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/../..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = alcove_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/alcove_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the SDC's period as picoseconds for ABC, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS = 625000

# CORNERS
# ss at 1.60 V and -40 C is slower than ss at 1.60 V and 100 C (temperature
# inversion), and both sit below the 1.62 V minimum. No ff view goes above
# 1.95 V, so the 30 mV up to 1.98 V is left to the 5% early derate. Of the
# two ff views at 1.95 V, the cold one has the shorter clock-to-Q.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Extraction for the timing script: maximum RC at slow, minimum at fast.
SLOW_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
FAST_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre

# FLOORPLAN
# The power straps on met4 and met5 are 27 um apart, so the core keeps
# room for two of each.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5
