Kradroop whole converter on rising and falling rail ramps, 1 mV of rail a conversion near each threshold
.include $ROOT/spice/kd_frontend.spice
.include $ROOT/spice/kd_encoder_cosim.spice
.include $ROOT/benches/ramp_rail.spice

* supplies and references, each through its source resistance
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.5
VREFH vrefh_src 0 0.925
RREFH vrefh_src vrefh 10
VREFL vrefl_src 0 0.725
RREFL vrefl_src vrefl 10

* rail: 1 mV steps within 4 mV of each threshold and 4 mV steps out to 16 mV, one jump
* inside the bin between them
RCORE vcore_src vcore 0.5

* 250 MHz clock with 50 ps edges; the encoder leaves reset before the first edge
VCLK clkin_src 0 PULSE(0 {vdd} 20n 50p 50p 1.95n 4n)
RCLK clkin_src clkin 50
VRST rstn_src 0 PWL(0 0 10n 0 10.1n {vdd})
RRST rstn_src rstn 50

Xfrontend vdda 0 vcore vrefh vrefl clkin therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkd kd_frontend
Xencoder clkd rstn therm1 therm2 therm3 therm4 therm5 therm6 therm7 code0 code1 code2 vdda 0 kd_encoder_cosim

.save v(vcore) v(xfrontend.clk) v(clkd) v(code0) v(code1) v(code2)
+ v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vdda)

.control
tran 50p 896n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vcore) v(xfrontend.clk) v(clkd) v(code0) v(code1) v(code2) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vdda)
.endc
.end
