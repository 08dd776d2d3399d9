# ti_correct on IHP SG13G2: the OpenROAD-flow-scripts design configuration.
# Run by flow/run.py (or `make flow`), which calls $(FLOW_HOME)/Makefile from a run folder with
# DESIGN_CONFIG pointing here and WORK_HOME in that folder: nothing of a run lands in the sources or /opt.
# The traps met between the stock flow and sign-off are those of `signoff help closing` ('Every kit',
# 'ihp-sg13g2'); each setting below says which it answers.

export DESIGN_NAME     = ti_correct
export DESIGN_NICKNAME = ti_correct
export PLATFORM        = ihp-sg13g2

# this folder, and the project's root above it (DESIGN_CONFIG is an absolute path: run.py passes one)
FLOW_DIR     := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# the RTL, written by the correction-logic author (rtl/ti_correct.sv); TI_CORRECT_RTL names another copy
TI_CORRECT_RTL ?= $(PROJECT_ROOT)/rtl/ti_correct.sv
export VERILOG_FILES = $(TI_CORRECT_RTL)
# slang reads the whole of SystemVerilog (always_ff/always_comb, casts, packages) where Yosys' own reader
# takes a subset; it is the frontend ORFS offers for SystemVerilog
export SYNTH_HDL_FRONTEND = slang
# Arithmetic: Yosys' stock mapping leaves the multiply's row sums and the estimator's accumulators as
# ripple chains, which missed 250 MHz by 1.19 ns at the slow corner after CTS (trial of 2026-12-20 on the
# 5-stage RTL). SWAP_ARITH_OPERATORS keeps each add and multiply as a module and lets the floorplan and
# placement steps choose its architecture (Han-Carlson, Kogge-Stone, Sklansky, Brent-Kung adders; Booth
# multipliers) by timing: +0.03 ns after CTS in the same trial, +0.139 ns routed (`signoff sim
# signoff/ullage.toml flow`, 2026-12-20). It needs OpenROAD's hierarchical mode.
export SWAP_ARITH_OPERATORS  = 1
export OPENROAD_HIERARCHICAL = 1

export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is erased before CTS (a synthesis-only variable); post_cts.tcl reads the SDC again under this name
export TI_CORRECT_SDC = $(FLOW_DIR)/constraint.sdc

# ---- Liberty: the kit's own views (revision 0.1.4 under $PDK_ROOT; the platform's copies are 0.1.3)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
# The stock flow repairs one corner. Two corners, both repaired and both reported: slow (1.08 V, 125 C)
# binds setup, fast (1.32 V, -40 C) binds hold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# Synthesis (Yosys/ABC) reads LIB_FILES only: map against the slow view, where the multiply + add must fit
export LIB_FILES      = $(SLOW_LIB_FILES)

# ---- timing repair
# Hold repaired to 50 ps over zero: the flow's estimate was within 25 ps of sign-off's on a small block
# (closing, 'Every kit'), and the fast corner's hold is the one the flow's last slack must not overstate.
export HOLD_SLACK_MARGIN  = 0.05
# Setup repaired to 50 ps over zero: its only repair is after CTS on placement parasitics (see
# SKIP_INCREMENTAL_REPAIR), and routed parasitics and sign-off's extraction come after that
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Port budgets follow the built tree: the flow's own repair after CTS is skipped, and post_cts.tcl sets
# ::clock_tree_built, reads the SDC again (its port delays then count from the mean clock arrival), then
# repairs timing and legalises (closing, 'Every kit').
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
# No second repair on global-routing parasitics: on this block the incremental global route after it
# stopped the flow with GRT-0116 (congestion) at 13 % routing usage (trial on the first RTL,
# 2026-12-20; OpenROAD issue 10254 reports the same fault of incremental routing). Setup and hold are
# repaired once, after the tree (post_cts.tcl), and the margins above cover the step from placement
# to routed parasitics.
export SKIP_INCREMENTAL_REPAIR = 1

# ---- clock tree
# The kit's Liberty has a fanout limit of 8, which binds the clock tree too: at most 8 sinks a leaf
# buffer, and buffers along the root every 100 um (50 to 200 served, closing 'ihp-sg13g2').
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- floorplan and placement
# a small block (some 8000 cells): 40 % utilisation leaves the resizer and the hold buffers room
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# The platform's tracks miss the cells' grid (site 0.48 x 3.78 um): Metal1-Metal5 at 0.48 in x and
# 0.42 in y (closing, 'ihp-sg13g2': routing took a third of the time)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
# global-routing layer adjustment 0.3 on Metal2-Metal5 against the platform's 0.05 (closing, 'ihp-sg13g2')
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---- fill: filler cells only. The platform's list holds sg13g2_decap_4/_8; without decap cells the
# fill placed before detailed routing is clean (closing, 'ihp-sg13g2').
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner worst slacks as metrics, and each corner's worst endpoints in reports/6_corners.rpt
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl

# ---- left out: the flow's `make lvs` does not work as installed. The platform sets no KLAYOUT_LVS_FILE
# (its lvs/sg13g2.lvs is not wired in), so the target writes "LVS not supported on this platform" into
# 6_lvs.lvsdb and exits 0, judging nothing (tried on a trial run of 2026-12-20). The bench runs up to the
# final report and the GDS, and says so in its output.
