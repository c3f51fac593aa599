clkbias_levels: CLKBIAS levels, clock crossing, CLKD delay and power

vsupply vdd 0 {vdd}
vclkgen vdd_clkgen 0 {vdd}
vclkbias vdd_clkbias 0 {vdd}
vcore_src vcore_src 0 1.65
rcore vcore_src vcore 1

* references, divider, ladder, clocks and seven comparators with their latches
vrefh_src vrefh_src 0 0.925
vrefl_src vrefl_src 0 0.725
rrefh vrefh_src vrefh 50
rrefl vrefl_src vrefl 50
xdivider vcore vdiv 0 kd_divider
xladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 kd_ladder

vclkin clkin_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclkin clkin_src clkin 50
xclkgen clkin clk clkb clkd vdd_clkgen 0 kd_clkgen
xclkbias clk clkb clkbias vdd_clkbias 0 kd_clkbias

xcomp1 vdiv tap1 clk clkb clkbias outp1 outn1 vdd 0 kd_comparator
xcomp2 vdiv tap2 clk clkb clkbias outp2 outn2 vdd 0 kd_comparator
xcomp3 vdiv tap3 clk clkb clkbias outp3 outn3 vdd 0 kd_comparator
xcomp4 vdiv tap4 clk clkb clkbias outp4 outn4 vdd 0 kd_comparator
xcomp5 vdiv tap5 clk clkb clkbias outp5 outn5 vdd 0 kd_comparator
xcomp6 vdiv tap6 clk clkb clkbias outp6 outn6 vdd 0 kd_comparator
xcomp7 vdiv tap7 clk clkb clkbias outp7 outn7 vdd 0 kd_comparator
xlatch1 outp1 outn1 therm1 therm1_b vdd 0 kd_outlatch
xlatch2 outp2 outn2 therm2 therm2_b vdd 0 kd_outlatch
xlatch3 outp3 outn3 therm3 therm3_b vdd 0 kd_outlatch
xlatch4 outp4 outn4 therm4 therm4_b vdd 0 kd_outlatch
xlatch5 outp5 outn5 therm5 therm5_b vdd 0 kd_outlatch
xlatch6 outp6 outn6 therm6 therm6_b vdd 0 kd_outlatch
xlatch7 outp7 outn7 therm7 therm7_b vdd 0 kd_outlatch

* wire estimates and the encoder's clock input
cwire_clk clk 0 50f
cwire_clkb clkb 0 50f
cwire_clkbias clkbias 0 20f
cwire_vdiv vdiv 0 100f
cload_clkd clkd 0 20f

.tran 1p 122n 0 10p

.control
set first = 25
set last = 29
run
let vh = v(vdd_clkgen)[0] / 2
let vsup = v(vdd_clkgen)[0]

* crossing skew and CLKD delay
let skew = 0
let delay = 0
let k = $first
while k <= $last
  meas tran t_clk_rise when v(clk)=$&vh rise=$&k > /dev/null
  meas tran t_clkb_fall when v(clkb)=$&vh fall=$&k > /dev/null
  meas tran t_clk_fall when v(clk)=$&vh fall=$&k > /dev/null
  meas tran t_clkb_rise when v(clkb)=$&vh rise=$&k > /dev/null
  meas tran t_clkd_rise when v(clkd)=$&vh rise=1 from=$&t_clk_rise > /dev/null
  let s1 = abs(t_clk_rise - t_clkb_fall)
  let s2 = abs(t_clk_fall - t_clkb_rise)
  if s1 > skew
    let skew = s1
  end
  if s2 > skew
    let skew = s2
  end
  let d = t_clkd_rise - t_clk_rise
  if d > delay
    let delay = d
  end
  let k = k + 1
end

* levels at the end of each phase, and 1.5 ns after each edge
let high_sum = 0
let low_sum = 0
let err = 0
let k = $first
while k <= $last
  meas tran t_rise when v(clk)=$&vh rise=$&k > /dev/null
  meas tran t_fall when v(clk)=$&vh fall=$&k > /dev/null
  let next = k + 1
  meas tran t_rise_next when v(clk)=$&vh rise=$&next > /dev/null
  let t_a = t_rise + 1.5e-9
  let t_b = t_fall - 200e-12
  let t_c = t_fall + 1.5e-9
  let t_d = t_rise_next - 200e-12
  meas tran v_low_early find v(clkbias) at=$&t_a > /dev/null
  meas tran v_high_end find v(clkbias) at=$&t_d > /dev/null
  meas tran v_low_end find v(clkbias) at=$&t_b > /dev/null
  meas tran v_high_early find v(clkbias) at=$&t_c > /dev/null
  let high_sum = high_sum + v_high_end
  let low_sum = low_sum + v_low_end
  let e1 = abs(v_low_early - v_low_end)
  let e2 = abs(v_high_early - v_high_end)
  if e1 > err
    let err = e1
  end
  if e2 > err
    let err = e2
  end
  let k = k + 1
end
let ncycles = $last - $first + 1
let high_v = high_sum / ncycles
let low_v = low_sum / ncycles
let high_frac = high_v / vsup
let low_frac = low_v / vsup
let err_mv = err * 1000
let cross_ps = skew * 1e12
let delay_ns = delay * 1e9

* supply power over whole periods
meas tran t_start when v(clk)=$&vh rise=$first > /dev/null
meas tran t_stop when v(clk)=$&vh rise=$last > /dev/null
meas tran q_clkgen integ i(vclkgen) from=$&t_start to=$&t_stop > /dev/null
meas tran q_clkbias integ i(vclkbias) from=$&t_start to=$&t_stop > /dev/null
let power_clkgen = -q_clkgen / (t_stop - t_start) * vsup * 1000
let power_clkbias = -q_clkbias / (t_stop - t_start) * vsup * 1000

echo clkbias_high_v = $&high_v
echo clkbias_low_v = $&low_v
echo clkbias_high_frac = $&high_frac
echo clkbias_low_frac = $&low_frac
echo clkbias_err_mv = $&err_mv
echo clk_cross_ps = $&cross_ps
echo clkd_delay_ns = $&delay_ns
echo power_clkgen_mw = $&power_clkgen
echo power_clkbias_mw = $&power_clkbias
.endc
.end
