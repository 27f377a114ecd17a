# ==============================================================================
# mismatch.mk   Mismatch deck at the band-end settings
# ==============================================================================
#
# Outside CI: neither make check nor .ci/run reaches this target.

.PHONY: mismatch-ends

MISMATCH_OUT     := build/mismatch-ends
MISMATCH_JOBS    ?= 3
MISMATCH_FIGURES := h26_rejection_db p2_dbm p4_dbm p6_dbm iq_error_deg f_ghz

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# Calibrated by the fourth bench at tt, schematic blocks with the drawn core

MISMATCH_ENDS    := f84 f108
MISMATCH_AT_f84  := band=0 bank2=1 bank1=1 bank0=0 vtune_v=0.4605 code4=1 code3=0 code2=1 code1=0 code0=0
MISMATCH_AT_f108 := band=1 bank2=0 bank1=0 bank0=1 vtune_v=0.4742 code4=1 code3=0 code2=0 code1=0 code0=0

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# The spurs row sets the samples and their seeds, so each setting runs the ten
# samples of the signed-off bench. The settings run one after the other, so
# that no more than MISMATCH_JOBS ngspice processes run at once. A failed
# setting stops nothing: its log and samples are printed, then make fails.

mismatch-ends: layout
	@mkdir -p $(MISMATCH_OUT); \
	status=0; \
	for end in $(MISMATCH_ENDS); do \
	    case $$end in \
	        f84)  at="$(MISMATCH_AT_f84)" ;; \
	        f108) at="$(MISMATCH_AT_f108)" ;; \
	    esac; \
	    args=""; \
	    for one in $$at; do args="$$args --at $$one"; done; \
	    echo "==== $$end: signoff sim signoff/hasquad.toml mismatch --corner tt$$args"; \
	    start=$$(date +%s); \
	    signoff sim signoff/hasquad.toml mismatch --corner tt -j $(MISMATCH_JOBS) \
	        --out $(MISMATCH_OUT)/$$end $$args > $(MISMATCH_OUT)/$$end.log 2>&1; \
	    code=$$?; \
	    echo "$$code" > $(MISMATCH_OUT)/$$end.status; \
	    test $$code = 0 || status=1; \
	    cat $(MISMATCH_OUT)/$$end.log; \
	    echo "$$end: exit $$code after $$(( $$(date +%s) - start )) s"; \
	    printf '%-7s' sample; \
	    for name in $(MISMATCH_FIGURES); do printf ' %16s' $$name; done; \
	    echo; \
	    for run in $(MISMATCH_OUT)/$$end/spec/mismatch/*_sample_*; do \
	        test -d "$$run" || continue; \
	        printf '%-7s' $${run##*_sample_}; \
	        for name in $(MISMATCH_FIGURES); do \
	            value=$$(sed -n "s/^$$name = //p" $$run/post.log 2>/dev/null); \
	            printf ' %16s' "$${value:-none}"; \
	        done; \
	        echo; \
	    done | sort -n; \
	done; \
	exit $$status
