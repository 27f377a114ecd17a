# ==============================================================================
# model.mk   Fourth harmonic against output frequency from the model
# ==============================================================================
#
# Outside CI: neither make check nor .ci/run reaches this target.

.PHONY: sweep

SWEEP_OUT     := build/model-sweep
SWEEP_CORNERS := tt ss_cold ff_hot ss_hot ss_cold_bcs

# ------------------------------------------------------------------------------
# Block runs and sweep
# ------------------------------------------------------------------------------
# Each corner's block runs go through the model bench, one corner after the
# other, so that one ngspice runs at a time. The model then reads the
# parameters that each run left in its folder and prints p4 from 84 to
# 108 GHz at the code that a search for the swing target ends on. A failed
# corner, or a frequency that no usable code reaches, stops nothing: every
# log and row is printed, then make fails.

sweep: layout
	@mkdir -p $(SWEEP_OUT); \
	status=0; \
	folders=""; \
	for corner in $(SWEEP_CORNERS); do \
	    echo "==== $$corner: signoff sim signoff/hasquad.toml model --corner $$corner"; \
	    start=$$(date +%s); \
	    signoff sim signoff/hasquad.toml model --corner $$corner \
	        --out $(SWEEP_OUT)/$$corner > $(SWEEP_OUT)/$$corner.log 2>&1; \
	    code=$$?; \
	    test $$code = 0 || status=1; \
	    cat $(SWEEP_OUT)/$$corner.log; \
	    echo "$$corner: exit $$code after $$(( $$(date +%s) - start )) s"; \
	    folders="$$folders $(SWEEP_OUT)/$$corner/spec/model/$$corner"; \
	done; \
	$(PYTHON) benches/model.py sweep $$folders || status=1; \
	exit $$status
