# ------------------------------------------------------------------------------
# Makefile: build, test and sign off the 403 MHz mixer
# ------------------------------------------------------------------------------
CONFIG  := signoff/mixer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
STAMP   := $(VENV)/installed

# Post scripts run as python3, so the build's environment goes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all gmid plots layout netlists plot-layout test check mix signoff sweep-degeneration crossings steps steps-transients steps-settling steps-netlists iip2-mismatch model-report plot-compression plot-spectrum plot-corners plot-wakeup clean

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
# Layout
# ------------------------------------------------------------------------------
# every drawn block, each from its gdstk script and Magic's device generators
DRAWN := mixer_core mixer_iq_core mixer_loads iq_loads rf_coupling lo_coupling iq_lo_coupling \
         if_follower bias_gen iq_gate_bias

layout: $(STAMP)
	$(PYTHON) layout/mixer_core.py mixer_core
	$(PYTHON) layout/mixer_core.py mixer_iq_core
	$(PYTHON) layout/loads.py mixer_loads
	$(PYTHON) layout/loads.py iq_loads
	$(PYTHON) layout/coupling.py rf_coupling
	$(PYTHON) layout/coupling.py lo_coupling
	$(PYTHON) layout/coupling.py iq_lo_coupling
	$(PYTHON) layout/if_follower.py
	$(PYTHON) layout/bias_gen.py
	$(PYTHON) layout/iq_gate_bias.py

# Magic's netlist of every drawn block, and the same with its parallel fingers
# merged, which the top levels simulate
netlists: layout
	$(PYTHON) layout/merge_fingers.py --extract $(DRAWN)

# committed pictures of the drawn cores and the sheet of the other blocks
plot-layout: layout
	$(PYTHON) layout/plot_core.py mixer_core
	$(PYTHON) layout/plot_core.py mixer_iq_core
	$(PYTHON) layout/plot_leaves.py

# ------------------------------------------------------------------------------
# Sweeps too long for CI, recorded in doc/
# ------------------------------------------------------------------------------
# gain, IIP3 and noise figure against D (schematic): doc/degeneration.rst and .png
sweep-degeneration: $(STAMP)
	$(PYTHON) -m sweeps.degeneration

# shortest benches of the mixer and the I/Q pair at the crossings (every block extracted): doc/crossings.rst
crossings: netlists
	$(PYTHON) -m sweeps.crossings

# IIP3, IIP2 and mismatch benches at each step and tolerance (every block extracted): doc/steps.rst
steps: netlists
	$(PYTHON) -m sweeps.steps

# Tolerance and step of the other transients that rows read: doc/steps_transients.rst
steps-transients: netlists
	$(PYTHON) -m sweeps.steps --set transients

# Settling time of the mismatch bench before its window: doc/steps_settling.rst
steps-settling: netlists
	$(PYTHON) -m sweeps.steps --set settling

# Every bench without mismatch on Magic's netlists and with merged fingers: doc/steps_netlists.rst
steps-netlists: netlists
	$(PYTHON) -m sweeps.steps --set netlists

# IIP2 bound of 20 fixed-seed mismatch samples at tt (every block extracted): doc/iip2_mismatch.rst
iip2-mismatch: netlists
	$(PYTHON) -m sweeps.iip2_mismatch

# IF output and gain against input level at tt (every block extracted): doc/compression.rst and .png
plot-compression: netlists
	$(PYTHON) -m plots.compression

# IF output spectrum of one mix run at tt (every block extracted): doc/spectrum.png
plot-spectrum: netlists
	$(PYTHON) -m plots.spectrum

# supply current and output levels after en rises, at tt (every block extracted): doc/wakeup.png
plot-wakeup: netlists
	signoff sim $(CONFIG) wakeup --corner tt --out $(BUILD)/plots/wakeup > $(BUILD)/plots/wakeup.log
	$(PYTHON) -m plots.wakeup --run $(BUILD)/plots/wakeup --log $(BUILD)/plots/wakeup.log

# conversion gain at every corner of the last sign-off run: doc/corners.png
plot-corners: $(STAMP)
	$(PYTHON) -m plots.corners --values $(BUILD)/signoff/mixer/spec/values.csv

# model against the transistors at tt, and its records: doc/model.rst and .png
model-report: netlists
	$(PYTHON) model/report.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# whole build, tests and sign-off, as CI runs them
check: gmid layout test signoff

# one bench at one corner while designing
mix: netlists
	signoff sim $(CONFIG) mix --corner tt --out $(BUILD)/mix_tt

# ------------------------------------------------------------------------------
# Sign-off schedule
# ------------------------------------------------------------------------------
# Cores of each configuration, out of eight. The drawn blocks' configurations
# are short and run first, together. The two top levels then run side by side
# on eight cores, four each, since their run-minutes are about equal and each
# ends in a fault that reruns one bench at four corners in turn; or one after
# the other with every core when the machine has fewer, so that no bench nears
# its time limit.
NPROC   := $(shell nproc)
SHORT   := mixer_core:3 mixer_iq_core:3 mixer_loads:1 iq_loads:1 if_follower:1 \
           bias_gen:1 rf_coupling:1 lo_coupling:1 iq_lo_coupling:1 iq_gate_bias:1
LONG    := mixer:4 mixer_iq:4
NAMES   := $(foreach entry,$(SHORT) $(LONG),$(firstword $(subst :, ,$(entry))))
LOGS    := $(BUILD)/logs

# one configuration ($$name) on $$cores cores, its log and exit status kept
RUN     := signoff run -j $$cores signoff/$$name.toml > $(LOGS)/$$name.log 2>&1; \
           echo $$? > $(LOGS)/$$name.status

# the open items first, since signoff prints only the rows among them; then
# every configuration in signoff/, whole, each log printed once all are done
signoff: netlists
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p $(LOGS) && rm -f $(LOGS)/*.log $(LOGS)/*.status
	@missing=$$(for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	    case " $(NAMES) " in *" $$name "*) ;; *) echo $$name ;; esac; done); \
	    [ -z "$$missing" ] || { echo "no cores set for: $$missing" >&2; exit 1; }
	@for entry in $(SHORT); do name=$${entry%%:*}; cores=$${entry##*:}; \
	    [ $$cores -le $(NPROC) ] || cores=$(NPROC); \
	    ( $(RUN) ) & \
	done; wait
	@if [ $(NPROC) -ge 8 ]; then \
	    for entry in $(LONG); do name=$${entry%%:*}; cores=$${entry##*:}; \
	        ( $(RUN) ) & \
	    done; wait; \
	else \
	    for entry in $(LONG); do name=$${entry%%:*}; cores=$(NPROC); \
	        $(RUN); \
	    done; \
	fi
	@status=0; for name in $(NAMES); do \
	    cat $(LOGS)/$$name.log; \
	    [ "$$(cat $(LOGS)/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
