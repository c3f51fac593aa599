v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLKBIAS generator. CLKBIAS is bias_high while CLK is low (reset) and bias_low while CLK is high (evaluation).} -400 -120 0 0 0.3 0.3 {}
C {ipin.sym} 500 680 0 0 {name=p1 lab=CLK}
C {ipin.sym} 500 920 0 0 {name=p2 lab=CLKB}
C {opin.sym} 1100 800 0 0 {name=p3 lab=CLKBIAS}
C {iopin.sym} -240 0 0 1 {name=p4 lab=VDD}
C {iopin.sym} -240 1360 0 1 {name=p5 lab=VSS}
N -240 0 0 0 {}
N 0 0 0 50 {}
N 0 110 0 130 {}
N 0 190 0 210 {}
N 0 270 0 290 {}
N 0 350 0 370 {}
N 0 430 0 450 {}
N 0 510 0 530 {}
N 0 590 0 600 {}
N 0 600 0 610 {}
N 0 670 0 690 {}
N 0 750 0 760 {}
N 0 760 0 770 {}
N 0 830 0 850 {}
N 0 910 0 930 {}
N 0 990 0 1010 {}
N 0 1070 0 1090 {}
N 0 1150 0 1170 {}
N 0 1230 0 1250 {}
N 0 1310 0 1360 {}
N -240 1360 200 1360 {}
N -80 80 -80 1360 {}
N -80 80 -20 80 {}
N -80 160 -20 160 {}
N -80 240 -20 240 {}
N -80 320 -20 320 {}
N -80 400 -20 400 {}
N -80 480 -20 480 {}
N -80 560 -20 560 {}
N -80 640 -20 640 {}
N -80 720 -20 720 {}
N -80 800 -20 800 {}
N -80 880 -20 880 {}
N -80 960 -20 960 {}
N -80 1040 -20 1040 {}
N -80 1120 -20 1120 {}
N -80 1200 -20 1200 {}
N -80 1280 -20 1280 {}
N 0 600 200 600 {}
N 200 600 600 600 {}
N 600 600 860 600 {}
N 200 600 200 630 {}
N 200 690 200 710 {}
N 0 760 200 760 {}
N 200 760 360 760 {}
N 200 760 200 790 {}
N 200 850 200 1360 {}
N 360 760 360 1000 {}
N 360 1000 600 1000 {}
N 600 1000 860 1000 {}
N 600 600 600 650 {}
N 860 600 860 650 {}
N 600 680 600 650 {}
N 860 680 980 680 {}
N 600 710 600 800 {}
N 860 710 860 800 {}
N 600 800 860 800 {}
N 860 800 1100 800 {}
N 600 890 600 800 {}
N 860 890 860 800 {}
N 600 1000 600 950 {}
N 860 1000 860 950 {}
N 600 920 600 950 {}
N 860 920 980 920 {}
N 500 680 560 680 {}
N 500 920 560 920 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 80 0 0 {name=RS1
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 160 0 0 {name=RS2
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 240 0 0 {name=RS3
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 320 0 0 {name=RS4
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 400 0 0 {name=RS5
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 480 0 0 {name=RS6
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 560 0 0 {name=RS7
L=4.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 640 0 0 {name=RS8
L=7.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 720 0 0 {name=RS9
L=7.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 800 0 0 {name=RS10
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 880 0 0 {name=RS11
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 960 0 0 {name=RS12
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1040 0 0 {name=RS13
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1120 0 0 {name=RS14
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1200 0 0 {name=RS15
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1280 0 0 {name=RS16
L=4.72
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_wire.sym} 0 120 0 0 {name=l1 sig_type=std_logic lab=upper_1}
C {lab_wire.sym} 0 200 0 0 {name=l2 sig_type=std_logic lab=upper_2}
C {lab_wire.sym} 0 280 0 0 {name=l3 sig_type=std_logic lab=upper_3}
C {lab_wire.sym} 0 360 0 0 {name=l4 sig_type=std_logic lab=upper_4}
C {lab_wire.sym} 0 440 0 0 {name=l5 sig_type=std_logic lab=upper_5}
C {lab_wire.sym} 0 520 0 0 {name=l6 sig_type=std_logic lab=upper_6}
C {lab_wire.sym} 0 680 0 0 {name=l8 sig_type=std_logic lab=middle_1}
C {lab_wire.sym} 0 840 0 0 {name=l10 sig_type=std_logic lab=lower_1}
C {lab_wire.sym} 0 920 0 0 {name=l11 sig_type=std_logic lab=lower_2}
C {lab_wire.sym} 0 1000 0 0 {name=l12 sig_type=std_logic lab=lower_3}
C {lab_wire.sym} 0 1080 0 0 {name=l13 sig_type=std_logic lab=lower_4}
C {lab_wire.sym} 0 1160 0 0 {name=l14 sig_type=std_logic lab=lower_5}
C {lab_wire.sym} 0 1240 0 0 {name=l15 sig_type=std_logic lab=lower_6}
C {lab_wire.sym} 120 600 0 0 {name=l7 sig_type=std_logic lab=bias_high}
C {lab_wire.sym} 120 760 0 0 {name=l9 sig_type=std_logic lab=bias_low}
T {Upper units, 1.34 kOhm each. The whole
string is 22.7 kOhm (80 uA at 1.8 V), stiff
against the 40 kOhm that the fourteen
switched discharge gates put across
its middle.} -100 260 0 1 0.2 0.2 {}
T {Middle units put the unloaded taps at
0.41 and 0.59 VDD, so the switched load
pulls them in to about 0.43 and 0.565 VDD.} -100 640 0 1 0.2 0.2 {}
T {Lower units a little longer than the
upper ones, to center the loaded levels
on VDD/2.} -100 1020 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 660 0 0 {name=CH model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 710 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 820 0 0 {name=CL model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {CH and CL, about 2 pF each. The 22 fC
taken at each clock edge is an 11 mV step.} 215 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 680 0 0 {name=MNH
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
T {LVT, since a standard NMOS does not pass
0.56 VDD at ss_cold. Wide, because it carries
the high level when hot and holds CLKBIAS
against the drain kick of the discharge gates.} 871 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 680 2 1 {name=MPH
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
T {Carries the high level when cold. Well
on bias_high, so no body effect. 0.35 is
the shortest LVT PMOS.} 611 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 920 2 1 {name=MNL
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
T {Carries the low level, where the NMOS
has the most overdrive.} 871 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 920 0 0 {name=MPL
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
T {Well on bias_low. Smallest switch, since
a PMOS has little overdrive at 0.44 VDD.} 611 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 680 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 920 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 680 0 0 {name=l19 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 820 920 0 0 {name=l20 sig_type=std_logic lab=CLK}
