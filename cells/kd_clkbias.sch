v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/type_support_sheets.py: change sizes there, not here.} -400 -60 0 0 0.25 0.25 {}
C {ipin.sym} -400 30 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 60 0 0 {name=p2 lab=CLKB}
C {opin.sym} -400 90 0 0 {name=p3 lab=CLKBIAS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 150 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=RS1
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=upper_1}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {about 22 kohm, 80 uA} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 300 0 0 {name=RS2
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l4 sig_type=std_logic lab=upper_1}
C {lab_pin.sym} 200 330 0 0 {name=l5 sig_type=std_logic lab=upper_2}
C {lab_pin.sym} 180 300 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 300 0 0 {name=RS3
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l7 sig_type=std_logic lab=upper_2}
C {lab_pin.sym} 400 330 0 0 {name=l8 sig_type=std_logic lab=upper_3}
C {lab_pin.sym} 380 300 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=RS4
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l10 sig_type=std_logic lab=upper_3}
C {lab_pin.sym} 600 330 0 0 {name=l11 sig_type=std_logic lab=upper_4}
C {lab_pin.sym} 580 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 300 0 0 {name=RS5
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l13 sig_type=std_logic lab=upper_4}
C {lab_pin.sym} 800 330 0 0 {name=l14 sig_type=std_logic lab=upper_5}
C {lab_pin.sym} 780 300 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 300 0 0 {name=RS6
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l16 sig_type=std_logic lab=upper_5}
C {lab_pin.sym} 1000 330 0 0 {name=l17 sig_type=std_logic lab=upper_6}
C {lab_pin.sym} 980 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 300 0 0 {name=RS7
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l19 sig_type=std_logic lab=upper_6}
C {lab_pin.sym} 1200 330 0 0 {name=l20 sig_type=std_logic lab=bias_high}
C {lab_pin.sym} 1180 300 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 300 0 0 {name=RS8
L=7.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l22 sig_type=std_logic lab=bias_high}
C {lab_pin.sym} 1400 330 0 0 {name=l23 sig_type=std_logic lab=middle_1}
C {lab_pin.sym} 1380 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {middle units set the loaded swing} 1340 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 300 0 0 {name=RS9
L=7.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l25 sig_type=std_logic lab=middle_1}
C {lab_pin.sym} 1600 330 0 0 {name=l26 sig_type=std_logic lab=bias_low}
C {lab_pin.sym} 1580 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 300 0 0 {name=RS10
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 270 0 0 {name=l28 sig_type=std_logic lab=bias_low}
C {lab_pin.sym} 1800 330 0 0 {name=l29 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 1780 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {lower units a little longer to centre the levels} 1740 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 500 0 0 {name=RS11
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l31 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 0 530 0 0 {name=l32 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} -20 500 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 500 0 0 {name=RS12
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l34 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} 200 530 0 0 {name=l35 sig_type=std_logic lab=lower_3}
C {lab_pin.sym} 180 500 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 500 0 0 {name=RS13
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l37 sig_type=std_logic lab=lower_3}
C {lab_pin.sym} 400 530 0 0 {name=l38 sig_type=std_logic lab=lower_4}
C {lab_pin.sym} 380 500 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 500 0 0 {name=RS14
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l40 sig_type=std_logic lab=lower_4}
C {lab_pin.sym} 600 530 0 0 {name=l41 sig_type=std_logic lab=lower_5}
C {lab_pin.sym} 580 500 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 500 0 0 {name=RS15
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 470 0 0 {name=l43 sig_type=std_logic lab=lower_5}
C {lab_pin.sym} 800 530 0 0 {name=l44 sig_type=std_logic lab=lower_6}
C {lab_pin.sym} 780 500 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 500 0 0 {name=RS16
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 470 0 0 {name=l46 sig_type=std_logic lab=lower_6}
C {lab_pin.sym} 1000 530 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 500 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CH model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l49 sig_type=std_logic lab=bias_high}
C {lab_pin.sym} 1200 530 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {2 pF holds each level} 1140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=CL model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l51 sig_type=std_logic lab=bias_low}
C {lab_pin.sym} 1400 530 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 500 0 0 {name=MNH
L=0.15
W=28
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 470 0 0 {name=l53 sig_type=std_logic lab=bias_high}
C {lab_pin.sym} 1580 500 0 0 {name=l54 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1620 530 0 0 {name=l55 sig_type=std_logic lab=CLKBIAS}
C {lab_pin.sym} 1620 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {LVT throughout, wide NMOS helps the high level when hot} 1540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 500 0 0 {name=MPH
L=0.35
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 530 0 0 {name=l57 sig_type=std_logic lab=bias_high}
C {lab_pin.sym} 1780 500 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1820 470 0 0 {name=l59 sig_type=std_logic lab=CLKBIAS}
C {lab_pin.sym} 1820 500 0 0 {name=l60 sig_type=std_logic lab=bias_high}
T {PMOS carries the high level when cold, well on its level} 1740 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MNL
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l61 sig_type=std_logic lab=bias_low}
C {lab_pin.sym} -20 700 0 0 {name=l62 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 730 0 0 {name=l63 sig_type=std_logic lab=CLKBIAS}
C {lab_pin.sym} 20 700 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {NMOS carries the low level} -60 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 700 0 0 {name=MPL
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 0 {name=l65 sig_type=std_logic lab=bias_low}
C {lab_pin.sym} 180 700 0 0 {name=l66 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 670 0 0 {name=l67 sig_type=std_logic lab=CLKBIAS}
C {lab_pin.sym} 220 700 0 0 {name=l68 sig_type=std_logic lab=bias_low}
T {well on its level} 140 745 0 0 0.2 0.2 {}
