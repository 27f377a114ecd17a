# ==============================================================================
# fourth.mk   Curve table of the fourth bench's frequency plan
# ==============================================================================
#
# Outside CI: neither make check nor .ci/run reaches this target.

.PHONY: fourth-plan

PLAN_OUT   := build/fourth-plan
PLAN_TABLE := benches/fourth_curves.json

# ------------------------------------------------------------------------------
# Curves at the nominal code
# ------------------------------------------------------------------------------
# The bench's own frequency runs at tt, every band and bank at five vtune
# points, two ngspice at a time. The table reaches the bench only when every
# run has passed and the bench has read it back.

fourth-plan: layout
	signoff sim signoff/hasquad.toml fourth_plan --corner tt --out $(PLAN_OUT)
	cp $(PLAN_OUT)/spec/fourth_plan/tt/fourth_curves.json $(PLAN_TABLE)
