# ----------------------------------------------------------------------------
# Makefile : Edelna netlists, logic, simulation and sign-off
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
PYTHON   ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG   := signoff/edelna.toml
CONFIGS  := $(CONFIG) signoff/bias_mirror.toml signoff/lna_core.toml signoff/bias_dac.toml
RECORDS  := bench/records.toml
TOP_BENCHES := top top_code0 top_code15 top_change
CROSSINGS := slow_high_supply_cold,fast_low_supply_hot,mos_fast_passives_slow,mos_slow_passives_fast
CELLS    := lna_core bias_mirror bias_dac
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := bias_mirror lna_core bias_dac
GDS      := $(LAYOUTS:%=build/layout/%.gds)

.PHONY: all netlists layout lef layout-png sim test check signoff crossings linearity clean
all: netlists rtl layout lef

include mk/rtl.mk
include mk/model.mk
include mk/logic.mk
include mk/flow.mk
include mk/views.mk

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
# Layout
# ============================================================================

# layout/CELL.pcells lists the kit PCells that layout/CELL.tcl reads, a row
# each: GDS cell, PCell and parameters. layout/pcells.py writes one a call.
pcell_names = $(shell awk '!/^[[:space:]]*(\#|$$)/ {print $$1}' layout/$(1).pcells)
pcell_gds   = $(patsubst %,build/layout/pcells/%.gds,$(call pcell_names,$(1)))
PCELL_TABLES := $(wildcard layout/*.pcells)

build/layout/pcells/%.gds: layout/pcells.py $(PCELL_TABLES)
	@row="$$(awk '$$1 == "$*" {$$1 = ""; sub(/^ +/, ""); print; exit}' $(PCELL_TABLES))"; \
	test -n "$$row" || { echo "no row $* in $(PCELL_TABLES)" >&2; exit 1; }; \
	echo "$(PYTHON_EXE) layout/pcells.py $@ $$row"; \
	$(PYTHON_EXE) layout/pcells.py $@ $$row

# layout/CELL.tcl writes build/layout/CELL.gds; Magic's log is CELL.log beside it.
.SECONDEXPANSION:
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/%.pcells $$(call pcell_gds,$$*)
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 </dev/null
	@grep -E '^$*: ' build/layout/$*.log
	@test -s $@ || { grep -iE 'error|invalid' build/layout/$*.log >&2; echo "no $@" >&2; exit 1; }

layout: $(GDS)

# ============================================================================
# LEF abstracts
# ============================================================================

# layout/lef.tcl writes build/lef/CELL.lef from the GDS, with the ports of
# the schematic; Magic's log is CELL.log beside it.
LEFS := $(LAYOUTS:%=build/lef/%.lef)

build/lef/%.lef: build/layout/%.gds build/netlist/%.spice layout/lef.tcl
	@mkdir -p $(@D)
	@rm -f $@
	LEF_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$*.log 2>&1 </dev/null
	@test -s $@ || { grep -iE '^lef: |error' build/lef/$*.log >&2; echo "no $@" >&2; exit 1; }
	@grep -E '^$*: ' build/lef/$*.log

lef: $(LEFS)

# Pictures of the layouts for the README, committed: make layout-png
doc/img/%_layout.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ -rd width=800

layout-png: $(LAYOUTS:%=doc/img/%_layout.png)

# ============================================================================
# Simulation and checks
# ============================================================================

sim: all
	signoff sim $(CONFIG) $(TOP_BENCHES) --corner tt --samples 0

test: all
	$(PYTHON) -m pytest -q tests

# The bias bench's mismatch samples give the spread of Ic against the code law.
signoff: all
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	$(PYTHON) -m measure.mismatch_sigma build/signoff/edelna/spec/bias || status=1; \
	exit $$status

check: test signoff

# ============================================================================
# Records outside CI
# ============================================================================

# Shortest bench of each block at the supply, temperature and process
# crossings; the figures go into doc/design_notes.rst. The swing deck runs
# one code, which --at sets here because records.toml has no rows that do.
crossings: all
	signoff sim $(RECORDS) sp noise bias loop --corner $(CROSSINGS) --samples 0
	signoff sim $(RECORDS) swing --corner $(CROSSINGS) --samples 0 --at code=5,7,15

linearity: all
	signoff sim $(RECORDS) linearity --corner tt --samples 0

clean:
	rm -rf build
