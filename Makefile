#-----------------------------------------------------------------------
# Makefile  benches, sign-off and tests of duiquant
#-----------------------------------------------------------------------

CONFIG  := signoff/duiquant.toml
VENV    := build/venv
LAYOUT  := build/layout/quantizer.gds
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: amp quant-delay modulator power model-sndr modulator-sine offset-drift crossings check test layout layout-quant layout-png records datasheet

#-----------------------------------------------------------------------
# Python environment
#-----------------------------------------------------------------------

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

#-----------------------------------------------------------------------
# Benches while designing
#-----------------------------------------------------------------------

# both amplifiers at every corner and temperature
amp: $(VENV)/done $(LAYOUT)
	signoff sim $(CONFIG) amp1 --out build/make/amp1
	signoff sim $(CONFIG) amp2 --out build/make/amp2

# latch edge spread at every corner
quant-delay: $(VENV)/done $(LAYOUT)
	signoff sim $(CONFIG) quant_delay --out build/make/quant_delay

# whole circuit on transistors at the typical corner
modulator: $(VENV)/done $(LAYOUT)
	signoff sim $(CONFIG) modulator --corner tt --out build/make/modulator

# supply current by block in the running loop, and the reference current
# of a held and a toggling DAC, at the typical corner
power: $(VENV)/done $(LAYOUT)
	signoff sim runs/power.toml power_split vref --corner tt --samples 0 -j 2 --out build/make/power

# behavioural model from the block runs at the slow corner, both temperatures
model-sndr: $(VENV)/done $(LAYOUT)
	signoff sim $(CONFIG) model --corner ss --at temp=-40,85 --out build/make/model

# whole circuit at -6 dBFS and 1 kHz over 8192 bits, about 90 CPU-minutes,
# outside CI
modulator-sine: $(VENV)/done $(LAYOUT)
	signoff sim runs/modulator_sine.toml modulator_sine --corner tt --out build/make/modulator_sine

# DC error of the whole circuit over 16 mismatch samples at -40, 27 and
# 85 C, chopped and unchopped, at a quarter-scale input and at zero input,
# 204 runs with the nominal ones, outside CI. The zero-input runs give each
# sample's offset and, with the quarter-scale ones, its gain error. A subset
# is chosen by the variables, for example DRIFT_TEMPS=85 DRIFT_CHOP=1.
# signoff judges the rows away from their own temperature, mode and input
# here, so its exit status is not used. The summary lists every run that
# gave no figure, and the target then fails.
DRIFT_SAMPLES ?= 16
DRIFT_TEMPS   ?= -40,27,85
DRIFT_CHOP    ?= 1,0
DRIFT_INPUTS  ?= 0.25,0

offset-drift: $(VENV)/done $(LAYOUT)
	-signoff sim $(CONFIG) modulator --corner tt --at temp=$(DRIFT_TEMPS) --at chop_on=$(DRIFT_CHOP) \
	    --at input_fs=$(DRIFT_INPUTS) --samples $(DRIFT_SAMPLES) --out build/make/offset_drift
	python3 -m duiquant.drift build/make/offset_drift

#-----------------------------------------------------------------------
# Quantizer layout
#-----------------------------------------------------------------------

# Magic exits 0 after a script error, so the GDS is removed first and
# must be there afterwards.
define draw_layout
	mkdir -p build/layout
	rm -f $(LAYOUT)
	$(MAGIC) layout/quantizer.tcl </dev/null >build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@test -s $(LAYOUT) || { cat build/layout/magic.log; echo "Error: no GDS from layout/quantizer.tcl"; exit 1; }
endef

# always redrawn, for CI and the planted layout fault
layout:
	$(draw_layout)

# redrawn only after the script changes, so that benches running side by
# side never see the GDS removed under them
$(LAYOUT): layout/quantizer.tcl
	$(draw_layout)

# extracted netlist, then DRC, LVS and extraction through signoff
layout-quant: layout
	signoff extract signoff/quantizer.toml quantizer
	signoff run signoff/quantizer.toml --only drc,lvs,pex

layout-png: layout
	$(PYTHON_EXE) layout/quantizer_png.py build/layout/quantizer.gds doc/quantizer_layout.png

#-----------------------------------------------------------------------
# Datasheet
#-----------------------------------------------------------------------

RECORDS := doc/records

# Installed together with the project's pins, so that pip keeps their
# versions while it adds matplotlib.
$(VENV)/doc-done: $(VENV)/done doc/requirements.txt
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt -r doc/requirements.txt
	touch $@

# records of a whole sign-off run, for example
# make records RUN="the CI run of commit 1234abc"
records: $(VENV)/done
	@test -n "$(RUN)" || { echo "Error: name the run, RUN=..."; exit 1; }
	python3 doc/collect.py build/signoff "$(RUN)" --records $(RECORDS)

datasheet: $(VENV)/doc-done
	python3 doc/characteristics.py $(RECORDS) doc/characteristics.rst
	python3 doc/plots.py $(RECORDS) doc/plots

#-----------------------------------------------------------------------
# Crossings outside CI
#-----------------------------------------------------------------------

# Each block's shortest bench once at each crossing. The rows' own
# temperature lists would override a crossing's temperature, so each run
# sets it again. Runs are independent, so make -j 2 runs two at once.
# signoff judges the tt-only power rows at the crossing too, and the
# modulator at ff_low_hot draws more than power_low allows, so that run
# ends with an error. make -k runs the rest.
CROSSINGS := runs/crossings.toml

crossing_temp_ss_low_cold := -40
crossing_temp_ff_low_hot  := 85
crossing_temp_ff_high_hot := 85

CROSSING_RUNS := $(foreach corner,ss_low_cold ff_low_hot ff_high_hot,\
                   $(foreach bench,amp1 amp2 noise startup quant_delay quant_offset chop_divider powerdown,\
                     $(bench)@$(corner)))
CROSSING_RUNS += modulator@ss_low_cold modulator@ff_low_hot model@ss_low_cold model@ff_low_hot

crossings: $(addprefix crossing/,$(CROSSING_RUNS))

crossing/%: $(VENV)/done $(LAYOUT)
	signoff sim $(CROSSINGS) $(word 1,$(subst @, ,$*)) \
	    --corner $(word 2,$(subst @, ,$*)) \
	    --at temp=$(crossing_temp_$(word 2,$(subst @, ,$*))) \
	    --samples 0 -j 1 --out build/crossings/$*

#-----------------------------------------------------------------------
# Tests and sign-off
#-----------------------------------------------------------------------

test: $(VENV)/done
	python3 -m pytest -q tests

check: test layout
	signoff run -j $(shell nproc) $(CONFIG)
	signoff run signoff/quantizer.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
