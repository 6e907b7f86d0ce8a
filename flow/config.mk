# ----------------------------------------------------------------------------
# config.mk : ORFS settings for the Edelna sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME     = edelna_seq
export DESIGN_NICKNAME = edelna_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(EDELNA_ROOT)/rtl/edelna_seq.sv
export SDC_FILE      = $(EDELNA_ROOT)/flow/constraint.sdc

# ============================================================================
# Synthesis
# ============================================================================

# -nofsm keeps the RTL's two-bit state, since Yosys would recode it one-hot
# and add two flip-flops that leak in sleep.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -nofsm
export ABC_AREA           = 1
export LIB_FILES          = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p50V_25C.lib

# ============================================================================
# Corners
# ============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p35V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p65V_m40C.lib

# ============================================================================
# Floorplan and placement
# ============================================================================

export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(EDELNA_ROOT)/flow/make_tracks.tcl

# Every cell leaks in sleep, so the ports stay unbuffered. The benches drive
# the analog from each output through a buffer of their own on vddd.
export DONT_BUFFER_PORTS = 1

# ============================================================================
# Clock tree and repair
# ============================================================================

# Liberty's fanout limit of 8 binds the clock tree. Every hold buffer leaks
# in sleep, so the hold margin and the clock uncertainty stay small.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export CTS_BUF_LIST      = sg13g2_buf_2
export HOLD_SLACK_MARGIN = 0.02
export TNS_END_PERCENT   = 100

# ============================================================================
# Routing and finish
# ============================================================================

export FASTROUTE_TCL = $(EDELNA_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
