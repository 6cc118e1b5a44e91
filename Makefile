# ----------------------------------------------------------------------------
# Makefile  rctune netlists, cosim library, benches and checks
# ----------------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists layout calib check pytest signoff bench-time clean plots

all: netlists cosim layout

# ---------------------------------------------------------------- xschem netlists
# xschem exits 1 with no netlist where HOME has no .xschem folder, so the
# folder is made first. The fresh netlist is checked as well as the status.
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -qi '^\.subckt $*' $@ && grep -qi '^\.ends' $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ---------------------------------------------------------------- layout
# KLayout finds the kit's PCells through KLAYOUT_PATH.
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/rct_tunecore.gds

build/layout/%.gds: layout/%.py build/netlist/%.spice
	@mkdir -p $(@D)
	@rm -f $@
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $<
	@test -s $@ || { echo "$< wrote no $@"; exit 1; }

# ---------------------------------------------------------------- logic
include rtl/rtl.mk
include flow/flow.mk

# ---------------------------------------------------------------- review runs outside CI
include benches/review.mk

# ---------------------------------------------------------------- main job
calib: all
	signoff sim signoff/rctune.toml calib --corner tt --samples 0

# ---------------------------------------------------------------- tests
check: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, each to a log of its own that is printed
# when both have ended, so that their lines do not interleave. rctune gets
# sixteen slots, so that its nine calib runs and the model bench start
# together. With eight, the model bench waited for the calib runs and then
# ran alone at the end (rctune design notes, section 17).
RCTUNE_JOBS := 16

signoff: all
	@cat signoff/pending
	@mkdir -p build
	@status=0; pids=""; for config in $(CONFIGS); do \
	  jobs=""; [ "$$(basename $$config .toml)" = rctune ] && jobs="-j $(RCTUNE_JOBS)"; \
	  signoff run $$jobs $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# ---------------------------------------------------------------- run times
# A benchmark, not a test: the CPU time of one calib run and one model bench
# run at tt, one thread each, as bash's time reports it for signoff and its
# simulators together.
BENCH_TIME := build/bench-time

bench-time: all
	@rm -rf $(BENCH_TIME)
	@for bench in calib model; do \
	  bash -c "TIMEFORMAT='$$bench at tt: %U s user, %S s sys, %R s wall'; \
	    time signoff sim signoff/rctune.toml $$bench --corner tt --samples 0 -j 1 \
	      --out $(BENCH_TIME)/$$bench > $(BENCH_TIME).$$bench.log 2>&1" || exit 1; \
	done

clean:
	rm -rf build

# ---------------------------------------------------------------- datasheet plots
# Drawn from the folder that `make calib` leaves, or from the calib folder of
# a whole sign-off run (CALIB_RUN=build/signoff/rctune/spec/calib). `make calib`
# runs tt alone, so the corners plot is skipped with a message unless every
# corner is there.
CALIB_RUN    := build/signoff/rctune.sim.calib/spec/calib
PLOT_CORNERS := tt slow_cold slow_hot fast_hot

plots:
	test -f $(CALIB_RUN)/tt/calib_ac.txt || { echo "no calib run at tt in $(CALIB_RUN)"; exit 1; }
	$(PYTHON) doc/plot_response.py $(CALIB_RUN)/tt doc/response_tt.png
	$(PYTHON) doc/plot_calibration.py $(CALIB_RUN)/tt doc/calibration_tt.png
	@if ls $(PLOT_CORNERS:%=$(CALIB_RUN)/%/calib_ac.txt) >/dev/null 2>&1; then \
	  echo "$(PYTHON) doc/plot_corners.py $(CALIB_RUN) doc/response_corners.png"; \
	  $(PYTHON) doc/plot_corners.py $(CALIB_RUN) doc/response_corners.png; \
	else \
	  echo "doc/response_corners.png kept: $(CALIB_RUN) lacks one of $(PLOT_CORNERS)"; \
	fi
