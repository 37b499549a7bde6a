PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nanoprint.toml
SETUP_STAMP := build/setup.stamp

.PHONY: all setup decks sizing test response check clean

all: tables rtl decks

include mk/tables.mk
include mk/rtl.mk

# SETUP
$(SETUP_STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@mkdir -p $(@D)
	touch $@

setup: $(SETUP_STAMP)

# GENERATED DECKS
# The macro decks are committed; a test fails when they differ from what the generator writes.
decks: benches/macro.sp benches/macro_late.sp

benches/macro.sp benches/macro_late.sp &: nanoprint/macro.py
	$(PYTHON) -m nanoprint.macro decks

sizing: setup tables
	$(PYTHON) -m nanoprint.sizing

test: setup all
	$(PYTHON) -m pytest -q tests

# ONE DIE
# Sample 1 of the macro bench at tt is the die with seed 1.
response: setup all
	$(SIGNOFF) sim $(CONFIG) macro --corner tt
	@grep -h -E "^(trim_code|sat|response bits)" build/signoff/nanoprint.sim.macro/spec/macro/tt_sample_1/post.log

# WHAT CI RUNS
check: test
	$(SIGNOFF) run $(CONFIG); status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean: tables-clean rtl-clean
	rm -rf build
