# UMAREL build, benches and tests

SIGNOFF ?= signoff
CONFIG := signoff/umarel.toml
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

# post scripts run as python3 from the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup rtl typ test signoff coefficients corners mc layout extract render core model wake sweep split spread plots long long-summary clean

all: rtl setup

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test,plot]'
	touch $@

# sequencer for d_cosim
rtl: $(BUILD)/rtl/wake.vvp

$(BUILD)/rtl/wake.vvp: rtl/wake.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# whole modulator at typical, -6 dBFS 455 kHz tone through 1 kohm
typ: rtl setup extract
	$(SIGNOFF) sim $(CONFIG) mod --corner tt --out $(BUILD)/signoff/typ

# real-number model at typical: block runs, model, SNR and notch (every parameter printed)
model: rtl setup extract
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out $(BUILD)/model/tt

# sequencer: self-checking bench around the model, reset test, stock OpenROAD flow
wake: setup
	SIGNOFF_DIR=$(BUILD)/wake/wake_tb rtl/bench.sh wake_tb
	SIGNOFF_DIR=$(BUILD)/wake/wake_reset rtl/bench.sh wake_reset
	flow/run.sh $(BUILD)/wake/flow

# outside CI: SNR against input level at each corner (nominal), the 100-seed spread
# at tt, and the datasheet's curves; doc/model.rst records their results
MODEL_CORNERS := tt ss_cold ff_hot
PLOTS := $(BUILD)/plots

$(PLOTS)/model-%.log: | extract setup
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CONFIG) model --corner $* --samples 0 --out $(PLOTS)/model-$* > $@ 2>&1

sweep: setup $(foreach c,$(MODEL_CORNERS),$(PLOTS)/model-$(c).log)
	$(PYTHON) -m umarel.sweep level $(foreach c,$(MODEL_CORNERS),--params $(PLOTS)/model-$(c)/spec/model/$(c)/tone.params) --out $(PLOTS)/sweep

split: setup $(foreach c,$(MODEL_CORNERS),$(PLOTS)/model-$(c).log)
	$(PYTHON) -m umarel.sweep split $(foreach c,$(MODEL_CORNERS),--params $(c)=$(PLOTS)/model-$(c)/spec/model/$(c)/tone.params) --out $(PLOTS)/split

spread: rtl setup extract
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 100 --seed 1 -j 4 --out $(PLOTS)/spread-tt
	$(PYTHON) -m umarel.sweep spread --values $(PLOTS)/spread-tt/spec/values.csv

plots: rtl sweep
	$(SIGNOFF) sim $(CONFIG) wake --corner tt --out $(PLOTS)/wake-tt
	$(PYTHON) doc/plots.py --params $(PLOTS)/model-tt/spec/model/tt/tone.params \
		--levels $(PLOTS)/sweep/snr_level.csv --wake $(PLOTS)/wake-tt/spec/wake/tt/wake.txt --out doc

test: setup
	$(PYTHON) -m pytest -q tests

JOBS ?= $(shell nproc)

signoff: rtl setup extract
	$(SIGNOFF) run signoff/resonator1.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# resonator 1's leaves, drawn by klayout.db scripts
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := ota res1_array

layout:
	$(PYTHON_EXE) layout/ota.py
	$(PYTHON_EXE) layout/res1_array.py

# Magic's extraction with each device's fingers merged back into one instance,
# which the benches simulate in a third less time than the finger-by-finger netlist
extract: layout setup
	$(SIGNOFF) extract signoff/resonator1.toml $(DRAWN)
	for cell in $(DRAWN); do \
		$(PYTHON) -m umarel.extraction build/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done

# picture of the drawn leaves for the docs
render: layout
	$(PYTHON_EXE) layout/render.py

# DRC, LVS and extraction of the drawn leaves
core: layout
	$(SIGNOFF) run signoff/resonator1.toml

# each block's shortest bench at the crossings of the specification's ranges
CROSS_CORNERS := ss_hot ff_hot_low ss_passive_low ff_passive_high
CROSS_BENCHES := startup ota_step comparator_tb clockgen_tb dac_tb res hd3
CROSS_RUNS := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),$(BUILD)/corners/$(b)-$(c).log))

corners: rtl setup $(CROSS_RUNS)
	@grep -h '^row ' $(CROSS_RUNS) | sort | uniq

$(BUILD)/corners/%.log: | extract
	@mkdir -p $(@D)
	$(SIGNOFF) sim benches/crossings.toml $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
		--samples 0 --out $(BUILD)/corners/$* > $@ 2>&1 || true

# mismatch at typical: OTA and comparator offsets, resonator 1's notch and pole
# radius per sample, then the whole IP with two samples (signoff runs no fewer)
SEED ?= 7
MC_SAMPLES ?= 10

mc: rtl setup extract
	$(SIGNOFF) sim benches/mc.toml ota_ac comparator_mc res --corner tt --samples $(MC_SAMPLES) \
		--seed $(SEED) -j 2 --out $(BUILD)/mc/blocks-$(SEED)
	$(SIGNOFF) sim benches/mc.toml mod --corner tt --samples 2 --seed $(SEED) -j 2 --out $(BUILD)/mc/mod-$(SEED)

# outside CI: 2048 cycles of the whole IP at typical against the model on the same record,
# one record a tone phase (PHASE in degrees); long-summary combines the records made
PHASE ?= 0
long: rtl setup extract
	$(SIGNOFF) sim benches/long.toml long --corner tt --samples 0 -D phase=$(PHASE) --out $(BUILD)/long-$(PHASE)

long-summary: setup
	$(PYTHON) -m umarel.longrecords $(wildcard $(BUILD)/long-*/)

coefficients: setup
	$(PYTHON) -m umarel.coefficients --write

clean:
	rm -rf $(BUILD)
