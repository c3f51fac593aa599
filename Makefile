# Kradroop build and test

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PIP_PACKAGES := numpy scipy pytest matplotlib

.PHONY: all build netlists python test pytest signoff review mismatch clean

all: python build
	signoff sim signoff/kradroop.toml droop --corner tt
	$(PYTHON) -m kradroop.figures droop --table build/signoff/kradroop.sim.droop/spec/droop/tt
	signoff sim signoff/kradroop.toml ramp --corner tt

build: netlists encoder encoder-cells layouts

netlists: $(NETLISTS)

include rtl/encoder.mk
include flow/flow.mk
include layout/layout.mk

# xschem runs that start together can exit with no netlist, so each gets its own HOME and undo in memory
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/$*/.xschem
	HOME=$(XSCHEM_HOME)/$* xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

python:
	@$(PYTHON) -c 'import numpy, scipy, pytest, matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PIP_PACKAGES)

test: python build pytest signoff

pytest: python build
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF FAIL or ERROR exits non-zero
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# runs for the design review, made once outside CI with signoff sim
review: build build/review/tails.spice

# comparator and front end with one input pair's tail held off, for the design review
build/review/tails.spice: build/xschem/kd_comparator.spice spice/kd_frontend.spice
	@mkdir -p $(@D)
	{ sed -e 's/^\.subckt kd_comparator /.subckt kd_comparator_nmos_off /' \
	      -e 's/^\(XM3 ntail\) CLK /\1 VSS /' build/xschem/kd_comparator.spice; \
	  sed -e 's/^\.subckt kd_comparator /.subckt kd_comparator_pmos_off /' \
	      -e 's/^\(XM16 ptail\) CLKB /\1 VDD /' build/xschem/kd_comparator.spice; \
	  sed -e 's/kd_frontend/kd_frontend_nmos_off/' -e 's/ kd_comparator$$/ kd_comparator_nmos_off/' spice/kd_frontend.spice; \
	  sed -e 's/kd_frontend/kd_frontend_pmos_off/' -e 's/ kd_comparator$$/ kd_comparator_pmos_off/' spice/kd_frontend.spice; } > $@
	@test $$(grep -c '^XM3 ntail VSS\|^XM16 ptail VDD' $@) -eq 2 || { echo "tail devices not found in kd_comparator"; rm -f $@; exit 1; }

# long mismatch record of the model at tt, outside CI; the record is drawn even when a row misses
mismatch: python build
	@status=0; signoff sim signoff/kradroop.toml model --corner tt -j 1 --out build/mismatch/run || status=$$?; \
	$(PYTHON) -m kradroop.model build/mismatch/run/spec/model/tt/parameters.json --draws 100000 \
	  --out build/mismatch/record.txt || exit 1; \
	exit $$status
