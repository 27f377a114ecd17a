# ==============================================================================
# Makefile   Build, simulate and sign off hasquad
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test check signoff sim cases clean

all: build

include mk/engine.mk
include mk/layout.mk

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

signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "==== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "==== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf build
