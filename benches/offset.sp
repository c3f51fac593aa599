Kradroop comparator offset: trip point of comparator 4 by a binary search of the rail about vcm
.include $ROOT/spice/kd_frontend.spice

* supplies and references, each through its source resistance
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.5
VREFH vrefh_src 0 {vcm + 0.1}
RREFH vrefh_src vrefh 10
VREFL vrefl_src 0 {vcm - 0.1}
RREFL vrefl_src vrefl 10

* search state, in volts at the comparator input
* After each judged conversion the state moves by the next step, down after a positive
* decision (THERM4 high) and up after a negative one. The move comes 3.0 to 3.1 ns after
* CLKIN rises, since at ss_cold a decision near the trip reaches THERM up to 2.7 ns after
* it. Steps of 16 mV halving to 0.25 mV reach 32 mV either side. The current is 1 pF
* times the step over the 90 ps that the rate pulse lasts.
VRATE rate 0 PWL(0 0
+ 8n 0 8.01n {0.016/90p} 8.09n {0.016/90p} 8.1n 0
+ 12n 0 12.01n {0.008/90p} 12.09n {0.008/90p} 12.1n 0
+ 16n 0 16.01n {0.004/90p} 16.09n {0.004/90p} 16.1n 0
+ 20n 0 20.01n {0.002/90p} 20.09n {0.002/90p} 20.1n 0
+ 24n 0 24.01n {0.001/90p} 24.09n {0.001/90p} 24.1n 0
+ 28n 0 28.01n {0.0005/90p} 28.09n {0.0005/90p} 28.1n 0
+ 32n 0 32.01n {0.00025/90p} 32.09n {0.00025/90p} 32.1n 0)
Bsearch 0 state I = 1p * v(rate) * (v(therm4) > 0.5*v(vdda) ? -1 : 1)
Cstate state 0 1p
Rstate state 0 1T

* rail: conversion k is sampled at 4k - 3 ns; conversion 1 settles and 2 to 9 are judged
Bcore vcore_src 0 V = 2*({vcm} + v(state))
RCORE vcore_src vcore 0.5

* 250 MHz clock, 50 ohm and 50 ps edges
VCLK clkin_src 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
RCLK clkin_src clkin 50

Xfrontend vdda 0 vcore vrefh vrefl clkin therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkd kd_frontend
Cclkd clkd 0 20f

.save v(vdda) v(xfrontend.clk) v(xfrontend.vdiv) v(xfrontend.tap4) v(therm4) v(state)

.control
* The inputs are those measured at each CLK edge, since VDIV - TAP4 carries the kickback
* and the divider error. The offset lies between the lowest input decided positive and the
* highest decided negative.
tran 10p 36.5n 0 20p
let half = v(vdda)[0]/2
let vin = v(xfrontend.vdiv) - v(xfrontend.tap4)
let lowest_positive = 1
let highest_negative = -1
let k = 2
while k le 9
  let sample = 4n*k - 3.05n
  meas tran clk_edge when v(xfrontend.clk)=$&half rise=1 td=$&sample
  let before = clk_edge - 20p
  let decided = clk_edge + 2.5n
  meas tran input find vin at=$&before
  meas tran therm_end find v(therm4) at=$&decided

  * THERM4 high is a positive decision, as the search took it
  if therm_end gt half
    if input lt lowest_positive
      let lowest_positive = input
    end
  else
    if input gt highest_negative
      let highest_negative = input
    end
  end
  echo conversion $&k input $&input therm $&therm_end
  let k = k + 1
end

* a search that never decides both ways fails the row with a 1000 mV offset
let offset_mv = 500*(lowest_positive + highest_negative)
let resolution_mv = 1000*(lowest_positive - highest_negative)
if (lowest_positive eq 1) | (highest_negative eq -1)
  let offset_mv = 1000
end
echo resolution_mv = $&resolution_mv
echo offset_mv = $&offset_mv
.endc
.end
