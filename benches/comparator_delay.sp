Kradroop comparator delay: comparator 4 of the front end at 1 mV, each after 150 mV of the other sign
.include $ROOT/spice/kd_frontend.spice

.param big=0.150
.param small=0.001

* input sequence at the comparator (VDIV - TAP4), one value per conversion: two settling
* conversions, then +150, -1, -150, +1 mV twice. The rail carries twice the input.
* Conversions 11 and 12 hold 150 mV through most of the reset and cross to 1 mV of the
* other sign 0.55 ns before the clock edge, since the NMOS drains start from the value
* held in reset.
.param d1={big} d2={-big}
.param d3={big} d4={-small} d5={-big} d6={small} d7={big} d8={-small} d9={-big} d10={small}
.param d11e={big} d11={-small} d12e={-big} d12={small}

* supplies and references, each through its source resistance
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.5
VREFH vrefh_src 0 {vcm + 0.1}
RREFH vrefh_src vrefh 10
VREFL vrefl_src 0 {vcm - 0.1}
RREFL vrefl_src vrefl 10

* rail: conversion k is sampled at 1 + 4k ns and its value is set 100 ps after the CLK fall before it
VCORE vcore_src 0 PWL(0 {2*(vcm+d1)}
+ 7.2n {2*(vcm+d1)} 7.3n {2*(vcm+d2)} 11.2n {2*(vcm+d2)} 11.3n {2*(vcm+d3)}
+ 15.2n {2*(vcm+d3)} 15.3n {2*(vcm+d4)} 19.2n {2*(vcm+d4)} 19.3n {2*(vcm+d5)}
+ 23.2n {2*(vcm+d5)} 23.3n {2*(vcm+d6)} 27.2n {2*(vcm+d6)} 27.3n {2*(vcm+d7)}
+ 31.2n {2*(vcm+d7)} 31.3n {2*(vcm+d8)} 35.2n {2*(vcm+d8)} 35.3n {2*(vcm+d9)}
+ 39.2n {2*(vcm+d9)} 39.3n {2*(vcm+d10)} 43.2n {2*(vcm+d10)} 43.3n {2*(vcm+d11e)}
+ 44.65n {2*(vcm+d11e)} 44.75n {2*(vcm+d11)} 47.2n {2*(vcm+d11)} 47.3n {2*(vcm+d12e)}
+ 48.65n {2*(vcm+d12e)} 48.75n {2*(vcm+d12)})
RCORE vcore_src vcore 0.5

* 250 MHz clock, 50 ohm and 50 ps edges
VCLK clkin_src 0 PULSE(0 {vdd} 5n 50p 50p 1.95n 4n)
RCLK clkin_src clkin 50

Xfrontend vdda 0 vcore vrefh vrefl clkin therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkd kd_frontend
Cclkd clkd 0 20f

.save v(vdda) v(xfrontend.clk) v(xfrontend.outp4) v(xfrontend.outn4) v(xfrontend.vdiv) v(xfrontend.tap4)
* every node of comparator 4, for the excursions beyond the rails
.save v(xfrontend.xcomparator4.fnp) v(xfrontend.xcomparator4.fnn)
+ v(xfrontend.xcomparator4.ntail) v(xfrontend.xcomparator4.rnp)
+ v(xfrontend.xcomparator4.rnn) v(xfrontend.xcomparator4.knp)
+ v(xfrontend.xcomparator4.knn) v(xfrontend.xcomparator4.rpp)
+ v(xfrontend.xcomparator4.rpn) v(xfrontend.xcomparator4.ptail)
+ v(xfrontend.xcomparator4.fpp) v(xfrontend.xcomparator4.fpn)
+ v(xfrontend.xcomparator4.spp) v(xfrontend.xcomparator4.spn)
+ v(xfrontend.xcomparator4.lp) v(xfrontend.xcomparator4.ln) v(xfrontend.xcomparator4.xp)
+ v(xfrontend.xcomparator4.xn) v(xfrontend.xcomparator4.en1)
+ v(xfrontend.xcomparator4.en2) v(xfrontend.xcomparator4.ep1)
+ v(xfrontend.xcomparator4.ep2) v(xfrontend.xcomparator4.bp)
+ v(xfrontend.xcomparator4.bn)

.control
compose sign values 1 (-1) (-1) 1 1 (-1) (-1) 1 (-1) 1
compose timed values 0 1 0 1 0 1 0 1 1 1
compose target values (-0.001) 0.001 (-0.001) 0.001 (-0.001) 0.001
let applied = target

