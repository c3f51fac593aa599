* Hand-written in the form of the flow's CDL netlist

*.BUSDELIMITER [

.SUBCKT kd_encoder clk code[0] code[1] code[2] rst_n therm[0]
+ therm[1] therm[2] therm[3] therm[4] therm[5] therm[6] VSS
+ VDD
Xq\[0\]$_DFF_PN0_ clk therm[0] rst_n
+ VSS VSS VDD VDD q\[0\] sky130_fd_sc_hd__dfrtp_1
X_001_ q\[0\] VSS VSS VDD VDD code[0] sky130_fd_sc_hd__inv_1
XTAP_1 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
.ENDS kd_encoder
