# Encoder through the stock OpenROAD flow, and the routed encoder on the kit's cells for ngspice

ENCODER_RUN := build/flow/results/sky130hd/kd_encoder/base
ENCODER_CELLS := build/encoder/kd_encoder_cells.spice
FLOW_SOURCES := rtl/kd_encoder.sv flow/config.mk flow/constraint.sdc flow/corners.tcl flow/encoder.sh

.PHONY: encoder-flow encoder-cells

encoder-flow:
	flow/encoder.sh

encoder-cells: $(ENCODER_CELLS)

$(ENCODER_CELLS): $(FLOW_SOURCES) kradroop/gates.py
	flow/encoder.sh
	$(PYTHON) -m kradroop.gates $(ENCODER_RUN)/6_final.cdl $(ENCODER_RUN)/6_final.spef \
	  $(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@
