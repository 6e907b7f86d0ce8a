# ----------------------------------------------------------------------------
# flow.mk : stock ORFS flow and gate netlist of the sequencer
# ----------------------------------------------------------------------------

FLOW_SRC     := rtl/edelna_seq.sv flow/config.mk flow/constraint.sdc \
                flow/make_tracks.tcl flow/fastroute.tcl flow/run.sh
FLOW_RESULTS := build/flow/results/ihp-sg13g2/edelna_seq/base
FLOW_ODB     := $(FLOW_RESULTS)/6_final.odb
FLOW_GATES   := build/netlist/edelna_seq_gates.spice
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

$(FLOW_GATES): $(FLOW_ODB) measure/gate_netlist.py
	@mkdir -p $(@D)
	$(PYTHON) -m measure.gate_netlist $(FLOW_RESULTS)/6_final.v $(STDCELL_SPICE) $@
