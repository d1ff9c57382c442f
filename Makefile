PYTHON ?= python3
SEED ?= 1

.PHONY: all setup rtl netlists layout core-png size size-check test signoff check clean

all: rtl netlists layout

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

# DRAWN CORE
# The script reads its sizes from the netlists, so a resize redraws the core.
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

layout: build/layout/hostrim_core.gds

build/layout/hostrim_core.gds: layout/hostrim_core.py ip/hostrim_comp.spice ip/hostrim_comp_sizes.spice ip/hostrim_dac.spice ip/hostrim_dac_unit.spice
	$(LAYOUT_PYTHON) layout/hostrim_core.py

core-png: doc/hostrim_core.png

doc/hostrim_core.png: layout/plot_core.py build/layout/hostrim_core.gds
	$(LAYOUT_PYTHON) layout/plot_core.py

# GENETIC SIZING
# Outside CI. It records the run in runs/sizing/ and rewrites
# ip/hostrim_comp_sizes.spice.
size: all
	$(PYTHON) -m sizing.run --seed $(SEED) --population 24 --generations 16 --workers 7

size-check: all
	$(PYTHON) -m sizing.run --check --workers 2

# RECORDS OUTSIDE CI
# Each target simulates into build/records/ on two workers and writes its
# record under runs/. A missed limit is only written into the record, but a
# run that prints no figure also fails the target.
RECORDS = build/records
SIM = signoff sim -j 2
SIM_CROSSINGS = signoff sim -j 5
MISMATCH_SAMPLES ?= 200
OUT = $(RECORDS)/$@
STAMP = rm -rf $(OUT) && mkdir -p $(OUT) && git rev-parse --short HEAD > $(OUT)/commit && \
	git status --porcelain --untracked-files=no > $(OUT)/changes

.PHONY: crossings mismatch hyst-methods delay-search linearity curve-data trim-curve loop-kick glitch

crossings: all
	$(STAMP)
	start=$$(date +%s); \
	$(SIM_CROSSINGS) tb/records/crossings.toml startup trimdac hyst delay channel monitor dip --corner ss_hot_1v62,ff_hot_1v62 --at temp=125 --at vdd=1.62 --out $(OUT)/hot_1v62; \
	$(SIM_CROSSINGS) tb/records/crossings.toml startup trimdac hyst delay channel monitor dip --corner ff_cold_1v98 --at temp=-40 --at vdd=1.98 --out $(OUT)/cold_1v98; \
	$(SIM_CROSSINGS) tb/records/crossings.toml startup trimdac hyst delay channel monitor dip --corner ss_rclow_1v62,ff_rchigh_1v62 --at vdd=1.62 --out $(OUT)/passives_1v62; \
	$(SIM_CROSSINGS) tb/records/crossings.toml startup trimdac hyst delay channel monitor dip --corner ss_rclow_1v98,ff_rchigh_1v98 --at vdd=1.98 --out $(OUT)/passives_1v98; \
	echo $$(($$(date +%s) - start)) > $(OUT)/wall_s
	$(PYTHON) tb/records/collect.py $@

mismatch: all
	$(STAMP)
	start=$$(date +%s); \
	$(SIM) tb/records/mismatch.toml offset trimdac_steps --corner tt --samples $(MISMATCH_SAMPLES) --out $(OUT)/samples; \
	$(SIM) signoff/hostrim.toml trimdac --corner tt --at vdd=1.8 --out $(OUT)/nominal_bench; \
	$(SIM) tb/records/mismatch.toml trimdac_steps --corner tt --samples 0 --out $(OUT)/nominal_copy; \
	echo $$(($$(date +%s) - start)) > $(OUT)/wall_s
	$(PYTHON) tb/records/collect.py $@

hyst-methods: all
	$(STAMP)
	start=$$(date +%s); \
	$(SIM) signoff/hostrim.toml hyst --corner ff_hot --at temp=125 --out $(OUT)/hyst; \
	$(SIM) signoff/hostrim.toml trim --corner ff_hot --samples 2 --at temp=125 --at vdd=1.98 --out $(OUT)/trim; \
	$(SIM) tb/records/hyst_methods.toml hyst_hold --corner ff_hot --out $(OUT)/hold; \
	$(SIM) tb/records/hyst_methods.toml trim_methods --corner ff_hot --samples 2 --out $(OUT)/trim_methods; \
	echo $$(($$(date +%s) - start)) > $(OUT)/wall_s
	$(PYTHON) tb/records/collect.py $@

# The second rerun of the search deck drops the estimated loads of the core,
# which the schematic core no longer carries, to compare like with like. The
# third puts the extracted core's totals on XA and XB in their place.
XA_EXTRACTED = 31.3f
XB_EXTRACTED = 28.7f

