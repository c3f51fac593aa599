# Encoder model for ngspice's d_cosim

ENCODER_VVP := build/rtl/kd_encoder.vvp

.PHONY: encoder

encoder: $(ENCODER_VVP)

$(ENCODER_VVP): rtl/kd_encoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s kd_encoder -o $@ $<
