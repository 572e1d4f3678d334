export DESIGN_NAME = lo_divider
export PLATFORM    = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/lo_divider.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis
# The platform's adder map turns the 5-bit decrement into a chain of half
# adders, 0.4 ns slower at ss_hot; we leave it to ABC, as the platform's gcd
# does. SYNTH_ARGS stays empty: -noabc made the ss_cold paths 0.47 ns longer.
export ADDER_MAP_FILE :=

# slow and fast Liberty
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# About 60 cells: 40 um of core holds one met4 and one met5 strap of the
# platform's grid, and the ring of 10 pins fits easily.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# mod1 and p0q leave straight from their flops: a port buffer costs 0.24 ns
# of the prescaler's budget at the slow corner.
export DONT_BUFFER_PORTS = 1

# timing repair
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.05
