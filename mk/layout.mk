# ==============================================================================
# layout.mk   Layout of the drawn oscillator core
# ==============================================================================

PYTHON_EXE   ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: layout

layout: build/gds/hq_core.gds build/pex/hq_core.spice

build/gds/hq_core.gds: layout/hq_core.py
	klayout -zz -r layout/hq_core.py

# The core as signoff extracts it (Magic, capacitance only), then with its MOS
# fingers merged back into multi-finger devices; both configurations simulate
# the merged netlist.
build/extracted/hq_core.spice: build/gds/hq_core.gds cells/hq_core.spice signoff/hq_core.toml
	signoff extract signoff/hq_core.toml -D pex= hq_core

build/pex/hq_core.spice: build/extracted/hq_core.spice layout/fingers.py
	$(PYTHON_EXE) layout/fingers.py $< $@

doc/hq_core_layout.png: build/gds/hq_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/gds/hq_core.gds $@
