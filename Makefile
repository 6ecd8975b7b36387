# =============================================================================
#  Makefile                     readout channel build, tests and sign-off
# =============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac idle noise sweep sine trim loop_main loop_nulling loop_autozero \
           loop_stage2 loop_dacref startup model
PYTHON     ?= python3
PYTHON_EXE ?= python3
PDK_ROOT   ?= /opt/pdk
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# corner crossings, outside CI, longest benches first
CROSSINGS        := signoff/crossings/readout.toml
CROSSING_BENCHES := trim idle loop_main loop_nulling loop_autozero loop_stage2 \
                    loop_dacref startup
CROSSING_RUNS    := build/crossings
CROSSING_TABLE   := doc/crossings.rst
TRIM_PEDESTAL_MV := 5
CROSSING_JOBS    ?= 3

.PHONY: all layout picture results plots test signoff pending check typical logic flow crossings crossings-table hold_starts trim_offsets correction_terms linearity trim-sweep clean
.DELETE_ON_ERROR:


all: build/trim_sar.vvp cells/pedestal_dac.spice benches/nulling_clock.inc layout \
     build/readout_offset.spice

layout: build/layout/nulling_amp.gds

# Magic writes its generated cells beside the GDS, so it runs in build/layout.
build/layout/nulling_amp.gds: layout/nulling_amp.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/nulling_amp.tcl > magic.log 2>&1 \
	  || { cat magic.log; exit 1; }
	test -s $@

# datasheet table, README results and plots from a finished signoff run
# (plots need matplotlib from doc/requirements-plots.txt)
RUN      ?= build/signoff/readout
RUN_NAME ?= CI run of $(shell git describe --always)
results:
	$(PYTHON) -m model.characteristics signoff/readout.toml $(RUN) doc/characteristics.rst \
	  "$(RUN_NAME)" README.md
	$(PYTHON) -m model.noise_table $(RUN) doc/noise_estimate.rst "$(RUN_NAME)"

plots:
	$(PYTHON) doc/plot_datasheet.py $(RUN) doc "$(RUN_NAME)"
	$(PYTHON) doc/plot_sweep.py $(RUN)/spec/sweep/slow doc/gain_deviation.png \
	  "$(RUN_NAME), sweep at slow"

# layout picture for the documents, committed with its generator
picture: doc/nulling_amp_layout.png

doc/nulling_amp_layout.png: layout/draw_picture.py build/layout/nulling_amp.gds
	$(PYTHON_EXE) layout/draw_picture.py build/layout/nulling_amp.gds $@

cells/pedestal_dac.spice: cells/make_pedestal_dac.py
	$(PYTHON) cells/make_pedestal_dac.py $@

benches/nulling_clock.inc: benches/make_clock.py
	$(PYTHON) benches/make_clock.py $@

# bench copy of the top level for benches/trim_offset.sp
build/readout_offset.spice: cells/readout.spice benches/make_offset_top.py
	$(PYTHON) benches/make_offset_top.py cells/readout.spice $@

build/trim_sar.vvp: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

test:
	$(PYTHON) -m pytest tests

# trim logic by hand: Icarus bench and reset test, then the OpenROAD flow
# (runs in build/logic and build/flow)
logic:
	tb/run.sh

flow:
	flow/run.sh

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

# each shortest bench at every crossing, CROSSING_JOBS runs at once, one thread each
crossings: all
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	git describe --always --dirty > $(CROSSING_RUNS)/commit
	date +%s > $(CROSSING_RUNS)/start
	echo $(CROSSING_JOBS) > $(CROSSING_RUNS)/parallel
	$(PYTHON) doc/make_crossings.py jobs $(CROSSINGS) $(CROSSING_BENCHES) \
	  > $(CROSSING_RUNS)/jobs
	xargs -P $(CROSSING_JOBS) -L 1 sh -c ' \
	  corner=$$0 bench=$$1 folder=$(CROSSING_RUNS)/$$0; \
	  at=; [ $$bench = trim ] && at="--at pedestal_mv=$(TRIM_PEDESTAL_MV)"; \
	  [ $$bench = loop_nulling ] && at="--at vos_mv=0"; \
	  mkdir -p $$folder; echo "== $$bench at $$corner"; \
	  signoff sim $(CROSSINGS) $$bench --corner $$corner -j 1 --samples 0 $$at \
	    --out $$folder/$$bench > $$folder/$$bench.out 2>&1; \
	  echo $$? > $$folder/$$bench.rc' < $(CROSSING_RUNS)/jobs
	echo $$(( $$(date +%s) - $$(cat $(CROSSING_RUNS)/start) )) > $(CROSSING_RUNS)/seconds
	$(MAKE) crossings-table

# the table alone, from the runs already under build/crossings
crossings-table:
	$(PYTHON) doc/make_crossings.py table $(CROSSINGS) $(CROSSING_RUNS) \
	  $(CROSSING_TABLE) $(CROSSING_BENCHES)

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

# ----------------------------------------------------------------------------
#  Trim searches on a null with offset
# ----------------------------------------------------------------------------
# The CI's trim deck at typical and +5 mV in the ten fixed-seed mismatch
# samples, and the trim deck with a main-amplifier offset inserted (+-15 mV
# at every corner, +-2 mV at typical), all at +5 mV.  signoff runs the
# samples in one call, so with -j2 they take SAMPLE_JOBS simulations and the
# offset runs one more.
OFFSET_CONFIG := signoff/offsets/readout.toml
OFFSET_RUNS   := build/trim_offsets
OFFSET_CASES  := typical_p15 typical_m15 slow_p15 slow_m15 fast_p15 fast_m15 \
                 typical_p2 typical_m2
