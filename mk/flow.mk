# ----------------------------------------------------------------------------
# flow.mk : stock ORFS flow and gate netlist of the sequencer
# ----------------------------------------------------------------------------

FLOW_SRC     := rtl/edelna_seq.sv flow/config.mk flow/constraint.sdc \
                flow/make_tracks.tcl flow/fastroute.tcl flow/write_cdl.tcl flow/run.sh
FLOW_RESULTS := build/flow/results/ihp-sg13g2/edelna_seq/base
FLOW_ODB     := $(FLOW_RESULTS)/6_final.odb
FLOW_GATES   := build/netlist/edelna_seq_gates.spice
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_CDL   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

.PHONY: flow
all: flow
flow: $(FLOW_ODB) $(FLOW_GATES)

# ============================================================================
# Place and route
# ============================================================================

# ORFS does not track its settings, so the flow starts from scratch.
$(FLOW_ODB): $(FLOW_SRC)
	rm -rf build/flow
	bash flow/run.sh

# ============================================================================
# Gate netlist at transistor level
# ============================================================================

# run.sh writes 6_final.cdl with write_cdl; the benches take it wrapped.
$(FLOW_GATES): $(FLOW_ODB) flow/bench_gates.py
	@mkdir -p $(@D)
	$(PYTHON) -m flow.bench_gates $(FLOW_RESULTS)/6_final.cdl $(STDCELL_CDL) $(STDCELL_SPICE) $@
