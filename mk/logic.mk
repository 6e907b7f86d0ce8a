# ----------------------------------------------------------------------------
# logic.mk : sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------

.PHONY: logic
logic:
	$(PYTHON) -m measure.logic_bench --dir build/logic
