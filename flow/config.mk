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

# Every cell leaks in sleep, so the ports stay unbuffered and only the
# smallest drive of each cell is used. The benches drive the analog from each
# output through a buffer of their own on vddd.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS    = sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_and2_2 sg13g2_and3_2 \
                           sg13g2_and4_2 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 \
                           sg13g2_buf_16 sg13g2_dfrbpq_2 sg13g2_ebufn_2 sg13g2_ebufn_4 \
                           sg13g2_ebufn_8 sg13g2_einvn_2 sg13g2_einvn_4 sg13g2_einvn_8 \
                           sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 \
                           sg13g2_mux2_2 sg13g2_nand2_2 sg13g2_nand2b_2 sg13g2_nor2_2 \
                           sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_2 sg13g2_or2_2 \
                           sg13g2_or3_2 sg13g2_or4_2 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_2

# ============================================================================
# Clock tree and repair
# ============================================================================

# Liberty's fanout limit of 8 binds the clock tree. Every hold buffer leaks
# in sleep, so the hold margin and the clock uncertainty stay small.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export CTS_BUF_LIST      = sg13g2_buf_1
export HOLD_SLACK_MARGIN = 0.02
export TNS_END_PERCENT   = 100

# ============================================================================
# Routing and finish
# ============================================================================

export FASTROUTE_TCL = $(EDELNA_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
