PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/tanfrac.toml
SETTLE_CYCLES ?= 40
COLD_CYCLES ?= 30

.PHONY: setup test signoff lock settle-transistors cold-start crossings crossing-runs bank-crossings bank-crossing-runs layout layout-plot force clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(BIN)/python -m pytest -q tests

signoff: setup layout
	PATH=$(CURDIR)/$(BIN):$$PATH signoff run $(CONFIG)
	PATH=$(CURDIR)/$(BIN):$$PATH signoff run signoff/tanfrac_bank.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

settle-transistors: setup
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python -m tanfrac.longruns settle --corner tt --cycles $(SETTLE_CYCLES) --out runs/settle-transistors

cold-start: setup
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python -m tanfrac.longruns cold-start --corner tt --cycles $(COLD_CYCLES) --out runs/cold-start

# each block's shortest bench at the crossings of the ranges, shortest first
CROSSINGS_CONFIG := crossings/tanfrac.toml
CROSSINGS_CORNERS ?= ss_cold ff_hot ss_bcs ff_wcs
CROSSINGS_BENCHES ?= vwin hold pump postdiv clock_mmd clock mmd osc tdc
CROSSINGS_JOBS ?= 2
CROSSINGS_OUT := build/crossings
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(CROSSINGS_OUT)/$(bench)-$(corner).cpu))

# The clock benches' rows carry their own temperature and supply (at), which would replace a
# crossing's, so these benches get the crossing's own again, as set in crossings/tanfrac.toml.
CROSSINGS_PINNED := clock clock_mmd
CROSSING_AT_ss_cold := --at temp=-40 --at vdd=1.14
CROSSING_AT_ff_hot := --at temp=125 --at vdd=1.14
CROSSING_AT_ss_bcs := --at temp=125 --at vdd=1.14
CROSSING_AT_ff_wcs := --at temp=-40 --at vdd=1.26
crossing_at = $(if $(filter $(1),$(CROSSINGS_PINNED)),$(CROSSING_AT_$(2)))

crossings: setup
	mkdir -p $(CROSSINGS_OUT)
	status=0; $(MAKE) --no-print-directory -k -j $(CROSSINGS_JOBS) crossing-runs || status=$$?; \
	for run in $(CROSSINGS_RUNS); do \
	  echo "== $$run"; cat $$run $${run%.cpu}/spec/table.md || echo "no result, see $${run%.cpu}.log"; \
	done; exit $$status

crossing-runs: $(CROSSINGS_RUNS)

# one run a bench and corner, each with its own folder and CPU time
# A missed row or a failed run exits non-zero and fails the target once the other runs end.
$(CROSSINGS_OUT)/%.cpu: force
	rm -f $@
	PATH=$(CURDIR)/$(BIN):$$PATH /usr/bin/time -f "cpu_s = %U user %S system" -o $@ \
	  signoff sim $(CROSSINGS_CONFIG) $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
	  $(call crossing_at,$(word 1,$(subst -, ,$*)),$(word 2,$(subst -, ,$*))) \
	  --samples 0 -j 1 --out $(CROSSINGS_OUT)/$* > $(CROSSINGS_OUT)/$*.log 2>&1

# the drawn bank's osc bench, extracted, at every crossing of supply and temperature
BANK_CROSSINGS_CONFIG := crossings/tanfrac_bank.toml
BANK_CROSSINGS_CORNERS ?= ss ss_low_cold ss_high_cold ss_high_hot tt_low_cold tt_low_hot tt_high_cold \
  tt_high_hot ff ff_low_cold ff_low_hot ff_high_hot
BANK_CROSSINGS_JOBS ?= 3
BANK_CROSSINGS_OUT := build/crossings-bank
BANK_CROSSINGS_RUNS := $(foreach corner,$(BANK_CROSSINGS_CORNERS),$(BANK_CROSSINGS_OUT)/osc-$(corner).cpu)

bank-crossings: setup layout
	mkdir -p $(BANK_CROSSINGS_OUT)
	status=0; $(MAKE) --no-print-directory -k -j $(BANK_CROSSINGS_JOBS) bank-crossing-runs || status=$$?; \
	for run in $(BANK_CROSSINGS_RUNS); do \
	  echo "== $$run"; cat $$run $${run%.cpu}/spec/table.md || echo "no result, see $${run%.cpu}.log"; \
	done; exit $$status

bank-crossing-runs: $(BANK_CROSSINGS_RUNS)

$(BANK_CROSSINGS_OUT)/%.cpu: force
	rm -f $@
	PATH=$(CURDIR)/$(BIN):$$PATH /usr/bin/time -f "cpu_s = %U user %S system" -o $@ \
	  signoff sim $(BANK_CROSSINGS_CONFIG) $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
	  --samples 0 -j 1 --out $(BANK_CROSSINGS_OUT)/$* > $(BANK_CROSSINGS_OUT)/$*.log 2>&1

# the drawn bank; KLayout's Python module comes from $(PYTHON_EXE), not from the venv
PYTHON_EXE ?= python3
LAYOUT := build/layout

layout: $(LAYOUT)/vco_bank.gds $(LAYOUT)/vco_bank.spice

$(LAYOUT)/vco_bank.gds: layout/vco_bank.py
	mkdir -p $(LAYOUT)
	$(PYTHON_EXE) layout/vco_bank.py $@

# LVS refuses ideal capacitors, so the layout is checked against the schematic without its wire-load estimates
$(LAYOUT)/vco_bank.spice: cells/vco_bank.spice
	mkdir -p $(LAYOUT)
	grep -v '^cw_' $< > $@

layout-plot:
	mkdir -p $(LAYOUT)
	$(PYTHON_EXE) layout/vco_bank.py $(LAYOUT)/vco_bank.gds --png doc/plots/vco_bank_layout.png

force:

clean:
	rm -rf build runs
