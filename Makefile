# ----------------------------------------------------------------------------
# Makefile: build, typical wake, tests and long records
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

.PHONY: all rtl wake test pytest signoff pending clean layout layout-png extracted datasheet datasheet-plots $(SIGNOFF_RUNS)

# typical wake
all: wake

rtl: build/rtl/bawosc_seq.vvp

build/rtl/bawosc_seq.vvp: rtl/bawosc_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

wake: rtl
	$(SIGNOFF) sim signoff/bawosc.toml wake --corner typ

# Tests that CI runs. pytest and the three sign-off runs go side by side,
# since the model bench's single-thread wake ends the longest run; each
# prints its whole output when it ends.
test: rtl extracted model
	@$(MAKE) --no-print-directory -j -Otarget pytest signoff
	@$(MAKE) --no-print-directory pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: rtl extracted model
	@echo "== signoff run signoff/$*.toml"
	$(SIGNOFF) run signoff/$*.toml -j $(JOBS) -v

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Layout of the core and bias
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3

layout: build/gds/bawosc_core.gds

build/gds/bawosc_core.gds: layout/bawosc_layout.py
	$(PYTHON_EXE) layout/bawosc_layout.py build/gds

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds doc/img

# Magic writes one MOS a finger, which slows a wake by more than half, so the
# top-level benches take merged copies of the extracted core and bias.
extracted: build/extracted/bawosc_core.merged.spice build/extracted/bawosc_bias.merged.spice

build/extracted/%.merged.spice: build/gds/bawosc_core.gds cells/%.spice scripts/merge_extracted.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_extracted.py build/extracted/$*.spice $@ --schematic cells/$*.spice

# ----------------------------------------------------------------------------
# Verilog-A models
# ----------------------------------------------------------------------------

.PHONY: model
model: build/model/bawosc_amp.osdi build/model/bawosc_det.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Sequencer testbench and reset test
# ----------------------------------------------------------------------------

build/rtl/seq_tb.vvp: rtl/bawosc_seq.sv verif/bawosc_seq_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/seq_reset.vvp: rtl/bawosc_seq.sv verif/bawosc_seq_reset.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

.PHONY: logic-bench logic-reset
logic-bench: build/rtl/seq_tb.vvp
	vvp -n $<

logic-reset: build/rtl/seq_reset.vvp
	vvp -n $<

# ----------------------------------------------------------------------------
# Long records and crossings, kept under doc/runs
# ----------------------------------------------------------------------------

RECORD := $(PYTHON) scripts/record.py

.PHONY: records record-lm record-r1 record-r4 record-r5 record-r8 record-r6 record-model-seeds
record-lm: rtl extracted
	$(RECORD) lm_select

record-r1: rtl extracted
	$(RECORD) r1_wakes

record-r4: rtl extracted
	$(RECORD) r4_dead_detector

record-r5: rtl extracted
	$(RECORD) r5_half_step

record-r8: rtl extracted
	$(RECORD) r8_seeds

records: rtl extracted
	$(RECORD) r1_wakes r4_dead_detector r5_half_step r8_seeds

# model against transistors at the three corners, before the model records
.PHONY: record-model-agreement
record-model-agreement: rtl extracted model
	$(RECORD) model_agreement

record-r6: rtl extracted
	$(PYTHON) scripts/cpu_time.py

# Model start-up over 1000 kT/C seeds at typ, after a fit of its own. Each
# wake is a single-thread ngspice run of about 25 s, and other runs share the
# cores, so MODEL_SEEDS_JOBS stays below nproc.
MODEL_SEEDS_JOBS ?= 5

record-model-seeds: rtl extracted model
	$(PYTHON) scripts/model_records.py -j $(MODEL_SEEDS_JOBS)

# The duty and pushing benches start from these seeds, so they are made
# again whenever an input listed in the table changes (tests/test_seeds.py
# fails until they are).
.PHONY: seeds
seeds: rtl extracted
	$(PYTHON) scripts/seeds.py

# Buffer swing at slow and at slow_bcs, each also under mismatch, with the supply
# current, start and loop rows, appended to doc/runs/buffer_swing.txt. CHANGE
# names the circuit change (make record-buffer-swing CHANGE="...").
.PHONY: record-buffer-swing
record-buffer-swing: rtl extracted
	@test -n "$(CHANGE)" || { echo "record-buffer-swing: CHANGE is empty"; exit 2; }
	$(PYTHON) scripts/buffer_swing.py "$(CHANGE)"

# Each block's and each buffer stage's supply current on the settled
# oscillator at the three corners, written to doc/runs/current_split.txt.
.PHONY: record-current-split
record-current-split: rtl extracted
	$(PYTHON) scripts/current_split.py

# shortest bench of each block at the crossings of the ranges
.PHONY: crossings
crossings:
	$(PYTHON) scripts/crossings.py -j 8

# ----------------------------------------------------------------------------
# Own layout rules on the drawn cells
# ----------------------------------------------------------------------------

.PHONY: layout-rules
layout-rules: layout
	$(PYTHON) scripts/layout_rules.py build/gds/bawosc_core.gds build/gds/bawosc_bias.gds

# ----------------------------------------------------------------------------
# Datasheet grid of supply and temperature at tt
# ----------------------------------------------------------------------------

# Each wake takes 15 to 25 CPU-min, so JOBS sets how many run at once
# (make datasheet JOBS=3). DATASHEET_BENCHES reruns only some benches and
# keeps the record's other runs (DATASHEET_BENCHES=model_wake).
DATASHEET_BENCHES ?= wake,supply,model_wake

datasheet: rtl extracted
	$(PYTHON) scripts/datasheet.py -j $(JOBS) --benches $(DATASHEET_BENCHES)

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py doc/runs/datasheet.txt doc/img