* The divider's step error and the kickback leave a few millivolts on VDIV - TAP4 after a
* 150 mV conversion. Two runs measure that error at each 1 mV conversion and correct the rail
* by it, and a third run is judged.
foreach pass 1 2
  tran 10p 52n 0 20p
  let half = v(vdda)[0]/2
  let j = 0
  foreach k 4 6 8 10 11 12
    let vin = v(xfrontend.vdiv) - v(xfrontend.tap4)
    let sample = 1n + 4n*$k - 0.05n
    meas tran clk_edge when v(xfrontend.clk)=$&half rise=1 td=$&sample
    let before = clk_edge - 20p
    meas tran input find vin at=$&before
    let corrected = applied[j] + target[j] - input
    alterparam d$k = $&corrected
    let applied[j] = corrected
    let j = j + 1
  end
  reset
end
tran 5p 52n 0 10p
let half = v(vdda)[0]/2
let vin = v(xfrontend.vdiv) - v(xfrontend.tap4)

* measured conversions: CLKIN rises at 1 + 4k ns for conversion k
let worst = 0
let wrong = 0
let checks = 0
let worst_error = 0
let i = 0
while i lt 10
  let k = i + 3
  let sample = 1n + 4n*k - 0.05n
  let pick = sign[i]

  * a failed measure keeps this value
  let fall_at = 0
  meas tran clk_edge when v(xfrontend.clk)=$&half rise=1 td=$&sample
  let before = clk_edge - 20p
  let settled = clk_edge + 1.8n
  meas tran input find vin at=$&before
  meas tran outp_end find v(xfrontend.outp4) at=$&settled
  meas tran outn_end find v(xfrontend.outn4) at=$&settled
  let checks = checks + 1

  * a positive input must drop OUTN alone, a negative one OUTP alone
  if pick gt 0
    let right = (outn_end lt half) & (outp_end gt half)
    meas tran fall_at when v(xfrontend.outn4)=$&half fall=1 td=$&clk_edge
  else
    let right = (outp_end lt half) & (outn_end gt half)
    meas tran fall_at when v(xfrontend.outp4)=$&half fall=1 td=$&clk_edge
  end
  let delay = fall_at - clk_edge
  if (right eq 0) | (delay le 0) | (delay gt 1.8n)
    let wrong = wrong + 1
  end
  if timed[i] eq 1
    let worst = max(worst, delay)
    let worst_error = max(worst_error, abs(input - 0.001*pick))
  end
  let input_mv = input*1000
  let each_ns = delay*1e9
  echo conversion $&k input_mv $&input_mv delay_ns $&each_ns right $&right
  let i = i + 1
end

* A wrong decision reports a delay of 1000 ns, so the delay row fails with it. An expected
* fall that never comes leaves fall_at at zero, which counts as a wrong decision.
let delay_ns = worst*1e9
if wrong gt 0
  let delay_ns = 1000
end
let input_error_mv = worst_error*1000
echo checked_decisions = $&checks
echo wrong_decisions = $&wrong
echo input_error_mv = $&input_error_mv
echo delay_ns = $&delay_ns

* Excursions beyond the rails, from 10 ns on: the precharged nodes step above VDD at the
* evaluating edge (charge partition of the pair, clock feedthrough) and the PMOS drains
* below VSS. The worst node and its side are printed beside the figure.
let overshoot = 0
set overshoot_node = none
set comparator_nodes = ( xcomparator4.fnp xcomparator4.fnn xcomparator4.ntail xcomparator4.rnp xcomparator4.rnn xcomparator4.knp xcomparator4.knn xcomparator4.rpp )
set comparator_nodes = ( $comparator_nodes xcomparator4.rpn xcomparator4.ptail xcomparator4.fpp xcomparator4.fpn xcomparator4.spp xcomparator4.spn xcomparator4.lp xcomparator4.ln )
set comparator_nodes = ( $comparator_nodes xcomparator4.xp xcomparator4.xn xcomparator4.en1 xcomparator4.en2 xcomparator4.ep1 xcomparator4.ep2 xcomparator4.bp xcomparator4.bn outp4 outn4 )
foreach node $comparator_nodes
  let above = v(xfrontend.$node) - v(vdda)
  let below = -v(xfrontend.$node)
  meas tran high max above from=10n to=52n
  meas tran low max below from=10n to=52n
  if high gt overshoot
    let overshoot = high
    set overshoot_node = "$node above VDD"
  end
  if low gt overshoot
    let overshoot = low
    set overshoot_node = "$node below VSS"
  end
end
let overshoot_v = overshoot
echo worst excursion: $overshoot_node
echo overshoot_v = $&overshoot_v
.endc
.end
