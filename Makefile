# Kradroop build and test

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists

all: netlists

netlists: $(NETLISTS)

# xschem runs that start together can exit with no netlist, so each gets its own HOME and undo in memory
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/$*/.xschem
	HOME=$(XSCHEM_HOME)/$* xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
