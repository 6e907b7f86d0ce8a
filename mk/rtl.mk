# ----------------------------------------------------------------------------
# rtl.mk : Icarus build of the sequencer for d_cosim
# ----------------------------------------------------------------------------

IVERILOG ?= iverilog

RTL_SEQ_SRC   := rtl/edelna_seq.sv
RTL_SEQ_VVP   := build/rtl/edelna_seq.vvp
RTL_SEQ_COSIM := build/rtl/edelna_seq_cosim.spice

.PHONY: rtl
rtl: $(RTL_SEQ_VVP) $(RTL_SEQ_COSIM)

# ============================================================================
# Compiled model
# ============================================================================

$(RTL_SEQ_VVP): $(RTL_SEQ_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s edelna_seq -o $@ $<

# ============================================================================
# d_cosim model card
# ============================================================================

# Write the absolute path of the .vvp into the card, because ngspice expands
# variables in .include paths but not inside model strings.
RTL_SEQ_VVP_PATH = $(abspath $(RTL_SEQ_VVP))

$(RTL_SEQ_COSIM): $(RTL_SEQ_VVP) mk/rtl.mk
	@mkdir -p $(@D)
	printf '%s\n' \
	    '* edelna_seq_cosim.spice, written by mk/rtl.mk' \
	    '.model edelna_seq_rtl d_cosim simulation="ivlng" delay={cosim_delay}' \
	    '+ sim_args=["$(RTL_SEQ_VVP_PATH)"]' > $@
