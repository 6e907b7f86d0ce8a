# ----------------------------------------------------------------------------
# model.mk : OpenVAF build of the Verilog-A model and its records
# ----------------------------------------------------------------------------

OPENVAF    ?= openvaf
MODEL_VA   := model/edelna.va
MODEL_OSDI := build/model/edelna.osdi

.PHONY: model
all: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# ============================================================================
# Records outside CI
# ============================================================================

# The records read the committed tt card. make model-card fits it again from
# a model bench run at tt and notes the commit that the run was made on,
# read before the card is written so that the card is no local change.
MODEL_CARD    := model/edelna_card_tt.spice
MODEL_RUN_DIR := build/signoff/edelna.sim.model/spec/model/tt

.PHONY: model-card model-records
model-card: all
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1
	state="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"; \
	{ echo "* Generated: copied by make model-card from the model bench run"; \
	  echo "* signoff sim $(CONFIG) model --corner tt on commit $$state"; \
	  cat $(MODEL_RUN_DIR)/edelna_card.spice; } > $(MODEL_CARD).new
	mv $(MODEL_CARD).new $(MODEL_CARD)

model-records: model
	OMP_NUM_THREADS=1 $(PYTHON) -m measure.model_records --card $(MODEL_CARD) --dir build/model_records --doc doc
