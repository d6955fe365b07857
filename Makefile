# UMAREL build, benches and tests

SIGNOFF ?= signoff
CONFIG := signoff/umarel.toml
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

# post scripts run as python3 from the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup rtl typ test signoff coefficients clean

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
typ: rtl setup
	$(SIGNOFF) sim $(CONFIG) mod --corner tt --out $(BUILD)/signoff/typ

test: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl setup
	$(SIGNOFF) run $(CONFIG)

coefficients: setup
	$(PYTHON) -m umarel.coefficients --write

clean:
	rm -rf $(BUILD)
