# ------------------------------------------------------------------------------
# Makefile: build, test and sign off the 403 MHz mixer
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/mixer.toml
BUILD   := build

.PHONY: all gmid plots test check mix signoff clean

all: gmid

# gm/ID tables at the three corners
gmid:
	$(PYTHON) sizing/gmid.py --out $(BUILD)/gmid

# committed datasheet plot, regenerated from the tables
plots: gmid
	$(PYTHON) sizing/plot_gmid.py --tables $(BUILD)/gmid --out doc/gmid.png

test:
	$(PYTHON) -m pytest -q tests

# whole build, tests and sign-off, as CI runs them
check: gmid test signoff

# one bench at one corner while designing
mix:
	signoff sim $(CONFIG) mix --corner tt --out $(BUILD)/mix_tt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
