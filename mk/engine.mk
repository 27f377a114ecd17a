# ==============================================================================
# engine.mk   Build and test rules of the calibration engine
# ==============================================================================

PYTHON     ?= python3
ENGINE_RTL := rtl/hq_cal.sv rtl/hq_cal_cosim.sv

.PHONY: engine-build engine-test flow

# ------------------------------------------------------------------------------
# d_cosim image
# ------------------------------------------------------------------------------

engine-build: build/hq_cal_cosim.vvp

build/hq_cal_cosim.vvp: $(ENGINE_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s hq_cal_cosim -o $@ $(ENGINE_RTL)

# ------------------------------------------------------------------------------
# Testbench and flow
# ------------------------------------------------------------------------------

engine-test: rtl/hq_cal.sv tests/engine/tb_hq_cal.sv flow/figures.py
	benches/engine.sh
	$(PYTHON) -m unittest tests/engine/test_flow_figures.py

flow: rtl/hq_cal.sv flow/config.mk flow/constraint.sdc
	benches/flow.sh
