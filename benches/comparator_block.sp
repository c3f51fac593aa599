Kradroop comparator block: one comparator among seven on the real clocks decides 1 mV after 150 mV of the other sign
.include $ROOT/build/xschem/kd_clkgen.spice
.include $ROOT/build/xschem/kd_clkbias.spice
.include $ROOT/build/xschem/kd_outlatch.spice

.param big=0.150
.param small=0.001

* input at the comparator (INP - INN), one value per conversion: two settling
* conversions, then +150, -1, -150, +1 mV
.param d1={big} d2={-big} d3={big} d4={-small} d5={-big} d6={small}

* supply, and a 250 MHz clock through 50 ohm with 50 ps edges; CLKIN rises at 1 + 4k ns
* for conversion k
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 0.5
VCLK clkin_src 0 PULSE(0 {vdd} 5n 50p 50p 1.95n 4n)
RCLK clkin_src clkin 50
Xclkgen clkin clk clkb clkd vdd 0 kd_clkgen
Xclkbias clk clkb clkbias vdd 0 kd_clkbias
Ccw_clk clk 0 50f
Ccw_clkb clkb 0 50f
Ccw_clkbias clkbias 0 50f
Cclkd clkd 0 20f

* INP is VDIV: a compensated halving of the rail with 6 kohm and the divider's 49 MIM
* units at the node, so a rail step reaches it at once. The rail carries twice the input
* and changes 100 ps after the CLK fall before each conversion.
VRAIL rail_src 0 PWL(0 {2*(vcm+d1)}
+ 7.2n {2*(vcm+d1)} 7.3n {2*(vcm+d2)} 11.2n {2*(vcm+d2)} 11.3n {2*(vcm+d3)}
+ 15.2n {2*(vcm+d3)} 15.3n {2*(vcm+d4)} 19.2n {2*(vcm+d4)} 19.3n {2*(vcm+d5)}
+ 23.2n {2*(vcm+d5)} 23.3n {2*(vcm+d6)})
RRAIL rail_src rail 0.5
RUPPER rail vdiv 12k
RLOWER vdiv 0 12k
XCUPPER rail vdiv sky130_fd_pr__cap_mim_m3_1 W=109.9 L=109.9 MF=1
XCLOWER vdiv 0 sky130_fd_pr__cap_mim_m3_1 W=109.9 L=109.9 MF=1
Ccw_vdiv vdiv 0 40f

* INN of comparator k is tap k, 25 mV a step from the middle one, through 42 kohm and
* 7 MIM units, a seventh of the VDIV network; the comparator under test is the fourth
VTAP1 tap1_src 0 {vcm - 0.075}
VTAP2 tap2_src 0 {vcm - 0.050}
VTAP3 tap3_src 0 {vcm - 0.025}
VTAP4 tap4_src 0 {vcm}
VTAP5 tap5_src 0 {vcm + 0.025}
VTAP6 tap6_src 0 {vcm + 0.050}
VTAP7 tap7_src 0 {vcm + 0.075}
RTAP1 tap1_src tap1 42k
RTAP2 tap2_src tap2 42k
RTAP3 tap3_src tap3 42k
RTAP4 tap4_src tap4 42k
RTAP5 tap5_src tap5 42k
RTAP6 tap6_src tap6 42k
RTAP7 tap7_src tap7 42k
XCTAP1 tap1 0 sky130_fd_pr__cap_mim_m3_1 W=58.7 L=58.7 MF=1
XCTAP2 tap2 0 sky130_fd_pr__cap_mim_m3_1 W=58.7 L=58.7 MF=1
XCTAP3 tap3 0 sky130_fd_pr__cap_mim_m3_1 W=58.7 L=58.7 MF=1
XCTAP4 tap4 0 sky130_fd_pr__cap_mim_m3_1 W=58.7 L=58.7 MF=1
XCTAP5 tap5 0 sky130_fd_pr__cap_mim_m3_1 W=58.7 L=58.7 MF=1
XCTAP6 tap6 0 sky130_fd_pr__cap_mim_m3_1 W=58.7 L=58.7 MF=1
XCTAP7 tap7 0 sky130_fd_pr__cap_mim_m3_1 W=58.7 L=58.7 MF=1

