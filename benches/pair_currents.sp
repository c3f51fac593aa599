Kradroop comparator input pairs: DC currents in the evaluation phase at both ends of the tap range
.param level=0.75

* clock held high through the clock generator, CLKBIAS at its evaluation level
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.5
VHOLD hold_src 0 {vdd}
RHOLD hold_src clkin_hold 50
Xclkgen clkin_hold clk_hold clkb_hold clkd_hold vdda 0 kd_clkgen
Xclkbias clk_hold clkb_hold clkbias_hold vdda 0 kd_clkbias
Xdut inp inn clk_hold clkb_hold clkbias_hold outp outn vdda 0 kd_comparator
Xlatch outn outp q qb vdda 0 kd_outlatch
VINP inp_src 0 {level}
RINP inp_src inp 100
VINN inn_src 0 {level}
RINN inn_src inn 100

* preamplifier drains held 0.3 V into their integration swing
VFNP xdut.fnp 0 {vdd - 0.3}
VFNN xdut.fnn 0 {vdd - 0.3}
VRPP xdut.rpp 0 0.3
VRPN xdut.rpn 0 0.3

.control
* The PMOS figure is what reaches the held drains, so it is net of the discharge devices.
foreach level 0.75 0.90
  alterparam level = $level
  reset
  op
  let nmos_pair_ua = -(i(vfnp) + i(vfnn))*1e6
  let pmos_pair_ua = (i(vrpp) + i(vrpn))*1e6
  let clkbias_v = v(clkbias_hold)
  if $level eq 0.75
    echo nmos_pair_ua_vcm0p75 = $&nmos_pair_ua
    echo pmos_pair_ua_vcm0p75 = $&pmos_pair_ua
    echo clkbias_v_vcm0p75 = $&clkbias_v
  else
    echo nmos_pair_ua_vcm0p90 = $&nmos_pair_ua
    echo pmos_pair_ua_vcm0p90 = $&pmos_pair_ua
    echo clkbias_v_vcm0p90 = $&clkbias_v
  end
end
.endc
.end
