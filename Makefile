SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PLOT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tran test unit prepare layout markers cosim signoff pending crossings series gradient plots model-sweep model-spectrum logic flow clean

all: tran

# WHOLE CIRCUIT IN TRANSIENT AT TT
tran: prepare
	$(SIGNOFF) sim signoff/tanlix.toml tran --corner tt

test: unit prepare markers signoff pending

# what the benches read besides the sources
prepare: layout cosim

# LAYOUT
# the core's GDS stays in build/ and is never committed
layout: build/layout/tanlix_core.gds

build/layout/tanlix_core.gds: layout/core.py
	$(LAYOUT_PYTHON) layout/core.py $@

# the kit's rules on the thick-oxide marker and the tip implant (diff/tap.22,
# hvntm.3), which signoff's DRC of the core does not report
markers: layout
	$(LAYOUT_PYTHON) layout/marker_check.py build/layout/tanlix_core.gds

# CONTROL LOGIC FOR d_cosim
cosim: build/rtl/tanlix_ctrl_cosim.vvp

build/rtl/tanlix_ctrl_cosim.vvp: benches/tanlix_ctrl_cosim.sv rtl/tanlix_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -s tanlix_ctrl_cosim -o $@ $^

unit:
	$(PYTHON) -m unittest discover -s tests -v

# Every configuration runs whole, and a failing one fails the target after
# the rest have run.
signoff: prepare
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# CONTROL LOGIC
# MODEL points the bench at another copy of the model while it is developed
MODEL ?= model/tanlix_model.sv

logic:
	$(PYTHON) benches/logic/run.py --model $(MODEL)

# stock OpenROAD flow on tanlix_ctrl, everything written under build/flow
flow:
	sh flow/run.sh

# RUNS OUTSIDE CI
# each block's shortest bench at the corners the table leaves out, and the
# whole circuit swept to +/-1.2 V both ways; results go in doc/design_review.rst
CROSSINGS := ss_cold_passives_low,ss_hot_passives_low,ff_hot_low_supply,ff_cold_passives_high

crossings: prepare
	$(SIGNOFF) sim runs/crossings.toml dc core_loop bias_loop dm_loop cm_loop ota_booster_loop switch --corner $(CROSSINGS) --samples 0
	$(SIGNOFF) sim runs/crossings.toml startup --corner ff_cold_vddd_low
	$(SIGNOFF) sim runs/crossings.toml latch_sweep --corner ff_cold --at gain=2,16
	$(SIGNOFF) sim runs/crossings.toml gain_change --corner ss_cold_clock_50mhz

# wiring in series with R, from the core's resistance extraction
series: layout
	$(SIGNOFF) extract runs/core_rc.toml tanlix_core
	$(PYTHON) runs/series_resistance.py

# offset from a linear gradient across the drawn placement
gradient:
	$(LAYOUT_PYTHON) runs/gradient.py

# the real-number model at every gain code with its noise floor, and a long
# gain-2 spectrum; tt parameters unless MODEL_PARAMETERS names the plusargs
# file that the model bench writes. Results go in doc/model.md.
model-sweep:
	$(PYTHON) model/records.py sweep $(MODEL_PARAMETERS)

model-spectrum:
	$(PYTHON) model/records.py spectrum $(MODEL_PARAMETERS)

# PLOTS FOR THE DOCUMENTS
# the drawn core (needs klayout.lay), then the datasheet's curves from the
# benches at tt and the trim curve at four corners; matplotlib lives in a venv
# of its own under build/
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
