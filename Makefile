# The project's Python packages live in a virtual environment made from requirements.txt,
# and its bin folder leads PATH, so that the benches' post scripts find them too.
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
STEP_RUN := build/signoff/funnel_sink.sim.step/spec/step/tt_vdd_1.8

.PHONY: step check test signoff pending venv

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

step: venv
	signoff sim signoff/funnel_sink.toml step --corner tt --at vdd=1.8
	$(PYTHON) tools/plot_step.py $(STEP_RUN)/step.raw doc/figures/step_tt.png

check: test signoff

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config > $$log 2>&1; code=$$?; cat $$log; \
	  [ $$code -eq 0 ] || status=1; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending
