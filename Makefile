# ----------------------------------------------------------------------------
# Makefile : Edelna netlists, logic, simulation and sign-off
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/edelna.toml
CELLS    := lna_core bias_mirror bias_dac
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists sim test check signoff clean
all: netlists rtl

include mk/rtl.mk

# ============================================================================
# Netlists from the schematics
# ============================================================================

# xschem exits without a netlist when HOME has no .xschem folder.
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

netlists: $(NETLISTS)

# ============================================================================
# Simulation and checks
# ============================================================================

sim: all
	signoff sim $(CONFIG) top --corner tt --samples 0

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
