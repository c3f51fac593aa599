# kd_encoder on sky130hd for the stock OpenROAD flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kd_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/kd_encoder.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# On the kit's adder cells the ones count misses 4 ns at the slow corner by 1.3 ns, and through
# ABC's speed script by 0.3 ns, both before placement. The area script maps it to nand trees
# with 1.1 ns to spare.
export ADDER_MAP_FILE :=
export ABC_AREA = 1

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Timing corners
# At 1.6 V the ss library at -40 C is slower than the one at 100 C, so it is the slow corner.
# No ff library reaches 1.98 V, and the one at 1.95 V stands in.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