OFFSET_LOGS   := $(OFFSET_CASES:%=$(OFFSET_RUNS)/offset_%.log)
SAMPLES       := 10
SAMPLE_JOBS   ?= 2
OFFSET_PEDESTAL_MV := 5

trim_offsets: doc/trim_offsets.rst

doc/trim_offsets.rst: $(OFFSET_RUNS)/samples.done $(OFFSET_LOGS) model/trim_offset_table.py
	$(PYTHON) -m model.trim_offset_table $(OFFSET_RUNS) $@ --samples $(SAMPLES) \
	  --command "make -j2 trim_offsets"

# A sample whose run left no log stops the table.
$(OFFSET_RUNS)/samples.done: | all
	rm -rf $(OFFSET_RUNS)/samples $(OFFSET_RUNS)/sample_*.log
	mkdir -p $(OFFSET_RUNS)
	git describe --always --dirty > $(OFFSET_RUNS)/samples.commit
	-signoff sim $(OFFSET_CONFIG) trim_mismatch --corner typical --samples $(SAMPLES) \
	  -j $(SAMPLE_JOBS) --at pedestal_mv=$(OFFSET_PEDESTAL_MV) \
	  --out $(OFFSET_RUNS)/samples > $(OFFSET_RUNS)/samples.summary 2>&1
	for sample in $$(seq $(SAMPLES)); do \
	  log=$$(ls $(OFFSET_RUNS)/samples/spec/trim_mismatch/*_sample_$$sample/run.log 2>/dev/null); \
	  [ -n "$$log" ] && cp $$log $(OFFSET_RUNS)/sample_$$sample.log; \
	done; true
	touch $@

offset_mv = $(subst m,-,$(subst p,,$(call part,2)))

$(OFFSET_RUNS)/offset_%.log: | all
	rm -rf $(OFFSET_RUNS)/offset_$*
	mkdir -p $(OFFSET_RUNS)
	git describe --always --dirty > $(OFFSET_RUNS)/offset_$*.commit
	-signoff sim $(OFFSET_CONFIG) trim_offset --corner $(call part,1) --samples 0 -j 1 \
	  --at pedestal_mv=$(OFFSET_PEDESTAL_MV) --at vos_mv=$(offset_mv) \
	  --out $(OFFSET_RUNS)/offset_$* > $(OFFSET_RUNS)/offset_$*.summary 2>&1
	cat $(OFFSET_RUNS)/offset_$*/spec/trim_offset/*/run.log > $@

# ----------------------------------------------------------------------------
#  Clocked against frozen correction
# ----------------------------------------------------------------------------
# The correction bench (clocked) and loop_nulling (frozen phi2) at the same
# inserted main-amplifier offsets.  The runs go through a sub-make at -j3,
# so at most three simulations run at once whatever -j is given here.  A run
# that fails still leaves a log, and the page lists it as failed.
TERM_RUNS  := build/correction_terms
TERM_CASES := typical_m15 typical_m10 typical_m5 typical_0 typical_p5 typical_p10 \
              typical_p15 slow_m15 slow_p15 fast_m15 fast_p15
TERM_LOGS  := $(foreach kind,clocked frozen,$(TERM_CASES:%=$(TERM_RUNS)/$(kind)_%.log))
TERM_BENCH_clocked := correction
TERM_BENCH_frozen  := loop_nulling

correction_terms: all
	$(MAKE) -j3 doc/correction_terms.rst

doc/correction_terms.rst: $(TERM_LOGS) model/correction_terms.py
	$(PYTHON) -m model.correction_terms $(TERM_RUNS) $@ --command "make correction_terms"

term_bench = $(TERM_BENCH_$(call part,1))
term_mv    = $(subst m,-,$(subst p,,$(call part,3)))

$(TERM_RUNS)/%.log: | all
	rm -rf $(TERM_RUNS)/$*
	mkdir -p $(TERM_RUNS)
	git describe --always --dirty > $(TERM_RUNS)/$*.commit
	-signoff sim signoff/readout.toml $(term_bench) --corner $(call part,2) -j 1 \
	  --at vos_mv=$(term_mv) --out $(TERM_RUNS)/$* > $(TERM_RUNS)/$*.summary 2>&1
	cat $(TERM_RUNS)/$*/spec/$(term_bench)/*/run.log > $@ 2>/dev/null \
	  || echo "signoff left no run log" > $@

# ----------------------------------------------------------------------------
#  Model records
# ----------------------------------------------------------------------------
# Each corner runs once, one at a time.  A corner that fails still leaves its
# log, and the table says so.
RECORDS       := signoff/records/readout.toml
RECORD_RUNS   := build/records
RECORD_COMMIT  = $(shell git describe --always --dirty)

record_runs = mkdir -p $(RECORD_RUNS); \
	for corner in typical slow fast; do \
	  rm -rf $(RECORD_RUNS)/$(1)_$$corner; \
	  echo "== $(1) at $$corner"; \
	  signoff sim $(RECORDS) $(1) --corner $$corner -j 1 --out $(RECORD_RUNS)/$(1)_$$corner \
	    > $(RECORD_RUNS)/$(1)_$$corner.out 2>&1 || true; \
	done

# model gain deviation over +-1 V at each corner, against the slow sweep run
# of the last signoff run where there is one
linearity: all
	$(call record_runs,linearity)
	$(PYTHON) -m model.records linearity-table $(RECORD_RUNS) $(RUN)/spec/sweep/slow doc/linearity.rst \
	  "make linearity" "$(RECORD_COMMIT)"

# model trim residual at every DAC code at each corner
trim-sweep: all
	$(call record_runs,codes)
	$(PYTHON) -m model.records trim-table $(RECORD_RUNS) doc/trim_sweep.rst \
	  "make trim-sweep" "$(RECORD_COMMIT)"

clean:
	rm -rf build
