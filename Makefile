#-----------------------------------------------------------------------
# Makefile  benches, sign-off and tests of duiquant
#-----------------------------------------------------------------------

CONFIG  := signoff/duiquant.toml
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: amp quant-delay modulator modulator-sine check test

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

# whole circuit at -6 dBFS and 1 kHz over 8192 bits, about 90 CPU-minutes,
# outside CI
modulator-sine: $(VENV)/done
	signoff sim runs/modulator_sine.toml modulator_sine --corner tt --out build/make/modulator_sine

#-----------------------------------------------------------------------
# Tests and sign-off
#-----------------------------------------------------------------------

test: $(VENV)/done
	python3 -m pytest -q tests

check: test
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
