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
	$(PYTHON) tools/plot_curves.py step $(STEP_RUN)/step.raw --png doc/figures/step_tt.png \
	  --run "signoff sim signoff/funnel_sink.toml step --corner tt --at vdd=1.8"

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

# WITHOUT TRTE
# The release step at tt with MN's gate tied to vss, drawn and extracted in build/without_trte.
.PHONY: without-trte

without-trte: venv
	tools/without_trte.sh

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

# FIGURES
# The datasheet's curves at the typical corner, drawn from the raw files of signoff sim runs
# one bench at a time, each captioned with the command that made it.
FIGURE_SIM := signoff sim signoff/funnel_sink.toml
FIGURE_RUNS := build/signoff/funnel_sink.sim
PLOT_CURVES := $(PYTHON) tools/plot_curves.py
FIG_STEP := step --corner tt --at vdd=1.8 --samples 0
FIG_LINE := line --corner tt
FIG_PSRR := psrr --corner tt
FIG_DROPOUT := dropout --corner tt
FIG_LOOP := loop --corner tt --at vdd=1.8,3.3 --at iload=10u,10m -j 2
FIG_STATIC := static --corner tt --samples 0 --at vdd=1.8 --at iload=1m
FIG_NOISE := noise --corner tt
FIG_MODEL := model --corner tt
FIG_LIMIT := limit --corner tt --at vdd=1.6,1.8,3.3 -j 2
FIG_GROUND := ground_curve --corner tt --at vdd=3.0
MODEL_VIEW := model fitted to block runs of the extracted core; transistors: extracted core (fs_ota, fs_trte, fs_comp), other blocks schematic
LIMIT_RUNS := $(foreach vdd,1.6 1.8 3.3,$(FIGURE_RUNS).limit/spec/limit/tt_vdd_$(vdd))
LOOP_RUNS := $(foreach case,iload_10u_vdd_1.8 iload_10m_vdd_1.8 iload_10u_vdd_3.3 iload_10m_vdd_3.3,\
  $(FIGURE_RUNS).loop/spec/loop/tt_$(case))

.PHONY: figures datasheet model-grid model-points

# One curve: the run, then its plot. Arguments: curve, run, raw files, PNG.
# signoff sim exits non-zero when a row misses at the figure's conditions (the ground
# current row at 1 mA, say), so its status is not used. signoff empties the run folder
# first, so a failed run leaves no raw file and the plot stops on that.
figure = $(FIGURE_SIM) $(2); $(PLOT_CURVES) $(1) $(3) --png doc/figures/$(4) --run "$(FIGURE_SIM) $(2)"

figures: venv layout
	$(call figure,step,$(FIG_STEP),$(FIGURE_RUNS).step/spec/step/tt_vdd_1.8/step.raw,step_tt.png)
	$(call figure,line,$(FIG_LINE),$(FIGURE_RUNS).line/spec/line/tt/line.raw,line_tt.png)
	$(call figure,psrr,$(FIG_PSRR),$(FIGURE_RUNS).psrr/spec/psrr/tt_iload_1m/psrr.raw,psrr_tt.png)
	$(call figure,dropout,$(FIG_DROPOUT),$(FIGURE_RUNS).dropout/spec/dropout/tt/dropout.raw,dropout_tt.png)
	$(call figure,loop,$(FIG_LOOP),$(LOOP_RUNS),loop_tt.png)
	$(call figure,startup,$(FIG_STATIC),$(FIGURE_RUNS).static/spec/static/tt_iload_1m_vdd_1.8/static.raw,startup_tt.png)
	$(call figure,limit,$(FIG_LIMIT),$(LIMIT_RUNS),limit_tt.png)
	$(call figure,ground,$(FIG_GROUND),$(FIGURE_RUNS).ground_curve/spec/ground_curve/tt_vdd_3.0/ground_curve.raw,ground_tt.png)
	$(call figure,noise,$(FIG_NOISE),$(FIGURE_RUNS).noise/spec/noise/tt/noise.raw,noise_tt.png)
	$(call figure,model,$(FIG_MODEL),$(FIGURE_RUNS).model/spec/model/tt,model_vs_transistors_tt.png) --view "$(MODEL_VIEW)"

# DATASHEET
# The values file does not record its commit, so the run is named after the checked-out one.
# Give DATASHEET_RUN when the values came from another commit.
DATASHEET_VALUES ?= build/signoff/funnel_sink/spec/values.csv
DATASHEET_RUN ?= signoff run signoff/funnel_sink.toml of commit $(shell git rev-parse --short HEAD)

datasheet: venv
	$(PYTHON) tools/datasheet.py $(DATASHEET_VALUES) --config signoff/funnel_sink.toml \
	  --run "$(DATASHEET_RUN)" --out doc/datasheet_table.rst

# MODEL GRIDS
# The model bench at every corner, then every pair of loads in both directions at four VIN
# on the parameters that each run fitted. The grid is recorded in doc/model_grid.rst.
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot
MODEL_RUNS := build/model
MODEL_CORES ?= 4

# signoff sim exits non-zero when a row misses, and model_recovery binds at tt alone, so its
# status is not used. A bench that failed leaves no parameter file, and the grid stops on that.
model-grid: venv layout
	-signoff sim signoff/funnel_sink.toml model --corner $(MODEL_CORNERS) -j $(MODEL_CORES) --out $(MODEL_RUNS)
	$(PYTHON) -m model grid $(foreach corner,$(subst $(comma), ,$(MODEL_CORNERS)),$(MODEL_RUNS)/spec/model/$(corner)/parameters.json) \
	  --output doc/model_grid.rst --jobs $(MODEL_CORES) --command-line "make model-grid"
	for corner in $(subst $(comma), ,$(MODEL_CORNERS)); do \
	  echo "static errors at $$corner:"; $(PYTHON) -m model static $(MODEL_RUNS)/spec/model/$$corner/parameters.json || exit 1; \
	done

# Three grid points on transistors at tt, against the model fitted in the same run.
model-points: venv layout
	signoff sim model/points.toml model_points --corner tt --out build/model_points

comma := ,
