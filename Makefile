# =============================================================================
#  Makefile                     readout channel build, tests and sign-off
# =============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac idle noise sweep sine trim loop_main loop_nulling loop_autozero \
           loop_stage2 loop_dacref startup
PYTHON  ?= python3

.PHONY: all test signoff pending check typical hold_starts clean
.DELETE_ON_ERROR:

all: build/trim_sar.vvp cells/pedestal_dac.spice benches/nulling_clock.inc

cells/pedestal_dac.spice: cells/make_pedestal_dac.py
	$(PYTHON) cells/make_pedestal_dac.py $@

benches/nulling_clock.inc: benches/make_clock.py
	$(PYTHON) benches/make_clock.py $@

build/trim_sar.vvp: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

test:
	$(PYTHON) -m pytest tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: all test signoff pending

# every bench once at the typical corner, figures printed
typical: all
	@for bench in $(BENCHES); do \
	  signoff sim signoff/readout.toml $$bench --corner typical || exit 1; \
	done

# ----------------------------------------------------------------------------
#  Runs from disturbed holds
# ----------------------------------------------------------------------------
# Idle, and trim at +18 mV, at typical and slow from each hold start of
# benches/hold_start.inc.  Run with -j2 for two simulations at once.  A run
# that misses a row still leaves its log, and model/hold_table.py fails on a
# log that holds neither the figures nor a failure message.
HOLD_RUNS    := $(foreach bench,idle trim,$(foreach corner,typical slow,\
                $(foreach start,normal zero supply split,$(bench)_$(corner)_$(start))))
HOLD_LOGS    := $(HOLD_RUNS:%=build/hold_starts/%.log)
START_normal :=
START_zero   := --at hold_start=1
START_supply := --at hold_start=2
START_split  := --at hold_start=3
AT_idle      :=
AT_trim      := --at pedestal_mv=18

hold_starts: doc/hold_starts.rst

doc/hold_starts.rst: $(HOLD_LOGS) model/hold_table.py
	$(PYTHON) -m model.hold_table build/hold_starts $@ \
	  --command "make -j2 hold_starts" --commit "$$(git describe --always --dirty)"

part = $(word $(1),$(subst _, ,$*))

build/hold_starts/%.log: | all
	rm -rf build/hold_starts/$*
	mkdir -p build/hold_starts
	-signoff sim signoff/readout.toml $(call part,1) --corner $(call part,2) \
	  --samples 0 -j 1 $(AT_$(call part,1)) $(START_$(call part,3)) \
	  --out build/hold_starts/$* > build/hold_starts/$*.summary 2>&1
	cat build/hold_starts/$*/spec/$(call part,1)/*/run.log > $@

clean:
	rm -rf build
