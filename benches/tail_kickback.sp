Kradroop kickback with each input pair's tail held off in turn, beside the whole comparator
.include $ROOT/spice/kd_frontend.spice
.include $ROOT/build/review/tails.spice

.param tap=4
.param vrail={2*(0.725 + 0.025*tap + 0.010)}

VCLK clkin_src 0 PULSE(0 {vdd} 20n 50p 50p 1.95n 4n)
RCLK clkin_src clkin 50

* three front ends, each with its own supply, rail and references
Xboth vdda_b 0 vcore_b vrefh_b vrefl_b clkin tb1 tb2 tb3 tb4 tb5 tb6 tb7 clkd_b kd_frontend
Xnmos vdda_n 0 vcore_n vrefh_n vrefl_n clkin tn1 tn2 tn3 tn4 tn5 tn6 tn7 clkd_n kd_frontend_pmos_off
Xpmos vdda_p 0 vcore_p vrefh_p vrefl_p clkin tp1 tp2 tp3 tp4 tp5 tp6 tp7 clkd_p kd_frontend_nmos_off
VDDAB sb 0 {vdd}
RDDAB sb vdda_b 0.5
VDDAN sn 0 {vdd}
RDDAN sn vdda_n 0.5
VDDAP sp 0 {vdd}
RDDAP sp vdda_p 0.5
VCB cb 0 {vrail}
RCB cb vcore_b 0.5
VCN cn 0 {vrail}
RCN cn vcore_n 0.5
VCP cp 0 {vrail}
RCP cp vcore_p 0.5
VHB hb 0 0.925
RHB hb vrefh_b 10
VLB lb 0 0.725
RLB lb vrefl_b 10
VHN hn 0 0.925
RHN hn vrefh_n 10
VLN ln 0 0.725
RLN ln vrefl_n 10
VHP hp 0 0.925
RHP hp vrefh_p 10
VLP lp 0 0.725
RLP lp vrefl_p 10

.control
foreach tapno 1 4 7
  alterparam tap = $tapno
  reset
  tran 10p 44n 0 20p
  foreach unit both nmos pmos
    let worst = 0
    foreach node vdiv tap1 tap2 tap3 tap4 tap5 tap6 tap7
      meas tran ref avg v(x{$unit}.{$node}) from=18n to=19.5n
      meas tran top max v(x{$unit}.{$node}) from=20n to=44n
      meas tran bottom min v(x{$unit}.{$node}) from=20n to=44n
      let kick = max(top - ref, ref - bottom)*1000
      if kick gt worst
        let worst = kick
      end
    end
    echo "kick_{$unit}_tap{$tapno}_mv = $&worst"
  end
end
.endc
.end
