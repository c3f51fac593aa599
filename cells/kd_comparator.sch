v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CLKB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CLKBIAS}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=6 L=1.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=fnp}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {NMOS pair: 9 um2 for offset and for gate charge to balance the PMOS pair at 0.825 V} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=6 L=1.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=fnn}
C {lab_pin.sym} 380 30 0 0 {name=l6 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {NMOS pair, matched to M1} 400 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 740 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {clocked tail: wide, so the pair sets the current} 760 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=fnp}
C {lab_pin.sym} 1100 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {reset: weak and long, so the reset kick follows the PMOS side} 1120 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5 W=0.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=fnn}
C {lab_pin.sym} 1460 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {reset, as M4} 1480 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=rnp}
C {lab_pin.sym} 1820 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l23 sig_type=std_logic lab=fnp}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {dynamic inverter: 1 um2 against threshold mismatch} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=rnp}
C {lab_pin.sym} 20 250 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 220 0 0 {name=l27 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {dynamic inverter reset} 40 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l29 sig_type=std_logic lab=rnn}
C {lab_pin.sym} 380 190 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 220 0 0 {name=l31 sig_type=std_logic lab=fnn}
C {lab_pin.sym} 380 220 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {dynamic inverter, as M6} 400 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l33 sig_type=std_logic lab=rnn}
C {lab_pin.sym} 740 250 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 220 0 0 {name=l35 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 740 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {dynamic inverter reset} 760 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 250 0 0 {name=l37 sig_type=std_logic lab=knp}
C {lab_pin.sym} 1100 190 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 220 0 0 {name=l39 sig_type=std_logic lab=rnp}
C {lab_pin.sym} 1100 220 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {static inverter} 1120 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 0 {name=l41 sig_type=std_logic lab=knp}
C {lab_pin.sym} 1460 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 220 0 0 {name=l43 sig_type=std_logic lab=rnp}
C {lab_pin.sym} 1460 220 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {static inverter} 1480 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 0 0 {name=l45 sig_type=std_logic lab=knn}
C {lab_pin.sym} 1820 190 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 220 0 0 {name=l47 sig_type=std_logic lab=rnn}
C {lab_pin.sym} 1820 220 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {static inverter} 1840 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=knn}
C {lab_pin.sym} 20 470 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 440 0 0 {name=l51 sig_type=std_logic lab=rnn}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {static inverter} 40 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 440 0 0 {name=M14 W=12 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 470 0 0 {name=l53 sig_type=std_logic lab=rpp}
C {lab_pin.sym} 380 410 0 0 {name=l54 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 340 440 0 0 {name=l55 sig_type=std_logic lab=INP}
C {lab_pin.sym} 380 440 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {LVT pair: conducts at ss_cold and 0.90 V, 12 um2 for offset} 400 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 440 0 0 {name=M15 W=12 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l57 sig_type=std_logic lab=rpn}
C {lab_pin.sym} 740 410 0 0 {name=l58 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 700 440 0 0 {name=l59 sig_type=std_logic lab=INN}
C {lab_pin.sym} 740 440 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {LVT pair, matched to M14} 760 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 440 0 0 {name=M16 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=l61 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1100 410 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 440 0 0 {name=l63 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1100 440 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {clocked tail: LVT and wide for headroom at 1.62 V} 1120 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=M17 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 0 {name=l65 sig_type=std_logic lab=rpp}
C {lab_pin.sym} 1460 470 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 440 0 0 {name=l67 sig_type=std_logic lab=CLKBIAS}
C {lab_pin.sym} 1460 440 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {discharge on CLKBIAS: resets rpp within 2 ns at ss_cold} 1480 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=M18 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l69 sig_type=std_logic lab=rpn}
C {lab_pin.sym} 1820 470 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 440 0 0 {name=l71 sig_type=std_logic lab=CLKBIAS}
C {lab_pin.sym} 1820 440 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {discharge, as M17} 1840 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=fpp}
C {lab_pin.sym} 20 690 0 0 {name=l74 sig_type=std_logic lab=fpf}
C {lab_pin.sym} -20 660 0 0 {name=l75 sig_type=std_logic lab=rpp}
C {lab_pin.sym} 20 660 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {dynamic inverter: 0.5 um2 against threshold mismatch} 40 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l77 sig_type=std_logic lab=fpf}
C {lab_pin.sym} 380 690 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 660 0 0 {name=l79 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 380 660 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {footer: frees the reset of fpp from rpp} 400 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l81 sig_type=std_logic lab=fpp}
C {lab_pin.sym} 740 630 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 660 0 0 {name=l83 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 740 660 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {dynamic inverter reset} 760 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l85 sig_type=std_logic lab=fpn}
C {lab_pin.sym} 1100 690 0 0 {name=l86 sig_type=std_logic lab=fnf}
C {lab_pin.sym} 1060 660 0 0 {name=l87 sig_type=std_logic lab=rpn}
C {lab_pin.sym} 1100 660 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {dynamic inverter, as M19} 1120 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l89 sig_type=std_logic lab=fnf}
C {lab_pin.sym} 1460 690 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 660 0 0 {name=l91 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1460 660 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {footer, as M45} 1480 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l93 sig_type=std_logic lab=fpn}
C {lab_pin.sym} 1820 630 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 660 0 0 {name=l95 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1820 660 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {dynamic inverter reset} 1840 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l97 sig_type=std_logic lab=spp}
C {lab_pin.sym} 20 850 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l99 sig_type=std_logic lab=fpp}
C {lab_pin.sym} 20 880 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {static inverter} 40 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 0 {name=l101 sig_type=std_logic lab=spp}
C {lab_pin.sym} 380 910 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 880 0 0 {name=l103 sig_type=std_logic lab=fpp}
C {lab_pin.sym} 380 880 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {static inverter} 400 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 910 0 0 {name=l105 sig_type=std_logic lab=spn}
C {lab_pin.sym} 740 850 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 880 0 0 {name=l107 sig_type=std_logic lab=fpn}
C {lab_pin.sym} 740 880 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {static inverter} 760 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 0 0 {name=l109 sig_type=std_logic lab=spn}
C {lab_pin.sym} 1100 910 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 880 0 0 {name=l111 sig_type=std_logic lab=fpn}
C {lab_pin.sym} 1100 880 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {static inverter} 1120 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 910 0 0 {name=l113 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1460 850 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 880 0 0 {name=l115 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1460 880 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {output reset} 1480 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 910 0 0 {name=l117 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1820 850 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 880 0 0 {name=l119 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1820 880 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {output reset} 1840 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l121 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 1070 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l123 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 1100 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS} 40 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1130 0 0 {name=l125 sig_type=std_logic lab=ln}
C {lab_pin.sym} 380 1070 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 1100 0 0 {name=l127 sig_type=std_logic lab=lp}
C {lab_pin.sym} 380 1100 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS} 400 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l129 sig_type=std_logic lab=lp}
C {lab_pin.sym} 740 1130 0 0 {name=l130 sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 1100 0 0 {name=l131 sig_type=std_logic lab=ln}
C {lab_pin.sym} 740 1100 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS} 760 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l133 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1100 1130 0 0 {name=l134 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1060 1100 0 0 {name=l135 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1100 1100 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS} 1120 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l137 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1460 1130 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1100 0 0 {name=l139 sig_type=std_logic lab=rnn}
C {lab_pin.sym} 1460 1100 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {latch input, NMOS path} 1480 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l141 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1820 1130 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1100 0 0 {name=l143 sig_type=std_logic lab=spp}
C {lab_pin.sym} 1820 1100 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {latch input, PMOS path} 1840 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l145 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 1350 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1320 0 0 {name=l147 sig_type=std_logic lab=rnp}
C {lab_pin.sym} 20 1320 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {latch input, NMOS path} 40 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 0 {name=l149 sig_type=std_logic lab=xn}
C {lab_pin.sym} 380 1350 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1320 0 0 {name=l151 sig_type=std_logic lab=spn}
C {lab_pin.sym} 380 1320 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {latch input, PMOS path} 400 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1320 0 0 {name=M47 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1350 0 0 {name=l153 sig_type=std_logic lab=xp}
C {lab_pin.sym} 740 1290 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1320 0 0 {name=l155 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 740 1320 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {reset of the latch sources, against memory} 760 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1320 0 0 {name=M48 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1350 0 0 {name=l157 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1100 1290 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1320 0 0 {name=l159 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1100 1320 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {reset of the latch sources, against memory} 1120 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=M37 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 0 {name=l161 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1460 1350 0 0 {name=l162 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1420 1320 0 0 {name=l163 sig_type=std_logic lab=rnp}
C {lab_pin.sym} 1460 1320 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {extra discharge} 1480 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=M38 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l165 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1820 1350 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1320 0 0 {name=l167 sig_type=std_logic lab=knn}
C {lab_pin.sym} 1820 1320 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {extra discharge} 1840 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M39 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l169 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 1570 0 0 {name=l170 sig_type=std_logic lab=en2}
C {lab_pin.sym} -20 1540 0 0 {name=l171 sig_type=std_logic lab=spn}
C {lab_pin.sym} 20 1540 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {extra discharge} 40 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=M40 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1510 0 0 {name=l173 sig_type=std_logic lab=en2}
C {lab_pin.sym} 380 1570 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1540 0 0 {name=l175 sig_type=std_logic lab=fpp}
C {lab_pin.sym} 380 1540 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {extra discharge} 400 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1510 0 0 {name=l177 sig_type=std_logic lab=lp}
C {lab_pin.sym} 740 1570 0 0 {name=l178 sig_type=std_logic lab=ep1}
C {lab_pin.sym} 700 1540 0 0 {name=l179 sig_type=std_logic lab=rnn}
C {lab_pin.sym} 740 1540 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {extra discharge} 760 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1540 0 0 {name=M42 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 0 {name=l181 sig_type=std_logic lab=ep1}
C {lab_pin.sym} 1100 1570 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1540 0 0 {name=l183 sig_type=std_logic lab=knp}
C {lab_pin.sym} 1100 1540 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {extra discharge} 1120 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1540 0 0 {name=M43 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 0 {name=l185 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1460 1570 0 0 {name=l186 sig_type=std_logic lab=ep2}
C {lab_pin.sym} 1420 1540 0 0 {name=l187 sig_type=std_logic lab=spp}
C {lab_pin.sym} 1460 1540 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {extra discharge} 1480 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 0 {name=l189 sig_type=std_logic lab=ep2}
C {lab_pin.sym} 1820 1570 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1540 0 0 {name=l191 sig_type=std_logic lab=fpn}
C {lab_pin.sym} 1820 1540 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {extra discharge} 1840 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l193 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 1730 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l195 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 1760 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {buffer} 40 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1730 0 0 {name=l197 sig_type=std_logic lab=bp}
C {lab_pin.sym} 380 1790 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1760 0 0 {name=l199 sig_type=std_logic lab=lp}
C {lab_pin.sym} 380 1760 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {buffer} 400 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1760 0 0 {name=M51 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l201 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 740 1730 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1760 0 0 {name=l203 sig_type=std_logic lab=bp}
C {lab_pin.sym} 740 1760 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {output driver} 760 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1760 0 0 {name=M52 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 0 {name=l205 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1100 1790 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1760 0 0 {name=l207 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1100 1760 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {output driver} 1120 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1760 0 0 {name=M53 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 0 {name=l209 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1460 1730 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1760 0 0 {name=l211 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1460 1760 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {buffer} 1480 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 0 {name=l213 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1820 1790 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1760 0 0 {name=l215 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1820 1760 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {buffer} 1840 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M55 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l217 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 1950 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1980 0 0 {name=l219 sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 1980 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {output driver} 40 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1980 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1950 0 0 {name=l221 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 2010 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1980 0 0 {name=l223 sig_type=std_logic lab=bn}
C {lab_pin.sym} 380 1980 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {output driver} 400 2020 0 0 0.15 0.15 {}
C {capa.sym} 0 2200 0 0 {name=Ccw_fnp m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2170 0 0 {name=l225 sig_type=std_logic lab=fnp}
C {lab_pin.sym} 0 2230 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2200 0 0 {name=Ccw_fnn m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 2170 0 0 {name=l227 sig_type=std_logic lab=fnn}
C {lab_pin.sym} 120 2230 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2200 0 0 {name=Ccw_rpp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 2170 0 0 {name=l229 sig_type=std_logic lab=rpp}
C {lab_pin.sym} 240 2230 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2200 0 0 {name=Ccw_rpn m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 2170 0 0 {name=l231 sig_type=std_logic lab=rpn}
C {lab_pin.sym} 360 2230 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2200 0 0 {name=Ccw_ntail m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 2170 0 0 {name=l233 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 480 2230 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2200 0 0 {name=Ccw_ptail m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 2170 0 0 {name=l235 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 600 2230 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2200 0 0 {name=Ccw_lp m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 2170 0 0 {name=l237 sig_type=std_logic lab=lp}
C {lab_pin.sym} 720 2230 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2200 0 0 {name=Ccw_ln m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 2170 0 0 {name=l239 sig_type=std_logic lab=ln}
C {lab_pin.sym} 840 2230 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {Typed out by cells/type_sheets.py: change sizes there, not here.} -400 -200 0 0 0.25 0.25 {}
T {Four-stage dynamic comparator. Reset: CLK low, OUTP and OUTN high.} -400 -170 0 0 0.25 0.25 {}
T {INP above INN: OUTN falls and OUTP stays high.} -400 -140 0 0 0.25 0.25 {}
