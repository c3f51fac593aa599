# kd_encoder on CLKD, 250 MS/s

create_clock -name clkd -period 4.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# THERM
# Taken from the output latches. On the ramps THERM settles at least 0.85 ns before the
# capturing edge (ss_cold) and changes at least 2.09 ns after the edge before it (ff_cold),
# both measured at the clk port. The maximum keeps the 0.49 ns that the first comparator
# floorplan left, 0.36 ns more than now.
set therm [get_ports {therm[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y $therm
set_input_delay -clock clkd -max 3.51 $therm
set_input_delay -clock clkd -min 2.09 $therm

# CODE
# The receiver captures CODE on the next rising edge of CLKD. We grant it 1.0 ns of setup and
# 0.3 ns of hold at our port, enough for a core-side flop and some skew between CODE and CLKD.
set code [get_ports {code[*]}]
set_load 0.02 $code
set_output_delay -clock clkd -max 1.0 $code
set_output_delay -clock clkd -min -0.3 $code

# Reset
# rst_n is released with no timing to CLKD, so its paths are false. A register that misses
# the release only holds 0 one edge longer, and CODE is valid from the third edge after release.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]
