# ==============================================================================
# layout.mk   Layout of the drawn oscillator core
# ==============================================================================

PYTHON_EXE   ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: layout

layout: build/gds/hq_core.gds build/lvs/hq_core.spice

build/gds/hq_core.gds: layout/hq_core.py
	klayout -zz -r layout/hq_core.py

# The wire loads stand in for parasitics that extraction now supplies, so the
# netlist that the layout is matched against leaves them out.
build/lvs/hq_core.spice: cells/hq_core.spice
	mkdir -p $(@D)
	sed '/^X[^ ]* .* cparasitic /d' $< > $@

doc/hq_core_layout.png: build/gds/hq_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/gds/hq_core.gds $@
