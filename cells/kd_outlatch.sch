v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=RN}
C {opin.sym} -400 80 0 0 {name=p3 lab=Q}
C {opin.sym} -400 120 0 0 {name=p4 lab=QB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {NAND Q: pull-up on SN} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {NAND Q: pull-up on QB} 400 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 740 30 0 0 {name=l10 sig_type=std_logic lab=qs}
C {lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=SN}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {NAND Q: series pull-down} 760 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1100 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NAND Q: series pull-down} 1120 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1460 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l19 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {NAND QB: pull-up on RN} 1480 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l23 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {NAND QB: pull-up on Q} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 250 0 0 {name=l26 sig_type=std_logic lab=qr}
C {lab_pin.sym} -20 220 0 0 {name=l27 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {NAND QB: series pull-down} 40 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l29 sig_type=std_logic lab=qr}
C {lab_pin.sym} 380 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 220 0 0 {name=l31 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {NAND QB: series pull-down} 400 260 0 0 0.15 0.15 {}
T {Typed out by cells/type_sheets.py: change sizes there, not here.} -400 -200 0 0 0.25 0.25 {}
T {NAND SR latch. SN low sets Q, RN low clears it, both high hold.} -400 -170 0 0 0.25 0.25 {}
