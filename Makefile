VENV := build/venv
BASE_PYTHON ?= python3
PYTHON ?= $(VENV)/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/nanoprint.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SETUP_STAMP := build/setup.stamp

.PHONY: all setup decks layout layout-png sizing drift model-views test response crossings reliability datasheet check clean

all: tables rtl model decks layout

include mk/tables.mk
include mk/rtl.mk

# SETUP
# Debian's python3 refuses pip installs, so the packages go into the project's own environment, made where PYTHON
# is its interpreter. The target is pip, so that an environment left without it by a failed venv run is made again.
VENV_PIP := $(if $(filter $(VENV)/bin/python3,$(PYTHON)),$(VENV)/bin/pip)

$(VENV)/bin/pip:
	$(BASE_PYTHON) -m venv $(VENV)

$(SETUP_STAMP): requirements.txt $(VENV_PIP)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D)
	touch $@

setup: $(SETUP_STAMP)

# The benches that signoff starts call python3 from PATH, so the folder of PYTHON goes first.
BENCH_PATH := $(if $(findstring /,$(PYTHON)),$(abspath $(dir $(PYTHON))):)$(PATH)

# GENERATED DECKS
# The macro decks are committed; a test fails when they differ from what the generator writes.
decks: benches/macro.sp benches/macro_late.sp

benches/macro.sp benches/macro_late.sp &: nanoprint/macro.py | $(SETUP_STAMP)
	$(PYTHON) -m nanoprint.macro decks

# LAYOUT
# np_core's GDS: Magic's generators draw the devices into build/layout, layout/np_core.py places and wires them.
# It reads every size from cells/ on each run, so it always runs. The picture in doc/ is committed.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(SETUP_STAMP)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/np_core.py

layout-png: layout
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/plot.py

sizing: setup tables
	$(PYTHON) -m nanoprint.sizing

# Cells with the kit's mismatch on for the diode pairs that the weight table leaves, at the three processes;
# one ngspice deck a pair and process, five at a time; run outside CI like the crossings. It rewrites the
# committed cell drift table, tables/cell_drift.csv, from which the sizing takes np_cell's diodes.
drift: setup tables
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m nanoprint.sizing --drift

test: setup all
	$(PYTHON) -m pytest -q tests

# ONE DIE
# Sample 1 of the macro bench at tt is the die with seed 1.
response: setup all
	PATH="$(BENCH_PATH)" $(SIGNOFF) sim $(CONFIG) macro --corner tt
	@grep -h -E "^(trim_code|sat|response bits)" build/signoff/nanoprint.sim.macro/spec/macro/tt_sample_1/post.log

# CROSSINGS
# Each block's shortest bench at the crossings of the ranges, once and outside CI; doc/crossings.rst keeps the figures.
crossings: setup all
	PATH="$(BENCH_PATH)" $(SIGNOFF) run crossings/nanoprint_crossings.toml

# MODEL VIEWS
# The model's committed view at each corner (tables/model): the fit bench under signoff sim, mismatch off, at every
# corner, copied from its run. A test fails when np_cell's or np_core's device lines have changed since; run outside
# CI like the drift table, about 5 minutes on 3 cores.
model-views: setup all
	PATH="$(BENCH_PATH)" $(SIGNOFF) sim $(CONFIG) fit
	$(PYTHON) -m nanoprint.views collect build/signoff/nanoprint.sim.fit/spec/fit

# RELIABILITY
# Model figures over many instances at every corner (bit error rates with noise, full-scale searches), outside CI
# like the crossings; the datasheet keeps them with the run that made them.
reliability: setup all
	PATH="$(BENCH_PATH)" $(SIGNOFF) sim $(CONFIG) reliability -j 3

# DATASHEET
# The plots in doc/ come from the signoff run in build/signoff, and RUN names that run on each of them. The fit
# and noise benches judge no row, so signoff run leaves them out; they run here at every corner.
datasheet: setup all layout-png
	@test -n "$(RUN)" || { echo "RUN must name the run in build/signoff, e.g. RUN='CI run of 2026-12-24 on commit 1234abc'"; exit 1; }
	PATH="$(BENCH_PATH)" $(SIGNOFF) sim $(CONFIG) fit
	PATH="$(BENCH_PATH)" $(SIGNOFF) sim $(CONFIG) noise
	$(PYTHON) doc/datasheet_plots.py --run build/signoff --label "$(RUN)"

# WHAT CI RUNS
# The configurations run side by side, each whole even when another fails, so the cores stay busy to the end.
# Each one's output is kept in build/check and printed when all are done, then the pending list.
check: test
	@mkdir -p build/check
	status=0; pids=""; \
	for config in $(CONFIGS); do \
		PATH="$(BENCH_PATH)" $(SIGNOFF) run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo; echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean: tables-clean rtl-clean
	rm -rf build
