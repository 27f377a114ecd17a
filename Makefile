# ==============================================================================
# Makefile   Build, simulate and sign off hasquad
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test check signoff sim cases clean

all: build

include mk/engine.mk
include mk/layout.mk
include mk/mismatch.mk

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

clean:
	rm -rf build
