divider_step: VDIV settling after rail steps, and the DC ratio

vsupply vdd 0 {vdd}
vclkgen vdd_clkgen 0 {vdd}
vclkbias vdd_clkbias 0 {vdd}

* rail steps of +50, +200 and -200 mV on 1 ns edges, in the middle of code bins, each
* starting 1 ns before a CLKIN edge and 52 ns before the next step
* The first step waits 160 ns because the comparators' kickback moves VDIV by several mV
* once the clock starts, and that settles with the divider's time constant of about 300 ns.
vcore_src vcore_src 0 pwl(0 1.575 160n 1.575 161n 1.625 212n 1.625 213n 1.825 264n 1.825 265n 1.625 316n 1.625)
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

.tran 10p 316n 0 50p

.control
run
let vh = v(vdd_clkgen)[0] / 2
let step_times = vector(3)
let step_times[0] = 160n
let step_times[1] = 212n
let step_times[2] = 264n
let settle = vector(3)
let ratio_err = 0
let sample_err = 0

* VDIV is read just before each evaluating edge, where the comparators sample it.
* The ratio error uses the VDIV average over the last 20 ns of a window, and the sample
* error the settled VDIV at the sampling instant, which also holds the kickback residue.
let window = 0
while window < 3
  let t_step = step_times[window]
  let t_end = t_step + 52n
  meas tran first_edge when v(clk)=$&vh rise=1 from=$&t_step > /dev/null
  let n_edges = floor((t_end - first_edge) / 4n)
  let samples = vector(n_edges)
  let times = vector(n_edges)
  let k = 0
  while k < n_edges
    let t_k = first_edge + k * 4n - 20p
    meas tran v_k find v(vdiv) at=$&t_k > /dev/null
    let samples[k] = v_k
    let times[k] = t_k
    let k = k + 1
  end
  let final = mean(samples[n_edges - 5, n_edges - 1])
  meas tran core_final find v(vcore) at=$&t_end > /dev/null
  let t_avg = t_end - 20n
  meas tran div_avg avg v(vdiv) from=$&t_avg to=$&t_end > /dev/null
  let err = (2 * div_avg - core_final) * 1000
  if abs(err) > abs(ratio_err)
    let ratio_err = err
  end
  let err = (2 * final - core_final) * 1000
  if abs(err) > abs(sample_err)
    let sample_err = err
  end
  let settled = times[n_edges - 1]
  let k = n_edges - 1
  let good = 1
  while k >= 0
    if abs(samples[k] - final) >= 2.5e-3
      let good = 0
    end
    if good
      let settled = times[k]
    end
    let k = k - 1
  end
  let settle[window] = (settled - t_step) * 1e9
  let window = window + 1
end

let settle_up50 = settle[0]
let settle_up200 = settle[1]
let settle_down200 = settle[2]
echo settle_up50_ns = $&settle_up50
echo settle_up200_ns = $&settle_up200
echo settle_down200_ns = $&settle_down200
let settle_ns = vecmax(settle)
echo settle_ns = $&settle_ns
echo ratio_error_mv = $&ratio_err
echo sample_error_mv = $&sample_err
.endc
.end
