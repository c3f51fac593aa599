Kradroop CLKBIAS generator alone, under the discharge gates of seven comparators

* supply, and complementary 250 MHz clocks with 100 ps edges through 50 ohm
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 0.5
VCLK clk_src 0 PULSE(0 {vdd} 2n 100p 100p 1.9n 4n)
RCLK clk_src clk 50
VCLKB clkb_src 0 PULSE({vdd} 0 2n 100p 100p 1.9n 4n)
RCLKB clkb_src clkb 50

Xclkbias clk clkb clkbias vdd 0 kd_clkbias

* The fourteen discharge devices of the PMOS preamplifiers. Their drains follow the
* preamplifier outputs, which in the front end at tt reach about 0.95 VDD 0.6 ns after
* the evaluating edge and are back at ground 0.9 ns after the reset edge.
VDRAIN drain_src 0 PULSE(0 {0.95*vdd} 2.15n 450p 500p 1.75n 4n)
RDRAIN drain_src drain 1k
XMD1 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD6 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD7 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD8 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD9 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD10 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD11 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD12 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD13 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD14 drain clkbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire clkbias 0 50f

.save v(clk) v(clkbias) v(vdd) i(VDD)

.control
tran 10p 124n 0 20p

* levels 200 ps before the ends of cycles 25 to 29, and their distance from those levels
* 1.5 ns after each edge
let half = v(vdd)[0]/2
let reset_sum = 0
let eval_sum = 0
let err_worst = 0
foreach edge 25 26 27 28 29
  meas tran t_rise when v(clk)=$&half rise=$edge
  meas tran t_fall when v(clk)=$&half fall=$edge
  let next = $edge + 1
  meas tran t_next when v(clk)=$&half rise=$&next
  let t_eval_end = t_fall - 0.2n
  let t_reset_end = t_next - 0.2n
  let t_after_rise = t_rise + 1.5n
  let t_after_fall = t_fall + 1.5n
  meas tran v_eval find v(clkbias) at=$&t_eval_end
  meas tran v_reset find v(clkbias) at=$&t_reset_end
  meas tran v_after_rise find v(clkbias) at=$&t_after_rise
  meas tran v_after_fall find v(clkbias) at=$&t_after_fall
  let reset_sum = reset_sum + v_reset
  let eval_sum = eval_sum + v_eval
  let err = max(abs(v_after_rise - v_eval), abs(v_after_fall - v_reset))
  if err gt err_worst
    let err_worst = err
  end
end

* supply power over cycles 25 to 29
meas tran t_start when v(clk)=$&half rise=25
meas tran t_stop when v(clk)=$&half rise=30
meas tran charge integ i(VDD) from=$&t_start to=$&t_stop

let vsupply = v(vdd)[0]
let reset_v = reset_sum/5
let eval_v = eval_sum/5
let reset_frac = reset_v/vsupply
let eval_frac = eval_v/vsupply
let err_mv = err_worst*1000
let power_mw = -charge/(t_stop - t_start)*vsupply*1000
echo "reset_v = $&reset_v"
echo "eval_v = $&eval_v"
echo "reset_frac = $&reset_frac"
echo "eval_frac = $&eval_frac"
echo "err_mv = $&err_mv"
echo "power_mw = $&power_mw"
.endc
.end
