# ----------------------------------------------------------------------------
# review.mk  review runs outside CI: noise budget and crossings
# ----------------------------------------------------------------------------
REVIEW           := signoff/review/rctune.toml
REVIEW_OUT       := build/review
CROSS_OUT        := $(REVIEW_OUT)/crossings
CROSS_BENCHES    := loop iref bias
CROSS_CORNERS    := fast_hot_lowv fast_cold slow_lowrc fast_highrc
HEADROOM_CORNERS := slow_cold fast_cold

CROSS_RUNS := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),$(bench).$(corner)))
CROSS_RUNS += $(foreach corner,$(HEADROOM_CORNERS),headroom.$(corner))
CROSS_LOGS := $(CROSS_RUNS:%=$(CROSS_OUT)/%.log)

.PHONY: noise-budget crossings

# ---------------------------------------------------------------- noise budget
# The word is the one that the whole run calibrates to at slow_hot.
NOISE_WORD := 19

noise-budget: netlists
	signoff sim $(REVIEW) noise_budget --corner slow_hot --at word=$(NOISE_WORD) -j 1 --out $(REVIEW_OUT)/noise_budget
	$(PYTHON) benches/noise_budget.py --rst $(REVIEW_OUT)/noise_budget/spec/noise_budget/slow_hot_word_$(NOISE_WORD).0

# ---------------------------------------------------------------- crossings
# Each run gets its own --out folder, because signoff refuses a second run in
# a folder that is in use, so `make -j2 crossings` may run any two at once.
# A failed run is recorded with its exit status and does not stop the others,
# because the document lists failures too.
crossings: $(CROSS_LOGS)
	$(PYTHON) benches/crossings.py $(CROSS_OUT) doc/crossings.rst

$(CROSS_OUT)/%.log: netlists
	@mkdir -p $(@D)
	@echo "signoff sim $(REVIEW) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) -j 1 --out $(CROSS_OUT)/$*" | tee $@
	@signoff sim $(REVIEW) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) -j 1 \
	  --out $(CROSS_OUT)/$* >> $@ 2>&1; echo "exit status $$?" >> $@
	@tail -n 2 $@

# ---------------------------------------------------------------- calib review runs
# A capacitor on VINT, a RECAL after the first calibration and a master held
# powered, each at tt, and the whole calibration at fast_cold, where RC is
# lowest. Each run takes 10 to 20 minutes of one core.
REVIEW_CALIB := tt_vint20f,tt_recal,tt_powered,fast_cold

.PHONY: review-calib
review-calib: all
	signoff sim $(REVIEW) calib --corner $(REVIEW_CALIB) --samples 0 -j 4 --out $(REVIEW_OUT)/calib

# ---------------------------------------------------------------- core crossings
# The drawn core's own bench at the crossing corners, on its extraction.
CROSS_CORE := fast_hot_lowv,fast_cold,slow_lowrc,fast_highrc

.PHONY: crossings-core
crossings-core: layout
	signoff sim signoff/review/rct_tunecore.toml core --corner $(CROSS_CORE) -j 4 \
	  --out $(REVIEW_OUT)/crossings-core

# ---------------------------------------------------------------- cutoff before calibration
# The slave alone at code 32, at every corner and in the fixed-seed mismatch samples.
SPREAD_OUT := $(REVIEW_OUT)/spread_code32

.PHONY: spread-code32

spread-code32: netlists
	signoff sim $(REVIEW) slave_code32 --corner tt,slow_cold,slow_hot,fast_hot,fast_cold -j 4 --out $(SPREAD_OUT)/corners
	signoff sim $(REVIEW) slave_code32 --corner tt --samples 5 -j 4 --out $(SPREAD_OUT)/mismatch

# ---------------------------------------------------------------- input common-mode window
# The linearity bench at slow_cold with the driver's common mode 50 mV below
# VCM, at VCM and 50 mV above.
CM_OUT := $(REVIEW_OUT)/cm_window

.PHONY: cm-window
cm-window: netlists
	signoff sim signoff/rctune.toml linearity --corner slow_cold --samples 0 \
	  --at cm_offset=-0.05,0,0.05 -j 3 --out $(CM_OUT)

# ---------------------------------------------------------------- second mismatch draw
# Seed 7 draws other samples than CI's: 30 of the comparator deck at tt and
# 10 whole calibrations at slow_cold beside the corner's own (about 110 CPU
# minutes).
MISMATCH_OUT  := $(REVIEW_OUT)/mismatch
MISMATCH_SEED := 7

.PHONY: mismatch-comparator mismatch-calib
mismatch-comparator: netlists
	signoff sim $(REVIEW) comparator --corner tt --samples 30 --seed $(MISMATCH_SEED) -j 6 \
	  --out $(MISMATCH_OUT)/comparator

mismatch-calib: all
	signoff sim signoff/rctune.toml calib --corner slow_cold --samples 10 --seed $(MISMATCH_SEED) -j 11 \
	  --out $(MISMATCH_OUT)/calib_slow_cold
