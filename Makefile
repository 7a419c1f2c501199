SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PLOT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tran test unit layout signoff pending crossings series gradient plots clean

all: tran

# WHOLE CIRCUIT IN TRANSIENT AT TT
tran: layout
	$(SIGNOFF) sim signoff/tanlix.toml tran --corner tt

test: unit layout signoff pending

# LAYOUT
# the core's GDS stays in build/ and is never committed
layout: build/layout/tanlix_core.gds

build/layout/tanlix_core.gds: layout/core.py
	$(LAYOUT_PYTHON) layout/core.py $@

unit:
	$(PYTHON) -m unittest discover -s tests -v

# Every configuration runs whole, and a failing one fails the target after
# the rest have run.
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# RUNS OUTSIDE CI
# each block's shortest bench at the corners the table leaves out, and the
# whole circuit swept to +/-1.2 V both ways; results go in doc/design_review.rst
CROSSINGS := ss_cold_passives_low,ss_hot_passives_low,ff_hot_low_supply,ff_cold_passives_high

crossings: layout
	$(SIGNOFF) sim runs/crossings.toml dc core_loop bias_loop dm_loop cm_loop ota_booster_loop switch --corner $(CROSSINGS) --samples 0
	$(SIGNOFF) sim runs/crossings.toml startup --corner ff_cold_vddd_low
	$(SIGNOFF) sim runs/crossings.toml latch_sweep --corner ff_cold --at gain=2,16

# wiring in series with R, from the core's resistance extraction
series: layout
	$(SIGNOFF) extract runs/core_rc.toml tanlix_core
	$(PYTHON) runs/series_resistance.py

# offset from a linear gradient across the drawn placement
gradient:
	$(LAYOUT_PYTHON) runs/gradient.py

# PLOTS FOR THE DOCUMENTS
# the drawn core (needs klayout.lay), then the datasheet's curves from the
# benches at tt; matplotlib lives in a venv of its own under build/
PLOT_VENV := build/plot-venv
MATPLOTLIB := matplotlib==3.11.2

plots: layout $(PLOT_VENV)/installed
	$(PLOT_PYTHON) layout/plot.py build/layout/tanlix_core.gds doc/core_layout.png
	SIGNOFF=$(SIGNOFF) $(PLOT_VENV)/bin/python doc/plots.py

# the mark is written only after pip succeeds, so a failed install is retried
$(PLOT_VENV)/installed:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install $(MATPLOTLIB)
	touch $@

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