* seven comparators, each with its output latch
Xcomparator1 vdiv tap1 clk clkb clkbias outp1 outn1 vdd 0 kd_comparator
Xlatch1 outn1 outp1 therm1 thermb1 vdd 0 kd_outlatch
Xcomparator2 vdiv tap2 clk clkb clkbias outp2 outn2 vdd 0 kd_comparator
Xlatch2 outn2 outp2 therm2 thermb2 vdd 0 kd_outlatch
Xcomparator3 vdiv tap3 clk clkb clkbias outp3 outn3 vdd 0 kd_comparator
Xlatch3 outn3 outp3 therm3 thermb3 vdd 0 kd_outlatch
Xcomparator4 vdiv tap4 clk clkb clkbias outp outn vdd 0 kd_comparator
Xlatch4 outn outp therm4 thermb4 vdd 0 kd_outlatch
Xcomparator5 vdiv tap5 clk clkb clkbias outp5 outn5 vdd 0 kd_comparator
Xlatch5 outn5 outp5 therm5 thermb5 vdd 0 kd_outlatch
Xcomparator6 vdiv tap6 clk clkb clkbias outp6 outn6 vdd 0 kd_comparator
Xlatch6 outn6 outp6 therm6 thermb6 vdd 0 kd_outlatch
Xcomparator7 vdiv tap7 clk clkb clkbias outp7 outn7 vdd 0 kd_comparator
Xlatch7 outn7 outp7 therm7 thermb7 vdd 0 kd_outlatch

.save v(vdd) v(clk) v(vdiv) v(tap4) v(outp) v(outn)

.control
compose sign values 1 (-1) (-1) 1
compose timed values 0 1 0 1
compose target values (-0.001) 0.001
let applied = target

* Kickback and the tap's slow network leave a few millivolts on VDIV - TAP4. Two runs
* measure that error before each 1 mV decision and correct the rail by it, and a third
* run is judged.
foreach pass 1 2
  tran 10p 29n 0 20p
  let half = v(vdd)[0]/2
  let j = 0
  foreach k 4 6
    let vin = v(vdiv) - v(tap4)
    let sample = 1n + 4n*$k - 0.05n
    meas tran clk_edge when v(clk)=$&half rise=1 td=$&sample
    let before = clk_edge - 20p
    meas tran input find vin at=$&before
    let corrected = applied[j] + target[j] - input
    alterparam d$k = $&corrected
    let applied[j] = corrected
    let j = j + 1
  end
  reset
end
tran 5p 29n 0 10p
let half = v(vdd)[0]/2
let vin = v(vdiv) - v(tap4)

* conversions 3 to 6; a positive input must drop OUTN alone and a negative one OUTP alone
let worst = 0
let wrong = 0
let worst_error = 0
let i = 0
while i lt 4
  let k = i + 3
  let sample = 1n + 4n*k - 0.05n
  let pick = sign[i]

  * a failed measure keeps this value
  let fall_at = 0
  meas tran clk_edge when v(clk)=$&half rise=1 td=$&sample
  let before = clk_edge - 20p
  let settled = clk_edge + 1.8n
  meas tran input find vin at=$&before
  meas tran outp_end find v(outp) at=$&settled
  meas tran outn_end find v(outn) at=$&settled
  if pick gt 0
    let right = (outn_end lt half) & (outp_end gt half)
    meas tran fall_at when v(outn)=$&half fall=1 td=$&clk_edge
  else
    let right = (outp_end lt half) & (outn_end gt half)
    meas tran fall_at when v(outp)=$&half fall=1 td=$&clk_edge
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

* a wrong decision reports 1000 ns, so the delay row fails with it
let delay_ns = worst*1e9
if wrong gt 0
  let delay_ns = 1000
end
let input_error_mv = worst_error*1000
echo wrong_decisions = $&wrong
echo input_error_mv = $&input_error_mv
echo delay_ns = $&delay_ns
.endc
.end
