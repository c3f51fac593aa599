v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/type_support_sheets.py: change sizes there, not here.} -400 -60 0 0 0.25 0.25 {}
C {ipin.sym} -400 30 0 0 {name=p1 lab=CLKIN}
C {opin.sym} -400 60 0 0 {name=p2 lab=CLK}
C {opin.sym} -400 90 0 0 {name=p3 lab=CLKB}
C {opin.sym} -400 120 0 0 {name=p4 lab=CLKD}
C {iopin.sym} -400 150 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=CLKIN}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input buffer} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MP0
L=0.15
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 180 300 0 0 {name=l6 sig_type=std_logic lab=CLKIN}
C {lab_pin.sym} 220 270 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l9 sig_type=std_logic lab=true1}
C {lab_pin.sym} 380 300 0 0 {name=l10 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 330 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP1
L=0.15
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 330 0 0 {name=l13 sig_type=std_logic lab=true1}
C {lab_pin.sym} 580 300 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 620 270 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 300 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN2
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l17 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 780 300 0 0 {name=l18 sig_type=std_logic lab=true1}
C {lab_pin.sym} 820 330 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP2
L=0.15
W=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 0 {name=l21 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 980 300 0 0 {name=l22 sig_type=std_logic lab=true1}
C {lab_pin.sym} 1020 270 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 300 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN3
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1180 300 0 0 {name=l26 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 1220 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {CLK driver, 300 fF} 1140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MP3
L=0.15
W=24.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 330 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1380 300 0 0 {name=l30 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 1420 270 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNTG
L=0.15
W=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 0 {name=l33 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1580 300 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 330 0 0 {name=l35 sig_type=std_logic lab=comp1_b}
C {lab_pin.sym} 1620 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {pass gate matches one inverter} 1540 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPTG
L=0.15
W=4.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 330 0 0 {name=l37 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 270 0 0 {name=l39 sig_type=std_logic lab=comp1_b}
C {lab_pin.sym} 1820 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN2B
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 0 {name=l41 sig_type=std_logic lab=comp2}
C {lab_pin.sym} -20 500 0 0 {name=l42 sig_type=std_logic lab=comp1_b}
C {lab_pin.sym} 20 530 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MP2B
L=0.15
W=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 530 0 0 {name=l45 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 180 500 0 0 {name=l46 sig_type=std_logic lab=comp1_b}
C {lab_pin.sym} 220 470 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 500 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MN3B
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 470 0 0 {name=l49 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 380 500 0 0 {name=l50 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 420 530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {CLKB driver, wider PMOS for the tail gates on CLKB} 340 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MP3B
L=0.15
W=43.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 530 0 0 {name=l53 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 580 500 0 0 {name=l54 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 620 470 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 500 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNX1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 470 0 0 {name=l57 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 780 500 0 0 {name=l58 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 820 530 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {cross-coupled pair aligns the phases} 740 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MPX1
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 530 0 0 {name=l61 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 980 500 0 0 {name=l62 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 1020 470 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 500 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNX2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 470 0 0 {name=l65 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 1180 500 0 0 {name=l66 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 1220 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPX2
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 530 0 0 {name=l69 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 1380 500 0 0 {name=l70 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 1420 470 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MNX3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 470 0 0 {name=l73 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1580 500 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 530 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {output pair pulls the slower edge} 1540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MPX3
L=0.15
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 530 0 0 {name=l77 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1780 500 0 0 {name=l78 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1820 470 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 500 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNX4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l81 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -20 700 0 0 {name=l82 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 730 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPX4
L=0.15
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 0 {name=l85 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 180 700 0 0 {name=l86 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 670 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 700 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 700 0 0 {name=RD1
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 670 0 0 {name=l89 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 400 730 0 0 {name=l90 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 380 700 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {sets the CLKD delay with CD} 340 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 700 0 0 {name=RD2
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l92 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 600 730 0 0 {name=l93 sig_type=std_logic lab=delay_rc}
C {lab_pin.sym} 580 700 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MND
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l95 sig_type=std_logic lab=delay_rc}
C {lab_pin.sym} 780 700 0 0 {name=l96 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 730 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 700 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {resets the delay node while CLK is high} 740 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=CD model=cap_mim_m3_1 W=3.75 L=3.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l99 sig_type=std_logic lab=delay_rc}
C {lab_pin.sym} 1000 730 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {poly R and MIM hold the delay across corners} 940 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MN4
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l101 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 1180 700 0 0 {name=l102 sig_type=std_logic lab=delay_rc}
C {lab_pin.sym} 1220 730 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 700 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {sized so the RC sets most of the delay} 1140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MP4
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 730 0 0 {name=l105 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 1380 700 0 0 {name=l106 sig_type=std_logic lab=delay_rc}
C {lab_pin.sym} 1420 670 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 700 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MN5
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 0 {name=l109 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1580 700 0 0 {name=l110 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 1620 730 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 700 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {CLKD driver, 20 fF} 1540 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MP5
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 730 0 0 {name=l113 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1780 700 0 0 {name=l114 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 1820 670 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 700 0 0 {name=l116 sig_type=std_logic lab=VDD}
