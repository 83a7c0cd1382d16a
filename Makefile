#-----------------------------------------------------------------------
# Makefile  benches, sign-off and tests of duiquant
#-----------------------------------------------------------------------

CONFIG  := signoff/duiquant.toml
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: amp quant-delay modulator crossings check test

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
amp: $(VENV)/done
	signoff sim $(CONFIG) amp1 --out build/make/amp1
	signoff sim $(CONFIG) amp2 --out build/make/amp2

# latch edge spread at every corner
quant-delay: $(VENV)/done
	signoff sim $(CONFIG) quant_delay --out build/make/quant_delay

# whole circuit on transistors at the typical corner
modulator: $(VENV)/done
	signoff sim $(CONFIG) modulator --corner tt --out build/make/modulator

#-----------------------------------------------------------------------
# Crossings outside CI
#-----------------------------------------------------------------------

# Each block's shortest bench once at each crossing. The rows' own
# temperature lists would override a crossing's temperature, so each run
# sets it again. Runs are independent, so make -j 2 runs two at once.
CROSSINGS := runs/crossings.toml

crossing_temp_ss_low_cold := -40
crossing_temp_ff_low_hot  := 85
crossing_temp_ff_high_hot := 85

CROSSING_RUNS := $(foreach corner,ss_low_cold ff_low_hot ff_high_hot,\
                   $(foreach bench,amp1 amp2 noise startup quant_delay quant_offset,\
                     $(bench)@$(corner)))
CROSSING_RUNS += modulator@ss_low_cold modulator@ff_low_hot

crossings: $(addprefix crossing/,$(CROSSING_RUNS))

crossing/%: $(VENV)/done
	signoff sim $(CROSSINGS) $(word 1,$(subst @, ,$*)) \
	    --corner $(word 2,$(subst @, ,$*)) \
	    --at temp=$(crossing_temp_$(word 2,$(subst @, ,$*))) \
	    --samples 0 -j 1 --out build/crossings/$*

#-----------------------------------------------------------------------
# Tests and sign-off
#-----------------------------------------------------------------------

test: $(VENV)/done
	python3 -m pytest -q tests

check: test
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
