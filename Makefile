PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/tanfrac.toml
SETTLE_CYCLES ?= 40
COLD_CYCLES ?= 30

.PHONY: setup test signoff lock settle-transistors cold-start clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(BIN)/python -m pytest -q tests

signoff: setup
	PATH=$(CURDIR)/$(BIN):$$PATH signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

settle-transistors: setup
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python -m tanfrac.longruns settle --corner tt --cycles $(SETTLE_CYCLES) --out runs/settle-transistors

cold-start: setup
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python -m tanfrac.longruns cold-start --corner tt --cycles $(COLD_CYCLES) --out runs/cold-start

clean:
	rm -rf build runs