delay-search: all
	$(STAMP)
	start=$$(date +%s); \
	$(SIM) signoff/hostrim.toml delay --corner ss_cold --at temp=-40 --out $(OUT)/delay; \
	$(PYTHON) -m sizing.run --check --build $(OUT)/sizing > $(OUT)/search_deck.txt 2>&1; \
	sed -e '/^cxa /d' -e '/^cxb /d' -e 's/^cco co 0 5f/cco co 0 2f/' sizing/comp_eval.sp > $(OUT)/comp_eval_bare.sp; \
	$(PYTHON) -m sizing.run --check --deck $(OUT)/comp_eval_bare.sp --build $(OUT)/sizing_bare > $(OUT)/search_deck_bare.txt 2>&1; \
	sed -e 's/^cxa xa 0 18f/cxa xa 0 $(XA_EXTRACTED)/' -e 's/^cxb xb 0 14f/cxb xb 0 $(XB_EXTRACTED)/' -e 's/^cco co 0 5f/cco co 0 2f/' sizing/comp_eval.sp > $(OUT)/comp_eval_extracted.sp; \
	$(PYTHON) -m sizing.run --check --deck $(OUT)/comp_eval_extracted.sp --build $(OUT)/sizing_extracted > $(OUT)/search_deck_extracted.txt 2>&1; \
	echo $$(($$(date +%s) - start)) > $(OUT)/wall_s
	$(PYTHON) tb/records/collect.py $@

# The VGS/R loop kicked at tt under the trapezoidal rule at 20 ps steps, with
# today's reference and with the same reference less its compensation (R8).
loop-kick: all
	$(STAMP)
	grep -v '^xmcap ' ip/hostrim_bias.spice > $(OUT)/hostrim_bias_uncompensated.spice
	cp ip/hostrim_comp_sizes.spice ip/hostrim_dac_unit.spice $(OUT)/
	$(PYTHON) tb/records/vgsr_kick.py --out $(OUT)/after > $(OUT)/after.txt
	$(PYTHON) tb/records/vgsr_kick.py --bias $(OUT)/hostrim_bias_uncompensated.spice --out $(OUT)/before > $(OUT)/before.txt
	mkdir -p runs/loop_kick
	(echo "Written by make loop-kick at commit $$(cat $(OUT)/commit), with the schematic core at tt."; echo; \
	 echo "Compensated reference:"; echo; sed -e 's|$(CURDIR)/||' -e 's/^/    /' $(OUT)/after.txt; echo; \
	 echo "The same reference without xmcap:"; echo; sed 's/^/    /' $(OUT)/before.txt) > runs/loop_kick/README.md

# The model bench leaves each corner's parameters and channel trip points in
# its run folder, and the script runs the model at all 32 codes from them.
linearity: all
	$(STAMP)
	start=$$(date +%s); \
	$(SIM) signoff/hostrim.toml model --out $(OUT)/sim; \
	echo $$(($$(date +%s) - start)) > $(OUT)/wall_s
	$(PYTHON) tb/records/linearity.py

# The datasheet's hysteresis and delay curves need more temperatures, codes and
# overdrives than the spec rows hold.
curve-data: all
	$(STAMP)
	start=$$(date +%s); \
	$(SIM) signoff/hostrim.toml hyst --corner tt --at temp=-40,0,27,85,125 --out $(OUT)/hyst; \
	$(SIM) tb/records/curves.toml overdrive --corner tt,ss_cold,ff_hot --out $(OUT)/overdrive; \
	echo $$(($$(date +%s) - start)) > $(OUT)/wall_s
	$(PYTHON) tb/records/collect.py $@

# One-code changes of TRIM with OUT in use, at mid-scale and at both ends,
# for the datasheet's rule on changing TRIM (design review R13).
glitch: all
	$(STAMP)
	start=$$(date +%s); \
	$(SIM) tb/records/glitch.toml glitch --corner tt,ss_cold,ff_hot --at lower=0,15,30 --at up=1,0 --out $(OUT)/glitch; \
	echo $$(($$(date +%s) - start)) > $(OUT)/wall_s
	$(PYTHON) tb/records/collect.py $@

# The trimmed error across the trim range, where trip_error_range holds only the
# ends. Each corner runs at its own supply, since the row's supplies would
# otherwise stand in for it.
TRIM_TARGETS = -15,-12.5,-10,-7.5,-5,-2.5,0,2.5,5,7.5,10,12.5,15
TRIM_TEMPS = -40,27,125
TRIM = $(SIM) signoff/hostrim.toml trim --samples 0 --at target=$(TRIM_TARGETS) --at temp=$(TRIM_TEMPS)

trim-curve: all
	$(STAMP)
	start=$$(date +%s); \
	$(TRIM) --corner tt --at vdd=1.8 --out $(OUT)/tt; \
	$(TRIM) --corner ss_cold --at vdd=1.62 --out $(OUT)/ss_cold; \
	$(TRIM) --corner ff_hot --at vdd=1.98 --out $(OUT)/ff_hot; \
	echo $$(($$(date +%s) - start)) > $(OUT)/wall_s
	$(PYTHON) tb/records/collect.py $@

# DATASHEET CURVES
# Drawn from the committed records only, with no simulation.
CURVES = doc/curve_trip_code.png doc/curve_hysteresis.png doc/curve_delay.png doc/curve_trim_error.png \
	doc/curve_trim_range.png

.PHONY: curves
curves: setup $(CURVES) core-png

$(CURVES) &: doc/plot_curves.py runs/signoff/hostrim/values.csv runs/model/trip_points.csv runs/curves/hysteresis.csv runs/curves/delay.csv \
		runs/trim_curve/trim_error.csv rtl/hostrim_model_tt.svh
	$(PYTHON) doc/plot_curves.py

# TESTS AND SIGN-OFF
test: setup all
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, even after one fails, and the target fails
# if any of them did.
CONFIGS = signoff/hostrim.toml signoff/hostrim_core.toml signoff/hostrim_crossings.toml

signoff: setup all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
