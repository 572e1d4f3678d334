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

# Gates with three or four pmos in series are kept out, and so is mux2. ABC
# maps with the tt_025C_1v80 Liberty, where or3_1 takes 4 times as long as
# nand2_1 (into 5 fF), but at ss_n40C_1v60 it takes 6.6 times as long
# (0.98 against 0.15 ns), and these cells made the paths that missed half the
# ss_cold ceiling.
export DONT_USE_CELLS = \
  sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* \
  sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
  sky130_fd_sc_hd__nor3_* sky130_fd_sc_hd__nor3b_* \
  sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* \
  sky130_fd_sc_hd__o31a_* sky130_fd_sc_hd__o31ai_* \
  sky130_fd_sc_hd__o32a_* sky130_fd_sc_hd__o32ai_* \
  sky130_fd_sc_hd__o41a_* sky130_fd_sc_hd__o41ai_* \
  sky130_fd_sc_hd__o311a_* sky130_fd_sc_hd__o311ai_* \
  sky130_fd_sc_hd__o2111a_* sky130_fd_sc_hd__o2111ai_* \
  sky130_fd_sc_hd__mux2_*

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
