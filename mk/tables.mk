PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
TABLES_DIR ?= build/tables
TABLES_JOBS ?= 3

TABLES_SOURCES := $(wildcard tables/*.py) mk/tables.mk
TABLES_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: tables tables-clean

tables: $(TABLES_DIR)/vth.csv

# One recipe writes every table and runs its own pool of ngspice processes,
# so the core limit holds under make -j.
$(TABLES_DIR)/vth.csv: $(TABLES_SOURCES) | $(SETUP_STAMP)
	PDK_ROOT=$(PDK_ROOT) PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m tables.generate --out $(TABLES_DIR) --jobs $(TABLES_JOBS)

tables-clean:
	rm -rf $(TABLES_DIR)

# Leave the default goal of an including makefile untouched
ifneq ($(firstword $(MAKEFILE_LIST)),mk/tables.mk)
.DEFAULT_GOAL := $(TABLES_SAVED_GOAL)
endif
