# MARTA sequencer on sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = marta_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/marta_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/marta_seq.sdc

# Give ABC the period in ps, read from the SDC
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk '/^set clk_period/ {print $$3 * 1000}' $(SDC_FILE))

# Outputs
export WORK_HOME = $(PROJECT_ROOT)/build/flow

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Slow cells
# At ss, 1.60 V, -40 C the or3 and or4 families take 1.0 to 1.9 ns, a2111oi
# up to 1.1 ns and mux2 0.7 to 0.8 ns into a light load, against 0.15 ns for
# a nand2, and the resizer does not restructure them away. Keep them out of
# synthesis and repair.
export DONT_USE_CELLS = \
  sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* \
  sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
  sky130_fd_sc_hd__a2111oi_* sky130_fd_sc_hd__mux2_*

# Buffer the ports with plain buffers. Left to itself, buffer_ports picks
# clkdlybuf4s15_1, a delay cell that costs 0.37 ns at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Corners
# The macro runs from 1.6 to 1.95 V and 0 to 85 C, with its slow corner cold
# and its fast corner hot. The kit has ss at 1.60 V only at -40 and 100 C, and
# at that supply the cells are slower cold, so ss_n40C_1v60 is the slow
# library. ff_100C_1v95 is the fast one, nearest to 85 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Extraction rules for the routed timing in tools/flow.sh (not used by ORFS)
RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Repair only the worst tenth of the failing endpoints after global routing.
# Repair of all of them took six minutes on a design that missed by 0.7 ns.
export TNS_END_PERCENT = 10

# Port budgets after the tree
# The stock repair after the tree is skipped. post_cts.tcl rereads the SDC
# against the built tree first, so that the port budgets count from the
# registers' clock arrival, and the SDC's path is passed as MARTA_SDC because
# SDC_FILE is cleared by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export MARTA_SDC = $(SDC_FILE)

export NUM_CORES = 2
