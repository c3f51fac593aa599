Kradroop kickback: whole front end with the rail 10 mV (at the comparator) above and below tap {tap}
.include $ROOT/spice/kd_frontend.spice

.param tap={tap}
.param side=1
.param vtap={0.725 + 0.025*tap}
.param vrail={2*(vtap + side*0.010)}

* supplies and references, each through its source resistance
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.5
VCORE vcore_src 0 {vrail}
RCORE vcore_src vcore 0.5
VREFH vrefh_src 0 0.925
RREFH vrefh_src vrefh 10
VREFL vrefl_src 0 0.725
RREFL vrefl_src vrefl 10

* 250 MHz clock, held low for 20 ns so that every node starts settled, then 30 cycles
VCLK clkin_src 0 PULSE(0 {vdd} 20n 50p 50p 1.95n 4n)
RCLK clkin_src clkin 50

Xfrontend vdda 0 vcore vrefh vrefl clkin therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkd kd_frontend
Cclkd clkd 0 20f

.save v(xfrontend.vdiv) v(xfrontend.tap1) v(xfrontend.tap2) v(xfrontend.tap3) v(xfrontend.tap4)
+ v(xfrontend.tap5) v(xfrontend.tap6) v(xfrontend.tap7) v(xfrontend.clkbias) v(xfrontend.clk) v(vdda)

.control
set wr_singlescale
set wr_vecnames
let ladder_worst = 0
let input_worst = 0
let clkbias_err_worst = 0
foreach side 1 -1
  alterparam side = $side
  reset
  tran 10p 140n 0 20p
  if $side gt 0
    wrdata kick_above.dat v(xfrontend.clk) v(xfrontend.vdiv) v(xfrontend.tap1) v(xfrontend.tap2) v(xfrontend.tap3) v(xfrontend.tap4) v(xfrontend.tap5) v(xfrontend.tap6) v(xfrontend.tap7) v(vdda)
  end

  * reference levels: the last nanosecond before the clock starts
  meas tran vdiv_ref avg v(xfrontend.vdiv) from=18n to=19.5n
  meas tran vdiv_max max v(xfrontend.vdiv) from=20n to=140n
  meas tran vdiv_min min v(xfrontend.vdiv) from=20n to=140n
  let kick = max(vdiv_max - vdiv_ref, vdiv_ref - vdiv_min)
  if kick gt input_worst
    let input_worst = kick
  end

  foreach k 1 2 3 4 5 6 7
    meas tran tap_ref avg v(xfrontend.tap$k) from=18n to=19.5n
    meas tran tap_max max v(xfrontend.tap$k) from=20n to=140n
    meas tran tap_min min v(xfrontend.tap$k) from=20n to=140n
    let kick = max(tap_max - tap_ref, tap_ref - tap_min)
    if kick gt ladder_worst
      let ladder_worst = kick
    end
  end

  * CLKBIAS levels 200 ps before the ends of cycles 25 to 29 (nearer the edge the clock
  * feeds through), and their distance from those levels 1.5 ns after each edge
  let half = v(vdda)[0]/2
  let reset_sum = 0
  let eval_sum = 0
  foreach edge 25 26 27 28 29
    meas tran t_rise when v(xfrontend.clk)=$&half rise=$edge
    meas tran t_fall when v(xfrontend.clk)=$&half fall=$edge
    let next = $edge + 1
    meas tran t_next when v(xfrontend.clk)=$&half rise=$&next
    let t_eval_end = t_fall - 0.2n
    let t_reset_end = t_next - 0.2n
    let t_after_rise = t_rise + 1.5n
    let t_after_fall = t_fall + 1.5n
    meas tran v_eval find v(xfrontend.clkbias) at=$&t_eval_end
    meas tran v_reset find v(xfrontend.clkbias) at=$&t_reset_end
    meas tran v_after_rise find v(xfrontend.clkbias) at=$&t_after_rise
    meas tran v_after_fall find v(xfrontend.clkbias) at=$&t_after_fall
    let reset_sum = reset_sum + v_reset
    let eval_sum = eval_sum + v_eval
    let err = max(abs(v_after_rise - v_eval), abs(v_after_fall - v_reset))
    if err gt clkbias_err_worst
      let clkbias_err_worst = err
    end
  end
  let clkbias_reset = reset_sum/5
  let clkbias_eval = eval_sum/5
end

let ladder_mv = ladder_worst*1000
let input_mv = input_worst*1000
let clkbias_reset_frac = clkbias_reset/v(vdda)[0]
let clkbias_eval_frac = clkbias_eval/v(vdda)[0]
let clkbias_err_mv = clkbias_err_worst*1000
echo "ladder_mv = $&ladder_mv"
echo "input_mv = $&input_mv"
echo "clkbias_reset_v = $&clkbias_reset"
echo "clkbias_eval_v = $&clkbias_eval"
echo "clkbias_reset_frac = $&clkbias_reset_frac"
echo "clkbias_eval_frac = $&clkbias_eval_frac"
echo "clkbias_err_mv = $&clkbias_err_mv"
.endc
.end
