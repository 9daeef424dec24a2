SHELL := /bin/bash
export PDK ?= ihp-sg13g2

BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,$(BUILD)/cells/%.spice,$(SCHEMATICS))
CORNER ?= tt

.PHONY: all netlists cosim venv test test-python test-rtl signoff loop-full plots clean

all: netlists cosim

# NETLISTS
netlists: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# LOGIC FOR D_COSIM
cosim: $(BUILD)/cosim/dsm3_cosim.so

$(BUILD)/cosim/dsm3_cosim.so: model/dsm3_cosim.sv rtl/dsm3.sv
	@mkdir -p $(@D)
	@# vlnggen names the library after the first file ending in .v
	ln -sf $(abspath model/dsm3_cosim.sv) $(@D)/dsm3_cosim.v
	cd $(@D) && ngspice vlnggen -- -Wno-fatal dsm3_cosim.v $(abspath rtl/dsm3.sv) --top-module dsm3_cosim >vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(@D)/vlnggen.log; exit 1; }

# PYTHON
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# TESTS
test: test-python test-rtl

test-python: venv
	$(PYTHON) -m pytest -q tests

test-rtl:
	@mkdir -p $(BUILD)/tb
	iverilog -g2012 -o $(BUILD)/tb/dsm3_tb rtl/dsm3.sv tb/dsm3_tb.sv
	vvp -n $(BUILD)/tb/dsm3_tb | tee $(BUILD)/tb/dsm3_tb.log
	@grep -q '^PASS' $(BUILD)/tb/dsm3_tb.log

# SIGN-OFF
signoff: all venv
	signoff run signoff/kakariki.toml -j $$(nproc)

clean:
	rm -rf $(BUILD)
