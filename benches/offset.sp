Kradroop comparator offset: trip point of comparator 4 on a rising staircase ramp about vcm
.include $ROOT/spice/kd_frontend.spice

* ramp at the comparator input (VDIV - TAP4): conversion k (1 to 12) sits at first + (k - 2) pitch,
* so conversion 1 settles the history below the first judged step
.param first=-0.040
.param pitch=0.008

* supplies and references, each through its source resistance
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.5
VREFH vrefh_src 0 {vcm + 0.1}
RREFH vrefh_src vrefh 10
VREFL vrefl_src 0 {vcm - 0.1}
RREFL vrefl_src vrefl 10

* rail: conversion k is sampled at 1 + 4k ns and takes its value 100 ps after the CLK fall before it
VCORE vcore_src 0 PWL(0 {2*(vcm+first-pitch)}
+ 7.2n {2*(vcm+first-pitch)} 7.3n {2*(vcm+first)} 11.2n {2*(vcm+first)} 11.3n {2*(vcm+first+pitch)}
+ 15.2n {2*(vcm+first+pitch)} 15.3n {2*(vcm+first+2*pitch)} 19.2n {2*(vcm+first+2*pitch)} 19.3n {2*(vcm+first+3*pitch)}
+ 23.2n {2*(vcm+first+3*pitch)} 23.3n {2*(vcm+first+4*pitch)} 27.2n {2*(vcm+first+4*pitch)} 27.3n {2*(vcm+first+5*pitch)}
+ 31.2n {2*(vcm+first+5*pitch)} 31.3n {2*(vcm+first+6*pitch)} 35.2n {2*(vcm+first+6*pitch)} 35.3n {2*(vcm+first+7*pitch)}
+ 39.2n {2*(vcm+first+7*pitch)} 39.3n {2*(vcm+first+8*pitch)} 43.2n {2*(vcm+first+8*pitch)} 43.3n {2*(vcm+first+9*pitch)}
+ 47.2n {2*(vcm+first+9*pitch)} 47.3n {2*(vcm+first+10*pitch)})
RCORE vcore_src vcore 0.5

* 250 MHz clock, 50 ohm and 50 ps edges
VCLK clkin_src 0 PULSE(0 {vdd} 5n 50p 50p 1.95n 4n)
RCLK clkin_src clkin 50

Xfrontend vdda 0 vcore vrefh vrefl clkin therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkd kd_frontend
Cclkd clkd 0 20f

.save v(vdda) v(xfrontend.clk) v(xfrontend.outn4) v(xfrontend.vdiv) v(xfrontend.tap4)

.control
* Four ramps of eleven judged steps, each four times finer: 8 mV steps over -40 to +40 mV,
* then across the pair of steps where the decision turned. The inputs are those
* measured at each CLK edge, since VDIV - TAP4 carries the kickback and the divider error.
let first = -0.040
let pitch = 0.008
let found = 1
let offset = 0
let spacing = 0
foreach level 1 2 3 4
  alterparam first = $&first
  alterparam pitch = $&pitch
  reset
  tran 10p 51.5n 0 20p
  let half = v(vdda)[0]/2
  let vin = v(xfrontend.vdiv) - v(xfrontend.tap4)
  let below = -1
  let above = -1
  let input_above = 0
  let input_below = 0
  let last_decision = 1
  let k = 2
  while k le 12
    let sample = 1n + 4n*k - 0.05n
    meas tran clk_edge when v(xfrontend.clk)=$&half rise=1 td=$&sample
    let before = clk_edge - 20p
    let settled = clk_edge + 1.8n
    meas tran input find vin at=$&before
    meas tran outn_end find v(xfrontend.outn4) at=$&settled

    * OUTN low is a positive decision; the last turn from negative to positive is kept
    let decision = outn_end lt half
    if (decision eq 1) & (last_decision eq 0)
      let below = k - 1
      let above = k
      let input_below = input_previous
      let input_above = input
    end
    let input_previous = input
    let last_decision = decision
    let k = k + 1
  end
  echo level $level below $&below above $&above

  * A finer ramp that misses the turn keeps the coarser result: the trip moves by a fraction
  * of a millivolt with the ramp's history. Only a first ramp that never turns fails.
  if below ge 0
    let offset = (input_above + input_below)/2
    let spacing = input_above - input_below

    * next ramp: the measured bracket with three quarters of its width on either side
    let shift = (input_below + input_above)/2 - (first + (below + above - 4)*pitch/2)
    let first = input_below - shift - 0.75*spacing
    let pitch = 2.5*spacing/10
  else
    if $level eq 1
      let found = 0
    end
  end
end

* a ramp that never turns fails the row with a 1000 mV offset
let offset_mv = offset*1000
let resolution_mv = spacing*1000
if found eq 0
  let offset_mv = 1000
end
echo resolution_mv = $&resolution_mv
echo offset_mv = $&offset_mv
.endc
.end
