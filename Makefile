# ------------------------------------------------------------------------------
# Makefile    build, simulate and sign off mote-nuller
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/mote_nuller.toml

.PHONY: setup modulator coefficients pytest signoff test injected clean

# ---- Set-up -------------------------------------------------------------------
setup:
	bash .ci/setup

# ---- Main job -----------------------------------------------------------------
modulator: setup
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt --at vin=0.45

coefficients:
	$(PYTHON) model/coefficients.py model/loop.toml

# ---- Generated netlists -------------------------------------------------------
injected:
	$(PYTHON) benches/make_injected.py

# ---- Tests --------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== $$config"; $(SIGNOFF) run $$config; \
	done

test: setup
	$(MAKE) pytest signoff

clean:
	rm -rf build
