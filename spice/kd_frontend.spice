* Kradroop front end: divider, ladder, clocks, CLKBIAS, seven comparators and their latches

.subckt kd_frontend VDDA VSS VCORE VREFH VREFL CLKIN THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 CLKD

* rail divider and reference ladder
Xdivider VCORE VDIV VSS kd_divider
Xladder VREFH VREFL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS kd_ladder

* clocks
Xclkgen CLKIN CLK CLKB CLKD VDDA VSS kd_clkgen
Xclkbias CLK CLKB CLKBIAS VDDA VSS kd_clkbias

* comparator k decides VDIV against TAPk; its latch holds THERMk through reset
Xcomparator1 VDIV TAP1 CLK CLKB CLKBIAS OUTP1 OUTN1 VDDA VSS kd_comparator
Xlatch1 OUTN1 OUTP1 THERM1 THERMB1 VDDA VSS kd_outlatch
Xcomparator2 VDIV TAP2 CLK CLKB CLKBIAS OUTP2 OUTN2 VDDA VSS kd_comparator
Xlatch2 OUTN2 OUTP2 THERM2 THERMB2 VDDA VSS kd_outlatch
Xcomparator3 VDIV TAP3 CLK CLKB CLKBIAS OUTP3 OUTN3 VDDA VSS kd_comparator
Xlatch3 OUTN3 OUTP3 THERM3 THERMB3 VDDA VSS kd_outlatch
Xcomparator4 VDIV TAP4 CLK CLKB CLKBIAS OUTP4 OUTN4 VDDA VSS kd_comparator
Xlatch4 OUTN4 OUTP4 THERM4 THERMB4 VDDA VSS kd_outlatch
Xcomparator5 VDIV TAP5 CLK CLKB CLKBIAS OUTP5 OUTN5 VDDA VSS kd_comparator
Xlatch5 OUTN5 OUTP5 THERM5 THERMB5 VDDA VSS kd_outlatch
Xcomparator6 VDIV TAP6 CLK CLKB CLKBIAS OUTP6 OUTN6 VDDA VSS kd_comparator
Xlatch6 OUTN6 OUTP6 THERM6 THERMB6 VDDA VSS kd_outlatch
Xcomparator7 VDIV TAP7 CLK CLKB CLKBIAS OUTP7 OUTN7 VDDA VSS kd_comparator
Xlatch7 OUTN7 OUTP7 THERM7 THERMB7 VDDA VSS kd_outlatch

* wire loads: VDIV and the clocks run along the row of seven comparators, about 260 um of metal 2
Ccw_vdiv VDIV VSS 40f
Ccw_tap1 TAP1 VSS 15f
Ccw_tap2 TAP2 VSS 15f
Ccw_tap3 TAP3 VSS 15f
Ccw_tap4 TAP4 VSS 15f
Ccw_tap5 TAP5 VSS 15f
Ccw_tap6 TAP6 VSS 15f
Ccw_tap7 TAP7 VSS 15f
Ccw_clk CLK VSS 50f
Ccw_clkb CLKB VSS 50f
Ccw_clkbias CLKBIAS VSS 50f
Ccw_clkd CLKD VSS 20f
Ccw_therm1 THERM1 VSS 20f
Ccw_therm2 THERM2 VSS 20f
Ccw_therm3 THERM3 VSS 20f
Ccw_therm4 THERM4 VSS 20f
Ccw_therm5 THERM5 VSS 20f
Ccw_therm6 THERM6 VSS 20f
Ccw_therm7 THERM7 VSS 20f

.ends kd_frontend
