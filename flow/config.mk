# hush-lane logic through the kit's stock OpenROAD flow ($FLOW_HOME), platform sky130hd.
# Run by benches/flow.py (make flow): make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=...
HL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HL_ROOT := $(abspath $(HL_FLOW)/..)

export DESIGN_NAME     = hl_top
export DESIGN_NICKNAME = hushlane_logic
export PLATFORM        = sky130hd

# The logic (hl_*.sv), the MASH 1-1-1 (mash.sv) and the wrapper that joins them; mash_cosim.sv is
# the d_cosim wrapper of the simulations and stays out.
export VERILOG_FILES = $(sort $(wildcard $(HL_ROOT)/rtl/hl_*.sv)) $(HL_ROOT)/rtl/mash.sv \
                       $(HL_FLOW)/hl_top.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HL_FLOW)/constraint.sdc

# Two corners, each repaired by the flow. The kit has no sky130hd view at the specification's ss
# (1.71 V 125 C): the slow view is ss 1.60 V 100 C, lower supply and 25 C cooler. The fast view is
# ff 1.95 V -40 C, above the specification's ff (1.89 V -40 C), the faster side for hold.
# Synthesis maps on the platform's typical view (LIB_FILES).
HL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A small die at low utilisation: about 4,300 cells, 40 % of a 327 um square core with the tap cells;
# global routing used 27 % of met1 and met2 (first run).
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# Hold is repaired with 50 ps to spare at each corner; every failing endpoint is worked on.
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# Adders and multipliers as parallel-prefix trees (Han-Carlson first) that the flow's repair may
# swap for other architectures; the default ripple adders of full-adder cells left the modulator's
# 12-bit accumulator halves 2.67 ns short of its 7.143 ns on the slow view (first run). This needs
# the flow's hierarchical mode.
export OPENROAD_HIERARCHICAL = 1
export SWAP_ARITH_OPERATORS  = 1
# ABC maps on the typical view, about twice as fast as the slow one (three full adders and a NAND
# in a chain: 1.22 against 2.51 ns in OpenSTA), so its target is the modulator's 7.143 ns over that with some
# margin, not the first clock's 10 ns that it would read from the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 3000
