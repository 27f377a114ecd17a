# ==============================================================================
# Makefile   Build, simulate and sign off hasquad
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test check signoff sim sweep cases clean datasheet

all: build

include mk/engine.mk
include mk/fourth.mk
include mk/layout.mk
include mk/mismatch.mk
include mk/model.mk

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: engine-build layout

cases:
	$(PYTHON) tests/cases/make_cases.py

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

sim: build
	signoff sim signoff/hasquad.toml whole --corner tt

# ------------------------------------------------------------------------------
# Test command
# ------------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is
# printed whole when both have ended.
signoff: build
	@mkdir -p build/ci; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/ci/$$name.log 2>&1; \
	      echo $$? > build/ci/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "==== signoff run $$config"; \
	    cat build/ci/$$name.log; \
	    test "$$(cat build/ci/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "==== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Fills the generated tables of the datasheet and the README, and draws the
# plots, from the last signoff run in build/signoff. RUN names that run.

RUN ?= the last signoff run in build/signoff

datasheet:
	$(PYTHON) analysis/tables.py build/signoff/hasquad/spec/values.csv --source "$(RUN)" \
	    --pending signoff/pending --into doc/datasheet.md
	$(PYTHON) analysis/tables.py build/signoff/hasquad/spec/values.csv --source "$(RUN)" \
	    --into README.md
	$(PYTHON) analysis/tables.py build/signoff/hq_core/spec/values.csv --source "$(RUN)" \
	    --limits signoff/hq_core.limits.toml --limits signoff/hq_core.toml \
	    --block "core table" --into README.md
	$(PYTHON) analysis/plots.py build/signoff/hasquad/spec doc/plots

clean:
	rm -rf build
