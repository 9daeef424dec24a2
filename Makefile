SHELL := /bin/bash
export PDK := ihp-sg13g2

BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,$(BUILD)/cells/%.spice,$(SCHEMATICS))
CORNER ?= tt

.PHONY: all netlists cosim venv test test-python test-rtl signoff lock loop-full plots datasheet clean swapped-case

all: netlists cosim osdi layout

# NETLISTS
netlists: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# LAYOUT
# The prescaler from the kit's PCells, through KLayout's Python module.
PYTHON_EXE ?= python3

.PHONY: layout
layout: $(BUILD)/layout/prescaler.gds $(BUILD)/layout/prescaler_extracted.spice

$(BUILD)/layout/prescaler.gds: layout/prescaler.py
	@mkdir -p $(@D)
	PDK_ROOT=$${PDK_ROOT:-/opt/pdk} $(PYTHON_EXE) layout/prescaler.py $@

# Magic keeps every finger as its own device, which runs each deck about ten
# times slower, so the benches simulate the extraction with its parallel
# fingers merged. signoff matches it against the schematic again.
$(BUILD)/layout/prescaler_extracted.spice: $(BUILD)/layout/prescaler.gds layout/merge_fingers.py $(BUILD)/cells/prescaler.spice
	signoff extract layout/magic.toml prescaler
	python3 layout/merge_fingers.py $(BUILD)/extracted/prescaler.spice $@

# VERILOG-A FOR THE MODEL
VERILOG_A := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,$(BUILD)/osdi/%.osdi,$(VERILOG_A))

.PHONY: osdi
osdi: $(OSDI)

$(BUILD)/osdi/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }

# LOGIC FOR D_COSIM
cosim: $(BUILD)/cosim/dsm3_cosim.so $(BUILD)/cosim/ratio_steps_cosim.so $(BUILD)/cosim/logic_cosim.so

$(BUILD)/cosim/dsm3_cosim.so: model/dsm3_cosim.sv rtl/dsm3.sv
	@mkdir -p $(@D)
	@# vlnggen names the library after the first file ending in .v
	ln -sf $(abspath model/dsm3_cosim.sv) $(@D)/dsm3_cosim.v
	cd $(@D) && ngspice vlnggen -- -Wno-fatal dsm3_cosim.v $(abspath rtl/dsm3.sv) --top-module dsm3_cosim >vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(@D)/vlnggen.log; exit 1; }

$(BUILD)/cosim/ratio_steps_cosim.so: model/ratio_steps_cosim.sv
	@mkdir -p $(@D)
	ln -sf $(abspath $<) $(@D)/ratio_steps_cosim.v
	cd $(@D) && ngspice vlnggen -- -Wno-fatal ratio_steps_cosim.v --top-module ratio_steps_cosim >ratio_steps.log 2>&1
	@test -f $@ || { tail -20 $(@D)/ratio_steps.log; exit 1; }

RTL := rtl/dsm3.sv rtl/regs.sv rtl/monitor.sv rtl/band_search.sv rtl/icp_trim.sv rtl/lock_detect.sv \
	rtl/sequencer.sv rtl/synth_logic.sv

$(BUILD)/cosim/logic_cosim.so: model/logic_cosim.sv $(RTL)
	@mkdir -p $(@D)
	ln -sf $(abspath $<) $(@D)/logic_cosim.v
	cd $(@D) && ngspice vlnggen -- -Wno-fatal logic_cosim.v $(abspath $(RTL)) --top-module logic_cosim >logic_cosim.log 2>&1
	@test -f $@ || { tail -20 $(@D)/logic_cosim.log; exit 1; }

# PYTHON
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# TESTS
test: all test-python test-rtl

test-python: venv
	$(PYTHON) -m pytest -q tests

# The logic bench itself runs once, under `make signoff`, whose logic_bench and
# logic_reset rows read its failures and unknown outputs.
test-rtl:
	@mkdir -p $(BUILD)/tb
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module synth_logic $(RTL) >$(BUILD)/tb/lint.log 2>&1 \
		|| { cat $(BUILD)/tb/lint.log; exit 1; }

# SIGN-OFF
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, so the prescaler's short one, on one
# job, overlaps the synthesizer's long loop bench; each log is printed whole
# once it ends. The synthesizer's takes half the cores, because the loop,
# model, vco, prescaler and swallow benches start up to four ngspice runs of
# their own, and a machine loaded past its cores spends more CPU time on the
# same runs.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n > 1 ? n / 2 : 1 )))

