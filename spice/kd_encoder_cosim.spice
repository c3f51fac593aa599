* kd_encoder under d_cosim, with XSPICE bridges at the logic boundary

.subckt kd_encoder_cosim CLKD RSTN THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7
+ CODE0 CODE1 CODE2 VDD VSS vsupply={vdd}

* Input bridges
* in_low equals in_high, because a band between them passes x into Verilog, which takes
* both 0 to x and x to 1 as rising clock edges. Digital nodes carry a logic_ prefix, since
* ngspice ignores case and a digital node named like a port would merge with it.
ainputs [%vd(CLKD VSS) %vd(RSTN VSS) %vd(THERM7 VSS) %vd(THERM6 VSS) %vd(THERM5 VSS)
+ %vd(THERM4 VSS) %vd(THERM3 VSS) %vd(THERM2 VSS) %vd(THERM1 VSS)]
+ [logic_clk logic_rst_n logic_therm6 logic_therm5 logic_therm4 logic_therm3
+ logic_therm2 logic_therm1 logic_therm0] encoder_input
.model encoder_input adc_bridge in_low={vsupply/2} in_high={vsupply/2}
+ rise_delay=10p fall_delay=10p

* Encoder
* $ROOT stands for the project root and is filled in by signoff. Icarus runs once in an
* ngspice process, so a deck holds one encoder and runs one transient.
* Bits follow the module's port order (clk, rst_n, therm, code), most significant first.
aencoder [logic_clk logic_rst_n logic_therm6 logic_therm5 logic_therm4 logic_therm3
+ logic_therm2 logic_therm1 logic_therm0] [logic_code2 logic_code1 logic_code0] encoder_logic
.model encoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kd_encoder.vvp"]
+ delay=10p

* Output bridges
aoutputs [logic_code0 logic_code1 logic_code2] [%vd(drive0 VSS) %vd(drive1 VSS) %vd(drive2 VSS)]
+ encoder_output
.model encoder_output dac_bridge out_low=0 out_high={vsupply} out_undef={vsupply/2}
+ t_rise=10p t_fall=10p

* Output edges and gate load
rout0 drive0 CODE0 2k
rout1 drive1 CODE1 2k
rout2 drive2 CODE2 2k
cload0h CODE0 VDD 3f
cload0l CODE0 VSS 3f
cload1h CODE1 VDD 3f
cload1l CODE1 VSS 3f
cload2h CODE2 VDD 3f
cload2l CODE2 VSS 3f

.ends kd_encoder_cosim
