Encoder under d_cosim: latency, bubble correction and reset at the logic boundary

.param vdd=1.8
.include $ROOT/spice/kd_encoder_cosim.spice

vvdd vdd 0 {vdd}

* CLKD rises through half the supply at 2 ns and every 4 ns after
vclkd clkd 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)

* Released between the first two edges, then pulsed low between two edges
vrstn rstn 0 pwl(0 0 3n 0 3.05n {vdd} 51.5n {vdd} 51.55n 0 52.5n 0 52.55n {vdd})

* Thermometer steps 0.2 ns after an edge
* Vectors from therm[6:0]: 1111111 until 2.2 ns, then 0000111 0011111 0001011 1111111
* 0000010 0010111 1111101 0000000 0111111 0000001 1111111, one per period
vtherm1 therm1 0 pwl(0 {vdd} 18.2n {vdd} 18.25n 0 22.2n 0 22.25n {vdd}
+ 30.2n {vdd} 30.25n 0 34.2n 0 34.25n {vdd})
vtherm2 therm2 0 pwl(0 {vdd} 26.2n {vdd} 26.25n 0 34.2n 0 34.25n {vdd}
+ 38.2n {vdd} 38.25n 0 42.2n 0 42.25n {vdd})
vtherm3 therm3 0 pwl(0 {vdd} 10.2n {vdd} 10.25n 0 14.2n 0 14.25n {vdd}
+ 18.2n {vdd} 18.25n 0 22.2n 0 22.25n {vdd} 30.2n {vdd} 30.25n 0 34.2n 0 34.25n {vdd}
+ 38.2n {vdd} 38.25n 0 42.2n 0 42.25n {vdd})
vtherm4 therm4 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0 6.2n 0 6.25n {vdd}
+ 18.2n {vdd} 18.25n 0 26.2n 0 26.25n {vdd} 30.2n {vdd} 30.25n 0 34.2n 0 34.25n {vdd}
+ 38.2n {vdd} 38.25n 0 42.2n 0 42.25n {vdd})
vtherm5 therm5 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0 6.2n 0 6.25n {vdd}
+ 10.2n {vdd} 10.25n 0 14.2n 0 14.25n {vdd} 18.2n {vdd} 18.25n 0 22.2n 0 22.25n {vdd}
+ 30.2n {vdd} 30.25n 0 34.2n 0 34.25n {vdd} 38.2n {vdd} 38.25n 0 42.2n 0 42.25n {vdd})
vtherm6 therm6 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0 14.2n 0 14.25n {vdd}
+ 18.2n {vdd} 18.25n 0 26.2n 0 26.25n {vdd} 30.2n {vdd} 30.25n 0 34.2n 0 34.25n {vdd}
+ 38.2n {vdd} 38.25n 0 42.2n 0 42.25n {vdd})
vtherm7 therm7 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0 14.2n 0 14.25n {vdd}
+ 18.2n {vdd} 18.25n 0 26.2n 0 26.25n {vdd} 30.2n {vdd} 30.25n 0 42.2n 0 42.25n {vdd})

xencoder clkd rstn therm1 therm2 therm3 therm4 therm5 therm6 therm7 code0 code1 code2
+ vdd 0 kd_encoder_cosim

.control
set wr_singlescale
set wr_vecnames
tran 10p 59n
wrdata encoder_cosim.txt v(clkd) v(rstn) v(therm1) v(therm2) v(therm3) v(therm4)
+ v(therm5) v(therm6) v(therm7) v(code0) v(code1) v(code2)
.endc

.end
