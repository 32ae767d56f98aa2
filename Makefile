# The project's Python packages live in a virtual environment made from requirements.txt,
# and its bin folder leads PATH, so that the benches' post scripts find them too.
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
STEP_RUN := build/signoff/funnel_sink.sim.step/spec/step/tt_vdd_1.8

# The layout script runs in the Python that has the klayout module and loads the kit's PCells.
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: step check test signoff pending venv layout layout-figures rules

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

step: venv layout
	signoff sim signoff/funnel_sink.toml step --corner tt --at vdd=1.8
	$(PYTHON) tools/plot_step.py $(STEP_RUN)/step.raw doc/figures/step_tt.png

check: test layout rules signoff

layout:
	$(PYTHON_EXE) layout/draw.py

layout-figures: layout
	klayout -zz -r layout/figures.py

# With no GDS the pattern stays unexpanded, so the script fails on it as a missing file.
rules: venv layout
	$(PYTHON) layout/rules.py build/layout/*.gds

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config > $$log 2>&1; code=$$?; cat $$log; \
	  [ $$code -eq 0 ] || status=1; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# CROSSINGS
# The block benches once at each crossing of the ranges, outside CI, on the drawn core where
# it is drawn. Sampled rows are left out, so every bench runs without mismatch.
CROSSINGS := ss_cold_3v3,ff_hot_1v6,ss_hot_bcs,ff_hot_wcs
CROSSING_BENCHES := bias_block ota_block trte_block comp_block
CROSSING_CORES ?= 2

.PHONY: crossings

crossings: venv layout
	@mkdir -p build; signoff sim crossings/funnel_sink.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j $(CROSSING_CORES) --out build/crossings > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status
