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
