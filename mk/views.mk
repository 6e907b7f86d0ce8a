# ----------------------------------------------------------------------------
# views.mk : Touchstone views of the macro at every corner
# ----------------------------------------------------------------------------

comma         := ,
VIEWS_DIR     := build/views
VIEWS_RUN     := build/signoff/views_all
VIEWS_CODES   := 16
VIEWS_CORNERS := $(shell $(PYTHON) -c 'import tomllib; print(",".join(corner["name"] for corner in tomllib.load(open("signoff/edelna.limits.toml", "rb"))["corner"]))')

.PHONY: views

# ============================================================================
# S-parameters and noise parameters, all codes
# ============================================================================

# The views_all bench writes one file a code into each corner's run folder.
# The count is checked because a corner that fails leaves its files out.
views: all
	@test -n "$(VIEWS_CORNERS)" || { echo "no corners in signoff/edelna.limits.toml" >&2; exit 1; }
	signoff sim $(CONFIG) views_all --corner $(VIEWS_CORNERS) --samples 0 -j 2 --out $(VIEWS_RUN)
	rm -rf $(VIEWS_DIR)
	mkdir -p $(VIEWS_DIR)
	cp $(VIEWS_RUN)/spec/views_all/*/edelna_*_code*.s2p $(VIEWS_DIR)/
	@want=$$(( $(VIEWS_CODES) * $(words $(subst $(comma), ,$(VIEWS_CORNERS))) )); \
	have=$$(ls $(VIEWS_DIR)/*.s2p | wc -l); \
	test $$have -eq $$want || { echo "$$have views in $(VIEWS_DIR), expected $$want" >&2; exit 1; }; \
	echo "$$have views in $(VIEWS_DIR)"