signoff: all venv
	@mkdir -p $(BUILD)/logs; pids=; for config in $(CONFIGS); do \
	  log=$(BUILD)/logs/$$(basename $$config .toml).log; \
	  jobs=$(SIGNOFF_JOBS); case $$config in */prescaler.toml) jobs=1;; esac; \
	  signoff run $$config -j $$jobs >$$log 2>&1 & pids="$$pids $$!:$$log"; done; \
	status=0; for entry in $$pids; do wait $${entry%%:*} || status=1; cat $${entry#*:}; done; exit $$status

# TABLES OF RESULTS
# README.md's and doc/datasheet.md's tables, from the values.csv of the last
# `make signoff`.
datasheet: venv
	$(PYTHON) doc/results.py --run $(BUILD)/signoff

# PLOTS
# The oscillator's tuning curves at every corner, from the vco bench's runs
# in the last `make signoff`.
plots: venv
	for corner in tt ss ff; do \
	  $(PYTHON) benches/plot_tuning.py $(BUILD)/signoff/kakariki/spec/vco/$$corner/bands.csv \
	    doc/plots/tuning_$$corner.png $$corner || exit 1; done

# MAIN JOB
# The model's cold start at tt through calibration to lock, about 20 minutes
# with the block characterisation it needs.
lock: all venv
	signoff sim benches/lock.toml lock --corner tt --out $(BUILD)/lock
	cp $(BUILD)/lock/spec/lock/tt/lock_transient.png doc/plots/lock_transient_model_tt.png
	@grep -q '^locked = 1$$' $(BUILD)/lock/spec/lock/tt/command.log || { echo "the model did not lock"; exit 1; }

# CASES OF THE LOCK RULE
# The crossed-bits case comes from the behavioural loop on a copy of the
# project with the test patch applied; the product keeps no such option.
SWAPPED_CASE := tests/cases/lock_swapped_ratio_bits.csv

swapped-case: all venv
	copy=$$(mktemp -d) && git clone -q . $$copy/project && cd $$copy/project \
	  && patch -p1 < tests/faults/standin_swapped_ratio_bits.patch && ln -s $(abspath $(BUILD)) build \
	  && build/venv/bin/python model/standin_loop.py --folder $$copy/run --stop 8e-6 --case $$copy/case.csv \
	  && sed '1s#^\# generated by model/standin_loop.py --stop 8e-06:#\# generated by make swapped-case (model/standin_loop.py --stop 8e-06 on a copy with tests/faults/standin_swapped_ratio_bits.patch applied, s1 and s0 crossed between the modulator and the divider):#' \
	  $$copy/case.csv >$(CURDIR)/$(SWAPPED_CASE)
	@head -c 2 $(SWAPPED_CASE) | grep -q '^#' || { echo "no case written"; exit 1; }

# WHOLE TRANSISTOR LOOP
# Hours of CPU time a corner (make loop-full CORNER=ss LOOP_STOP=1.6e-6). The lock transient is
# copied to doc/plots whatever the result, and the target fails unless the
# run reports locked = 1.
LOOP_FULL := $(BUILD)/loop_full/$(CORNER)
LOOP_STOP ?= 2e-6
export LOOP_STOP

loop-full: all venv
	signoff sim benches/loop_full.toml loop_full --corner $(CORNER) --out $(LOOP_FULL)
	@log=$(LOOP_FULL)/spec/loop_full/$(CORNER)/command.log; \
	  test -f $$log || { echo "no log of the whole transistor loop"; exit 1; }; \
	  grep -E '^(full_|locked|band|vlock|kvco)' $$log; \
	  cp $(LOOP_FULL)/spec/loop_full/$(CORNER)/lock_transient.png doc/plots/lock_transient_$(CORNER).png; \
	  grep -q '^locked = 1$$' $$log || { echo "the whole transistor loop did not lock at $(CORNER)"; exit 1; }

# CROSSINGS
# Each block bench once at every crossing of benches/crossings.toml, outside
# CI, side by side on CROSSING_JOBS cores with one thread a run and the longest
# benches first. signoff sim empties its --out folder, so every run gets its
# own, and what it printed stays beside it in BENCH.txt. The commit and the
# state of cells/ go into state.txt first, because the cells may be edited
# meanwhile.
CROSSINGS := slow_cold fast_hot ss_passive ff_passive
# The model bench reads the loop's bandwidth and peaking after trim with lock
# at vtune 0.35, 0.6 and 0.85 V (design review, finding 4).
CROSSING_BENCHES := model vco pfdcp prescaler cp_enable pfd cp buffers swallow div32 vpreset bias
CROSSING_JOBS ?= $(shell nproc)

.PHONY: crossings
crossings: all venv
	@rm -rf $(BUILD)/crossings; mkdir -p $(BUILD)/crossings
	@{ git rev-parse HEAD; git diff --stat cells/; sha1sum cells/*.sch $(BUILD)/cells/*.spice; } >$(BUILD)/crossings/state.txt
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	  xargs -P $(CROSSING_JOBS) -L 1 sh -c 'out=$(BUILD)/crossings/$$1/$$0; mkdir -p $$out; \
	    signoff sim benches/crossings.toml $$0 --corner $$1 --out $$out -j 1 >$$out.txt 2>&1; \
	    echo "$$? $$0 $$1" >>$(BUILD)/crossings/status.txt; echo "$$(date -u +%H:%M:%S) $$0 at $$1 ended"'
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  out=$(BUILD)/crossings/$$corner/$$bench; code=$$(awk -v b=$$bench -v c=$$corner '$$2 == b && $$3 == c {print $$1}' $(BUILD)/crossings/status.txt); \
	  echo "$$bench at $$corner: exit $${code:-missing}"; grep -E '^row |^$$bench ' $$out.txt | sed 's/^/  /'; \
	  [ "$$code" = 0 ] || status=1; \
	done; done; exit $$status

# LOGIC FLOW
# The logic through the kit's stock OpenROAD flow into build/flow, from
# scratch. The loop bench takes the logic's power from the routed netlist
# that this run leaves.
.PHONY: flow
flow: venv
	rm -rf $(BUILD)/flow
	flow/run.sh $(BUILD)/flow >$(BUILD)/flow.log 2>&1 || { tail -30 $(BUILD)/flow.log; exit 1; }
	$(PYTHON) benches/flow.py --read $(BUILD)/flow

clean:
	rm -rf $(BUILD)
