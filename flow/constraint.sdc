# kd_encoder on CLKD, 250 MS/s

create_clock -name clkd -period 4.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# THERM
# Taken from the output latches. On the slow ramps (1 mV a conversion) THERM settles at
# least 0.85 ns before the capturing edge (ss_cold) and changes at least 2.09 ns after the
# edge before it (ff_cold), both measured at the clk port. The minimum holds on these slow
# ramps only: large rail steps decide sooner and make THERM change earlier. The maximum
# keeps the 0.49 ns that the first comparator floorplan left, 0.36 ns more than now.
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
# the release only holds 0 one edge longer, and CODE is valid from the third edge after
# release once the ladder taps and VDIV have settled. After power-up they charge through
# their resistors into their MIMs (a time constant of about 0.3 us at tt and 0.41 us at
# high resistance and capacitance and 100 C, from the design values), and until they
# settle CODE reads too high, up to 7, so rst_n is held low for at least 4 us after VDDA,
# VCORE and the references are up.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]
