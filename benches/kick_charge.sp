Kradroop kick charge: gate charge per evaluating edge at one comparator's inputs, both pairs and each pair alone
.include $ROOT/build/review/tails.spice

.param tap={tap}
.param vtap={0.725 + 0.025*tap}
.param diff=0.010

* clocks from the real generators, loaded by seven comparators as in the front end
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.5
VCLK clkin_src 0 PULSE(0 {vdd} 5n 50p 50p 1.95n 4n)
RCLK clkin_src clkin 50
Xclkgen clkin clk clkb clkd vdda 0 kd_clkgen
Xclkbias clk clkb clkbias vdda 0 kd_clkbias
Ccw_clk clk 0 50f
Ccw_clkb clkb 0 50f
Ccw_clkbias clkbias 0 50f

* inputs held by ideal sources, so each ammeter integrates the charge that a network would take
VP inp 0 {vtap + diff}
VN inn 0 {vtap}
Vboth_vdiv inp pb 0
Vboth_tap inn nb 0
Vnmos_vdiv inp pn 0
Vnmos_tap inn nn 0
Vpmos_vdiv inp pp 0
Vpmos_tap inn np 0
Xboth pb nb clk clkb clkbias ob1 ob2 vdda 0 kd_comparator
Xnmos pn nn clk clkb clkbias on1 on2 vdda 0 kd_comparator_pmos_off
Xpmos pp np clk clkb clkbias op1 op2 vdda 0 kd_comparator_nmos_off
Xload1 inp inn clk clkb clkbias ol1 ol2 vdda 0 kd_comparator
Xload2 inp inn clk clkb clkbias ol3 ol4 vdda 0 kd_comparator
Xload3 inp inn clk clkb clkbias ol5 ol6 vdda 0 kd_comparator
Xload4 inp inn clk clkb clkbias ol7 ol8 vdda 0 kd_comparator

.control
tran 2p 22n 0 5p
let half = v(vdda)[0]/2
meas tran t_rise when v(clk)=$&half rise=3 > /dev/null
meas tran t_fall when v(clk)=$&half fall=3 > /dev/null
let before_rise = t_rise - 0.1n
let before_fall = t_fall - 0.1n

* charge pushed out of the gates into the input node over the evaluation phase, and the
* largest amount pushed out or drawn in at any instant of it
foreach probe both_vdiv both_tap nmos_vdiv nmos_tap pmos_vdiv pmos_tap
  let q = integ(i(v$probe))
  meas tran q_start find q at=$&before_rise > /dev/null
  meas tran q_end find q at=$&before_fall > /dev/null
  meas tran q_high max q from=$&before_rise to=$&before_fall > /dev/null
  meas tran q_low min q from=$&before_rise to=$&before_fall > /dev/null
  let net_fc = (q_start - q_end)*1e15
  let out_fc = (q_start - q_low)*1e15
  let in_fc = (q_high - q_start)*1e15
  echo "net_fc_$probe = $&net_fc"
  echo "out_fc_$probe = $&out_fc"
  echo "in_fc_$probe = $&in_fc"
end
.endc
.end
