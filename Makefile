# ------------------------------------------------------------------------------
# Makefile    build, simulate and sign off mote-nuller
# ------------------------------------------------------------------------------

# Every Python step runs in the virtual environment that .ci/setup makes, and
# signoff's command benches find its python3 first on PATH.
VENV    := $(CURDIR)/build/venv
PYTHON  := $(VENV)/bin/python
PYTHON_EXE ?= $(PYTHON)
export PATH := $(VENV)/bin:$(PATH)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/mote_nuller.toml

.PHONY: setup modulator coefficients layout decimator decimator_flow decimator_cases pytest signoff test injected \
        sine sine_model mismatch crossings merged merged_check model_pair copies plots clean

# ---- Set-up -------------------------------------------------------------------
setup:
	bash .ci/setup

$(VENV)/ready:
	bash .ci/setup

# ---- Main job -----------------------------------------------------------------
modulator: setup
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt --at vin=0.45

coefficients: | $(VENV)/ready
	$(PYTHON) model/coefficients.py model/loop.toml

# ---- Long runs outside CI -------------------------------------------------------
# Each writes under build/sweeps/ and prints its figures; the results are
# recorded in doc/sweeps.rst.
SWEEPS  := sweeps/sweeps.toml
LEVELS  := -6 -12
RTOLS   := 2e-3 2e-4

sine: setup
	@set -e; for level in $(LEVELS); do for rtol in $(RTOLS); do \
	  echo "== sine $$level dBFS, reltol $$rtol"; \
	  $(SIGNOFF) sim $(SWEEPS) sine --corner tt --at level_dbfs=$$level --at rtol=$$rtol \
	    --out build/sweeps/sine_$${level}_$$rtol; \
	done; done

# The model bench at tt, then its figures again with every clock in sub-steps
model_pair: | $(VENV)/ready
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/sweeps/model_tt
	$(PYTHON) sweeps/model_pair.py build/sweeps/model_tt

# The -6 dBFS record at 2e-3 against the model, with the parameters of make plots
sine_model: | $(VENV)/ready
	$(PYTHON) sweeps/sine_model.py build/sweeps/sine_-6_2e-3 build/plots/model --plot doc/plots/sine_model.png

mismatch: setup
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 100 -j 3 --out build/sweeps/offset100
	$(PYTHON) sweeps/offset_stats.py build/sweeps/offset100/spec/values.csv \
	  --row offset --limit 50 --row offset_modulator --limit 32 --plot doc/plots/offset_hist.png

crossings: setup
	$(SIGNOFF) sim $(SWEEPS) ota_ac null_ac int2_ac dac_dc comparator offset offset_injected op_check \
	  --corner ss_cold,ff_lowv_hot,ss_lowrc,ff_highrc --samples 0 --out build/sweeps/crossings

# The benches that feed osota's rows at tt, on Magic's netlist of osota and
# on the merged one that the sign-off simulates (doc/sweeps.rst, section 7)
MERGED  := build/layout/osota_merged.spice
CHECKED := build/sweeps/merged_check

merged_check: setup
	@test -f $(MERGED) || $(MAKE) layout
	@set -e; for netlist in magic merged; do \
	  define=; if [ $$netlist = merged ]; then define="-D netlist=$(MERGED)"; fi; \
	  echo "== $$netlist"; \
	  $(SIGNOFF) sim sweeps/drawn.toml offset ota_ac --corner tt --samples 0 $$define \
	    --out $(CHECKED)/$${netlist}_blocks; \
	  $(SIGNOFF) sim sweeps/drawn.toml offset_injected --corner tt --at vos_main=-0.01 --at vos_null=-0.01 $$define \
	    --out $(CHECKED)/$${netlist}_injected; \
	  $(SIGNOFF) sim sweeps/drawn.toml modulator --corner tt --at vin=0.45 $$define \
	    --out $(CHECKED)/$${netlist}_modulator; \
	done

# Mismatch spread of one transistor drawn as one, as four, as m copies with and
# without mult, and as four fingers, over 30 samples
copies: setup
	$(SIGNOFF) sim sweeps/copies.toml copies --corner tt --samples 30 -j 3 --out build/sweeps/copies
	$(PYTHON) sweeps/offset_stats.py build/sweeps/copies/spec/values.csv --row copies_a --limit 1000 \
	  --row copies_b --limit 1000 --row copies_c --limit 1000 --row copies_d --limit 1000 --row copies_e --limit 1000 --unit uA

# The datasheet plots run their benches under build/plots/ instead, three at a
# time, and record their figures in doc/plots/datasheet_plots.txt.
plots: setup
	@test -f build/layout/osota.gds || $(MAKE) layout
	$(PYTHON) sweeps/datasheet_plots.py --signoff $(SIGNOFF)

# ---- Layout -------------------------------------------------------------------
# GDS goes to build/layout only and is never committed.
# The LVS netlists are the schematics less their estimated wire loads (cw*,
# cbp*), which a layout has no counterpart for.
DRAWN   := osota ota_main null_amp az_switch phase_drv pre_buf

layout: | $(VENV)/ready
	$(PYTHON_EXE) layout/osota.py --out build/layout
	@mkdir -p build/layout/lvs
	@for cell in $(DRAWN); do sed '/^cw/d; /^cbp/d' spice/$$cell.spice > build/layout/lvs/$$cell.spice; done
	$(MAKE) merged

# The sign-off simulates osota from Magic's netlist with its parallel fingers
# merged, which runs in under half the time. A layout that fails LVS leaves no
# netlist behind, so that the simulations fail as well, but the build goes on
# for the planted layout fault, which LVS must then catch.
merged: | $(VENV)/ready
	@rm -f build/extracted/osota.spice $(MERGED)
	@if $(SIGNOFF) extract sweeps/drawn.toml osota; then \
	  $(PYTHON) layout/merge_fingers.py build/extracted/osota.spice $(MERGED); \
	else \
	  echo "merged: osota's layout does not match its schematic, so there is no merged netlist"; \
	fi

# ---- Decimator ----------------------------------------------------------------
# Both commands also run inside the sign-off of signoff/mote_nuller.toml.
decimator: | $(VENV)/ready
	$(PYTHON) tb/run_decimator_sim.py

decimator_flow: | $(VENV)/ready
	$(PYTHON) flow/run_flow.py

decimator_cases: | $(VENV)/ready
	$(PYTHON) tests/cases/make_decimator_cases.py

# ---- Generated netlists -------------------------------------------------------
injected: | $(VENV)/ready
	$(PYTHON) benches/make_injected.py

# ---- Tests --------------------------------------------------------------------
pytest: | $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# The other configurations run beside the whole modulator's, whose
# whole-modulator runs set the wall time, and their logs are printed first,
# so that the last line is the whole modulator's verdict.
LAST    := signoff/mote_nuller.toml
OTHERS  := $(filter-out %.limits.toml $(LAST),$(CONFIGS))

signoff: | $(VENV)/ready
	@mkdir -p build/logs
	@set -u; status=0; pids=; \
	for config in $(OTHERS); do \
	  $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(LAST) > build/logs/$$(basename $(LAST) .toml).log 2>&1 || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHERS) $(LAST); do \
	  echo "== $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

test: setup
	$(MAKE) pytest layout signoff

clean:
	rm -rf build
