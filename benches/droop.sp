Kradroop whole converter at 250 MS/s on droops, single steps and an out-of-range rail
.include $ROOT/spice/kd_frontend.spice
.include $ROOT/build/encoder/kd_encoder_cells.spice
.include $ROOT/benches/droop_rail.spice

* supplies and references, each through its source resistance
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.5
VREFH vrefh_src 0 0.925
RREFH vrefh_src vrefh 10
VREFL vrefl_src 0 0.725
RREFL vrefl_src vrefl 10
RCORE vcore_src vcore 0.5

VCLK clkin_src 0 PULSE(0 {vdd} 20n 50p 50p 1.95n 4n)
RCLK clkin_src clkin 50
VRST rstn_src 0 PWL(0 0 10n 0 10.1n {vdd})
RRST rstn_src rstn 50

Xfrontend vdda 0 vcore vrefh vrefl clkin therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkd kd_frontend
Xencoder clkd rstn therm1 therm2 therm3 therm4 therm5 therm6 therm7 code0 code1 code2 vdda 0 kd_encoder_cells

* receiver and its wire on each code bit, as in the encoder's SDC
Ccode0 code0 0 20f
Ccode1 code1 0 20f
Ccode2 code2 0 20f

.save v(vcore) v(xfrontend.clk) v(clkd) v(code0) v(code1) v(code2)
+ v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vdda) i(VDDA) i(VCORE)

.control
tran 50p 304n
* power over whole conversions from 40 to 300 ns, references excluded
meas tran idda avg i(VDDA) from=40n to=300n
meas tran icore avg i(VCORE) from=40n to=300n
meas tran vcore_avg avg v(vcore) from=40n to=300n
let power_mw = -(idda*v(vdda)[0] + icore*vcore_avg)*1000
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(vcore) v(xfrontend.clk) v(clkd) v(code0) v(code1) v(code2) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vdda)
.endc
.end
