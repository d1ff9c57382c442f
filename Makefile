PYTHON ?= python3
SEED ?= 1

.PHONY: all setup rtl netlists size size-check test signoff check clean

all: rtl netlists

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# CONTROLLER FOR D_COSIM
rtl: build/rtl/hostrim_tmc.vvp

build/rtl/hostrim_tmc.vvp: rtl/hostrim_tmc.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# GENERATED NETLISTS
netlists: ip/hostrim_dac.spice

ip/hostrim_dac.spice: ip/hostrim_dac.py
	$(PYTHON) ip/hostrim_dac.py

# GENETIC SIZING
# Outside CI. It records the run in runs/sizing/ and rewrites
# ip/hostrim_comp_sizes.spice.
size: all
	$(PYTHON) -m sizing.run --seed $(SEED) --population 24 --generations 16 --workers 7

size-check: all
	$(PYTHON) -m sizing.run --check --workers 2

# TESTS AND SIGN-OFF
test: setup all
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run signoff/hostrim.toml

check: test signoff

clean:
	rm -rf build
