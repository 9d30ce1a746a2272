# tm_sequencer through the stock OpenROAD-flow-scripts on sky130hd (run by flow/seqflow.sh, which sets
# WORK_HOME to its run folder). Paths count from this file's folder.
FLOW_SRC := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(realpath $(FLOW_SRC)/..)

export DESIGN_NAME     = tm_sequencer
export DESIGN_NICKNAME = tm_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/tm_sequencer.sv
export SDC_FILE      = $(FLOW_SRC)/constraint.sdc

# HDL front end: the flow's default, yosys read_verilog -sv, reads this RTL (its enum typedef and
# always_ff). The routed netlist of one run (6_final.v) passed rtl/tb_tm_sequencer.sv in Icarus with the
# kit's functional cell models. SYNTH_HDL_FRONTEND = slang (read_slang, built into this yosys) is the
# flow's other choice, for SystemVerilog that read_verilog can't take; it is not used.

# Timing at two corners (design review R11): the stock platform times tt alone. CORNERS names the
# corners; <CORNER>_LIB_FILES gives each its Liberty.
#   slow: ss, -40 C, 1.60 V. The project's slow corner is ss at -40 C and 1.62 V; the kit has no
#         1.62 V file, and 1.60 V is the nearest, below it. At 1.60 V the -40 C file is the slower of
#         the two ss temperatures (dfrtp_1 clock to Q 0.594 against 0.572 ns at 100 C, first table
#         point), so it also bounds setup.
#   fast: ff, -40 C, 1.95 V. The kit's ff files at 1.95 V are the nearest to the project's 1.98 V.
#         The project's fast corner (85 C) lies between the -40 C and 100 C files; the -40 C one has
#         the shorter flop clock to Q (dfrtp_1 0.176 against 0.188 ns), which sets the hold of the
#         flop-to-flop paths (the synchroniser, the window delay line).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns beyond zero at both corners, so the routed slack keeps a margin against the
# estimate-to-extraction step.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# A small block (46 flops, ~470 cells after repair): a low utilisation routes clean in a few
# iterations. The flow's steps run with fixed seeds and count-limited iterations (defaults).
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# After the flow's own final report, with its design, SPEF and SDC loaded: worst slack per corner.
export POST_FINAL_REPORT_TCL = $(FLOW_SRC)/corner_slack.tcl
