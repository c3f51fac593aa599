# Layouts drawn by Magic scripts, one script per cell; the GDS stays in build/layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/kd_*.tcl)))
LAYOUT_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))
LAYOUT_PLOTS := $(addprefix doc/plots/,$(addsuffix _layout.png,$(LAYOUT_CELLS)))
PYTHON_EXE ?= python3

.PHONY: layouts layout-plots

layouts: $(LAYOUT_GDS)

# Magic exits 0 after a script error, so the GDS is removed first and must reappear
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { cat build/layout/$*.log; echo "magic wrote no GDS for $*"; exit 1; }

# datasheet pictures, made outside CI and committed
layout-plots: $(LAYOUT_PLOTS)

doc/plots/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $*
