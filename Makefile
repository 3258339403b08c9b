# ------------------------------------------------------------------------------
# Makefile: build, test and sign off the 403 MHz mixer
# ------------------------------------------------------------------------------
CONFIG  := signoff/mixer.toml
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
STAMP   := $(VENV)/installed

# Post scripts run as python3, so the build's environment goes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all gmid plots test check mix signoff clean

all: gmid

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# gm/ID tables at the three corners
gmid: $(STAMP)
	$(PYTHON) sizing/gmid.py --out $(BUILD)/gmid

# committed datasheet plot, regenerated from the tables
plots: gmid
	$(PYTHON) sizing/plot_gmid.py --tables $(BUILD)/gmid --out doc/gmid.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# whole build, tests and sign-off, as CI runs them
check: gmid test signoff

# one bench at one corner while designing
mix: $(STAMP)
	signoff sim $(CONFIG) mix --corner tt --out $(BUILD)/mix_tt

# the open items first, since signoff prints only the rows among them
signoff: $(STAMP)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
