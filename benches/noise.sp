Kradroop comparator noise: .noise of both preamplifiers held at their integration-phase bias
.include $ROOT/spice/kd_frontend.spice

* Clocked front end at zero input. Its transient gives the integration time of each
* preamplifier of comparator 4: CLK at half supply to the first inverter after the
* preamplifier crossing half supply.
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.5
VREFH vrefh_src 0 {vcm + 0.1}
RREFH vrefh_src vrefh 10
VREFL vrefl_src 0 {vcm - 0.1}
RREFL vrefl_src vrefl 10
VCORE vcore_src 0 {2*vcm}
RCORE vcore_src vcore 0.5
VCLK clkin_src 0 PULSE(0 {vdd} 5n 50p 50p 1.95n 4n)
RCLK clkin_src clkin 50
Xfrontend vdda 0 vcore vrefh vrefl clkin therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkd kd_frontend
Cclkd clkd 0 20f

* Comparator held in evaluation: CLKIN high through the clock generator, CLKBIAS from its
* generator. The four preamplifier drains are held at mid-integration voltages by sources
* whose currents are summed into voltages, so the pairs' noise currents reach the output.
VHOLD hold_src 0 {vdd}
RHOLD hold_src clkin_hold 50
Xclkgen clkin_hold clk_hold clkb_hold clkd_hold vdda 0 kd_clkgen
Xclkbias clk_hold clkb_hold clkbias_hold vdda 0 kd_clkbias
Xdut inp inn clk_hold clkb_hold clkbias_hold outp outn vdda 0 kd_comparator
Xlatch outn outp q qb vdda 0 kd_outlatch
VINP inp 0 DC {vcm} AC 1
VINN inn 0 DC {vcm}

* NMOS drains start at the supply and trip the next stage about 0.6 V lower, PMOS drains
* start near ground and trip it at about 0.6 V
VFNP xdut.fnp 0 {vdd - 0.3}
VFNN xdut.fnn 0 {vdd - 0.3}
VRPP xdut.rpp 0 0.3
VRPN xdut.rpn 0 0.3

* differential drain currents in volts (1 V per A): NMOS pair, PMOS pair, and both
HN1 nmos_out nmos_mid VFNP 1
HN2 nmos_mid 0 VFNN -1
HP1 pmos_out pmos_mid VRPP 1
HP2 pmos_mid 0 VRPN -1
EB1 both_out both_mid nmos_out 0 1
EB2 both_mid 0 pmos_out 0 1

.control
tran 5p 15.2n 0 10p
let half = v(vdda)[0]/2
meas tran clk_edge when v(xfrontend.clk)=$&half rise=1 td=12n
* a preamplifier that does not trip within the phase is counted with the whole phase
let rnp_at = clk_edge + 2n
let rnn_at = clk_edge + 2n
let fpp_at = clk_edge + 2n
let fpn_at = clk_edge + 2n
meas tran rnp_at when v(xfrontend.xcomparator4.rnp)=$&half rise=1 td=$&clk_edge
meas tran rnn_at when v(xfrontend.xcomparator4.rnn)=$&half rise=1 td=$&clk_edge
meas tran fpp_at when v(xfrontend.xcomparator4.fpp)=$&half fall=1 td=$&clk_edge
meas tran fpn_at when v(xfrontend.xcomparator4.fpn)=$&half fall=1 td=$&clk_edge
let t_nmos = (rnp_at + rnn_at)/2 - clk_edge
let t_pmos = (fpp_at + fpn_at)/2 - clk_edge
let t_both = min(t_nmos, t_pmos)
set t_nmos = "$&t_nmos"
set t_pmos = "$&t_pmos"
set t_both = "$&t_both"

* The input-referred density of each output is weighted by the integrator's
* |sinc(pi f T)|^2 and integrated from 1 kHz, so flicker noise above 1 kHz is counted.
noise v(nmos_out) VINP dec 50 1k 100G
setplot previous
let weight = (sin(pi*frequency*$t_nmos)/(pi*frequency*$t_nmos))^2
let density = inoise_spectrum^2*weight
let total = integ(density)
let noise_nmos_mv = sqrt(total[length(total)-1])*1000
set noise_nmos_mv = "$&noise_nmos_mv"

noise v(pmos_out) VINP dec 50 1k 100G
setplot previous
let weight = (sin(pi*frequency*$t_pmos)/(pi*frequency*$t_pmos))^2
let density = inoise_spectrum^2*weight
let total = integ(density)
let noise_pmos_mv = sqrt(total[length(total)-1])*1000
set noise_pmos_mv = "$&noise_pmos_mv"

* both pairs' currents summed and integrated for the shorter of the two times
noise v(both_out) VINP dec 50 1k 100G
setplot previous
let weight = (sin(pi*frequency*$t_both)/(pi*frequency*$t_both))^2
let density = inoise_spectrum^2*weight
let total = integ(density)
let noise_mv = sqrt(total[length(total)-1])*1000

let t_nmos_ns = $t_nmos*1e9
let t_pmos_ns = $t_pmos*1e9
echo note: .noise estimate on transistors of both preamplifiers (pairs and tails and resets and discharge devices) without the latch and inverters and without the divider and ladder
echo t_nmos_ns = $&t_nmos_ns
echo t_pmos_ns = $&t_pmos_ns
echo noise_nmos_mv = $noise_nmos_mv
echo noise_pmos_mv = $noise_pmos_mv
echo noise_mv = $&noise_mv
.endc
.end
