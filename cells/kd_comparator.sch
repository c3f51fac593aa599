v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four-stage dynamic comparator. Reset: CLK low, OUTP and OUTN high.} 40 -260 0 0 0.3 0.3 {}
T {INP above INN: OUTN falls and OUTP stays high.} 40 -210 0 0 0.3 0.3 {}
T {NMOS-input preamplifier} 140 -60 0 0 0.25 0.25 {}
T {Dynamic inverter} 800 -60 0 0 0.25 0.25 {}
T {Static inverter} 1420 -60 0 0 0.25 0.25 {}
T {PMOS-input preamplifier} 140 1420 0 0 0.25 0.25 {}
T {Dynamic inverter with footer} 800 1420 0 0 0.25 0.25 {}
T {Static inverter} 1420 1420 0 0 0.25 0.25 {}
T {Regenerative latch with extra discharge paths} 2080 -60 0 0 0.25 0.25 {}
T {Output buffers} 4040 -60 0 0 0.25 0.25 {}
C {ipin.sym} 40 320 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 660 0 0 {name=p2 lab=INN}
C {ipin.sym} 40 100 0 0 {name=p3 lab=CLK}
C {ipin.sym} 40 840 0 0 {name=p4 lab=CLKB}
C {ipin.sym} 40 1260 0 0 {name=p5 lab=CLKBIAS}
C {opin.sym} 4640 320 0 0 {name=p6 lab=OUTP}
C {opin.sym} 4640 1060 0 0 {name=p7 lab=OUTN}
C {iopin.sym} 40 0 0 1 {name=p8 lab=VDD}
C {iopin.sym} 40 1400 0 1 {name=p9 lab=VSS}
N 220 0 220 70 {}
N 220 70 220 100 {}
N 580 0 580 70 {}
N 580 70 580 100 {}
N 220 130 220 180 {}
N 220 180 220 290 {}
N 580 130 580 260 {}
N 580 260 580 290 {}
N 220 350 220 380 {}
N 220 380 400 380 {}
N 400 380 580 380 {}
N 580 350 580 380 {}
N 400 380 400 430 {}
N 400 490 400 560 {}
N 400 460 400 490 {}
N 220 320 320 320 {}
N 480 320 580 320 {}
N 40 320 120 320 {}
N 120 320 180 320 {}
N 120 320 120 1040 {}
N 120 1040 180 1040 {}
N 40 660 680 660 {}
N 620 320 680 320 {}
N 680 320 680 660 {}
N 680 660 680 1040 {}
N 620 1040 680 1040 {}
N 220 180 840 180 {}
N 580 260 1240 260 {}
N 1240 180 1240 260 {}
N 880 0 880 150 {}
N 880 150 880 180 {}
N 1200 0 1200 150 {}
N 1200 150 1200 180 {}
N 880 460 880 490 {}
N 880 490 880 560 {}
N 1200 460 1200 490 {}
N 1200 490 1200 560 {}
N 880 210 880 320 {}
N 880 320 880 430 {}
N 1200 210 1200 350 {}
N 1200 350 1200 430 {}
N 880 320 1440 320 {}
N 1520 0 1520 150 {}
N 1520 150 1520 180 {}
N 1840 0 1840 150 {}
N 1840 150 1840 180 {}
N 1520 460 1520 490 {}
N 1520 490 1520 560 {}
N 1840 460 1840 490 {}
N 1840 490 1840 560 {}
N 1440 180 1480 180 {}
N 1440 180 1440 320 {}
N 1440 320 1440 460 {}
N 1440 460 1480 460 {}
N 1880 180 1920 180 {}
N 1920 180 1920 350 {}
N 1920 350 1920 460 {}
N 1880 460 1920 460 {}
N 1520 210 1520 290 {}
N 1520 290 1520 430 {}
N 1840 210 1840 290 {}
N 1840 290 1840 430 {}
N 1520 290 1600 290 {}
N 1760 290 1840 290 {}
N 1200 350 1920 350 {}
N 260 560 400 560 {}
N 400 560 880 560 {}
N 880 560 1200 560 {}
N 1200 560 1520 560 {}
N 1520 560 1840 560 {}
N 400 760 400 810 {}
N 400 810 400 840 {}
N 400 870 400 920 {}
N 220 920 220 1010 {}
N 220 920 400 920 {}
N 400 920 580 920 {}
N 580 920 580 1010 {}
N 220 1040 320 1040 {}
N 480 1040 580 1040 {}
N 220 1070 220 1120 {}
N 220 1120 220 1160 {}
N 220 1160 220 1230 {}
N 580 1070 580 1200 {}
N 580 1200 580 1230 {}
N 220 1260 220 1290 {}
N 220 1290 220 1400 {}
N 580 1260 580 1290 {}
N 580 1290 580 1400 {}
N 40 840 360 840 {}
N 40 1260 180 1260 {}
N 220 1120 840 1120 {}
N 580 1200 1240 1200 {}
N 1240 1120 1240 1200 {}
N 880 760 880 830 {}
N 880 830 880 860 {}
N 1200 760 1200 830 {}
N 1200 830 1200 860 {}
N 880 1280 880 1310 {}
N 880 1310 880 1400 {}
N 1200 1280 1200 1310 {}
N 1200 1310 1200 1400 {}
N 880 890 880 1000 {}
N 880 1000 880 1090 {}
N 1200 890 1200 1030 {}
N 1200 1030 1200 1090 {}
N 880 1150 880 1250 {}
N 1200 1150 1200 1250 {}
N 880 1120 960 1120 {}
N 1120 1120 1200 1120 {}
N 880 1000 1440 1000 {}
N 1520 760 1520 830 {}
N 1520 830 1520 860 {}
N 1840 760 1840 830 {}
N 1840 830 1840 860 {}
N 1520 1280 1520 1310 {}
N 1520 1310 1520 1400 {}
N 1840 1280 1840 1310 {}
N 1840 1310 1840 1400 {}
N 1440 860 1480 860 {}
N 1440 860 1440 1000 {}
N 1440 1000 1440 1280 {}
N 1440 1280 1480 1280 {}
N 1880 860 1920 860 {}
N 1920 860 1920 1030 {}
N 1920 1030 1920 1280 {}
N 1880 1280 1920 1280 {}
N 1520 890 1520 1100 {}
N 1520 1100 1520 1250 {}
N 1840 890 1840 1100 {}
N 1840 1100 1840 1250 {}
N 1520 1100 1600 1100 {}
N 1760 1100 1840 1100 {}
N 1200 1030 1920 1030 {}
N 260 760 400 760 {}
N 400 760 880 760 {}
N 880 760 1200 760 {}
N 1200 760 1520 760 {}
N 1520 760 1840 760 {}
N 2860 0 2860 150 {}
N 2860 150 2860 180 {}
N 2620 0 2620 150 {}
N 2620 150 2620 180 {}
N 2860 1260 2860 1290 {}
N 2860 1290 2860 1400 {}
N 2620 1260 2620 1290 {}
N 2620 1290 2620 1400 {}
N 2380 1260 2380 1290 {}
N 2380 1290 2380 1400 {}
N 2140 1260 2140 1290 {}
N 2140 1290 2140 1400 {}
N 2860 210 2860 260 {}
N 2860 260 2860 400 {}
N 2860 400 2860 620 {}
N 2860 620 2860 670 {}
N 2620 210 2620 260 {}
N 2620 260 2860 260 {}
N 2140 620 2140 670 {}
N 2140 620 2380 620 {}
N 2380 620 2860 620 {}
N 2380 620 2380 670 {}
N 2860 730 2860 1100 {}
N 2860 1100 2860 1230 {}
N 2620 990 2620 1100 {}
N 2620 1100 2620 1230 {}
N 2620 1100 2860 1100 {}
N 2620 900 2620 930 {}
N 2620 930 2620 960 {}
N 2380 730 2380 1230 {}
N 2140 730 2140 1230 {}
N 2760 700 2860 700 {}
N 2280 700 2380 700 {}
N 2040 700 2140 700 {}
N 3140 0 3140 150 {}
N 3140 150 3140 180 {}
N 3380 0 3380 150 {}
N 3380 150 3380 180 {}
N 3140 1260 3140 1290 {}
N 3140 1290 3140 1400 {}
N 3380 1260 3380 1290 {}
N 3380 1290 3380 1400 {}
N 3620 1260 3620 1290 {}
N 3620 1290 3620 1400 {}
N 3860 1260 3860 1290 {}
N 3860 1290 3860 1400 {}
N 3140 210 3140 260 {}
N 3140 260 3140 440 {}
N 3140 440 3140 620 {}
N 3140 620 3140 670 {}
N 3380 210 3380 260 {}
N 3140 260 3380 260 {}
N 3860 620 3860 670 {}
N 3620 620 3860 620 {}
N 3140 620 3620 620 {}
N 3620 620 3620 670 {}
N 3140 730 3140 1100 {}
N 3140 1100 3140 1230 {}
N 3380 990 3380 1100 {}
N 3380 1100 3380 1230 {}
N 3140 1100 3380 1100 {}
N 3380 900 3380 930 {}
N 3380 930 3380 960 {}
N 3620 730 3620 1230 {}
N 3860 730 3860 1230 {}
N 3140 700 3240 700 {}
N 3620 700 3720 700 {}
N 3860 700 3960 700 {}
N 2900 180 2920 180 {}
N 2920 180 2920 440 {}
N 2920 440 2920 700 {}
N 2900 700 2920 700 {}
N 3080 180 3100 180 {}
N 3080 180 3080 360 {}
N 3080 360 3080 400 {}
N 3080 400 3080 700 {}
N 3080 700 3100 700 {}
N 2860 400 3080 400 {}
N 2920 440 3140 440 {}
N 4160 0 4160 150 {}
N 4160 150 4160 180 {}
N 4480 0 4480 150 {}
N 4480 150 4480 180 {}
N 4160 460 4160 490 {}
N 4160 490 4160 560 {}
N 4480 460 4480 490 {}
N 4480 490 4480 560 {}
N 4160 760 4160 830 {}
N 4160 830 4160 860 {}
N 4480 760 4480 830 {}
N 4480 830 4480 860 {}
N 4160 1260 4160 1290 {}
N 4160 1290 4160 1400 {}
N 4480 1260 4480 1290 {}
N 4480 1290 4480 1400 {}
N 4080 180 4120 180 {}
N 4080 180 4080 360 {}
N 4080 360 4080 460 {}
N 4080 460 4120 460 {}
N 4400 180 4440 180 {}
N 4400 180 4400 320 {}
N 4400 320 4400 460 {}
N 4400 460 4440 460 {}
N 4080 860 4120 860 {}
N 4080 860 4080 1260 {}
N 4080 1260 4120 1260 {}
N 4400 860 4440 860 {}
N 4400 860 4400 1060 {}
N 4400 1060 4400 1260 {}
N 4400 1260 4440 1260 {}
N 4160 210 4160 320 {}
N 4160 320 4160 430 {}
N 4480 210 4480 320 {}
N 4480 320 4480 430 {}
N 4160 890 4160 1060 {}
N 4160 1060 4160 1230 {}
N 4480 890 4480 1060 {}
N 4480 1060 4480 1230 {}
N 4160 320 4400 320 {}
N 4160 1060 4400 1060 {}
N 4480 320 4640 320 {}
N 4480 1060 4640 1060 {}
N 3080 360 4080 360 {}
N 3860 620 4080 620 {}
N 4080 620 4080 860 {}
N 4160 560 4480 560 {}
N 4480 560 4560 560 {}
N 4160 760 4480 760 {}
N 4480 760 4560 760 {}
N 40 0 220 0 {}
N 220 0 580 0 {}
N 580 0 880 0 {}
N 880 0 1200 0 {}
N 1200 0 1520 0 {}
N 1520 0 1840 0 {}
N 1840 0 2620 0 {}
N 2620 0 2860 0 {}
N 2860 0 3140 0 {}
N 3140 0 3380 0 {}
N 3380 0 4160 0 {}
N 4160 0 4480 0 {}
N 40 1400 220 1400 {}
N 220 1400 300 1400 {}
N 300 1400 500 1400 {}
N 500 1400 580 1400 {}
N 580 1400 880 1400 {}
N 880 1400 1200 1400 {}
N 1200 1400 1520 1400 {}
N 1520 1400 1840 1400 {}
N 1840 1400 2140 1400 {}
N 2140 1400 2380 1400 {}
N 2380 1400 2620 1400 {}
N 2620 1400 2860 1400 {}
N 2860 1400 3140 1400 {}
N 3140 1400 3380 1400 {}
N 3380 1400 3620 1400 {}
N 3620 1400 3860 1400 {}
N 3860 1400 4160 1400 {}
N 4160 1400 4480 1400 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M1 W=18 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {18 um2. Its gate charge balances
the PMOS pair between ff_cold at
tap 1 and ss_cold at tap 7.} 231 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 1 {name=M2 W=18 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Matched to M1.} 569 350 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 460 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Clocked tail, wide so that
the pair sets the current.} 411 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Reset. Refills fnp within the reset
at ss_cold after 150 mV, so a rail that
crosses late in reset is judged on its
value at the edge. 1.5 um turns the
low-threshold M6 off early in reset, so
it fights M7 for less time.} 231 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 1 {name=M5 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {As M4.} 569 130 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 180 0 0 {name=M6 W=3 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {Low threshold, so rnp starts to rise
while fnp has fallen less: faster at
ss_cold for little lost gain. Two
fingers of 1.5/0.35 pull rnp up fast.
Its mismatch is divided by the NMOS
preamplifier gain.} 891 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 460 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Reset.} 891 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 180 0 1 {name=M8 W=3 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {As M6.} 1189 210 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 460 0 1 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {As M7.} 1189 490 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 180 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Static inverter.} 1531 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Static inverter.} 1531 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 180 0 1 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Static inverter.} 1829 210 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 460 0 1 {name=M13 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Static inverter.} 1829 490 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1040 0 0 {name=M14 W=18 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {LVT, so that it conducts at ss_cold
and 0.90 V. 18 um2 for offset, which
this pair sets at 0.75 V.} 231 1070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1040 0 1 {name=M15 W=18 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {Matched to M14.} 569 1070 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 840 0 0 {name=M16 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {Clocked tail. LVT and wide
for headroom at 1.62 V.} 411 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=M17 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Discharge on CLKBIAS, the load
in evaluation. W/L of 1 keeps its
mismatch off the input, and 1 um2
keeps the CLKBIAS load.} 60 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1260 0 1 {name=M18 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {As M17.} 569 1290 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1120 0 0 {name=M19 W=3 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Low threshold, so fpp starts to fall
when rpp has risen less: faster at
ss_cold for little lost gain. Two
fingers of 1.5/0.35: W/L 8.6 drains fpp
fast, 1 um2 against mismatch.} 891 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 860 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Reset.} 891 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1120 0 1 {name=M21 W=3 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {As M19.} 1189 1150 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 860 0 1 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {As M20.} 1189 890 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 860 0 0 {name=M23 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Static inverter. 1.5 um, as tall as
the row allows: its threshold spread
acts in full on the PMOS path.} 1531 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1280 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Static inverter, ratioed to M23.} 1531 1310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 860 0 1 {name=M25 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {As M23.} 1829 890 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1280 0 1 {name=M26 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {As M24.} 1829 1310 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 180 0 1 {name=M27 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Output reset. Least width: the reset
has 2 ns, and a narrow device fights
the discharge paths for less charge
and couples less CLK onto lp.} 2609 210 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 180 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {As M27.} 3391 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 180 0 1 {name=M29 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Cross-coupled PMOS.} 2849 210 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 180 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Cross-coupled PMOS.} 3151 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 700 0 1 {name=M31 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Cross-coupled NMOS. 1.3 um, as tall
as the row allows, for offset at ff_cold.} 2849 730 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 700 0 0 {name=M32 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {As M31.} 3151 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1260 0 1 {name=M33 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Latch input, NMOS path.} 2609 1290 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1260 0 1 {name=M34 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Latch input, PMOS path. 1.3 um, as
M31: the PMOS path hands the latch only
a small skew, so its threshold spread
counts in full.} 2849 1290 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1260 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Latch input, NMOS path.} 3391 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1260 0 0 {name=M36 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {As M34.} 3151 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 960 0 1 {name=M47 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Resets the latch sources against
memory. Least width, as M27.} 2609 990 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 960 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {As M47.} 3391 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=M38 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Extra discharge.} 3631 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1260 0 0 {name=M37 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Extra discharge.} 3631 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 700 0 0 {name=M40 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Extra discharge.} 3871 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1260 0 0 {name=M39 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Extra discharge.} 3871 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 1 {name=M42 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Extra discharge.} 2369 730 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1260 0 1 {name=M41 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Extra discharge.} 2369 1290 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 700 0 1 {name=M44 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Extra discharge.} 2129 730 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1260 0 1 {name=M43 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Extra discharge.} 2129 1290 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4140 180 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Buffer.} 4171 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4140 460 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Buffer.} 4171 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 180 0 0 {name=M51 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Output driver.} 4491 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4460 460 0 0 {name=M52 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Output driver.} 4491 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4140 860 0 0 {name=M53 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Buffer.} 4171 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4140 1260 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Buffer.} 4171 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 860 0 0 {name=M55 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Output driver.} 4491 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4460 1260 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Output driver.} 4491 1290 0 0 0.15 0.15 {}
T {The extra discharge paths conduct while
the winner has risen and the loser has not.} 2080 1420 0 0 0.2 0.2 {}
T {The buffers keep the state-dependent load
of kd_outlatch off lp and ln.} 4040 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 320 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 320 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 480 380 0 0 {name=l3 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 620 100 0 1 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 180 100 0 0 {name=l300 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 360 460 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_wire.sym} 720 180 0 0 {name=l7 sig_type=std_logic lab=fnp}
C {lab_wire.sym} 1020 260 0 0 {name=l8 sig_type=std_logic lab=fnn}
C {lab_pin.sym} 840 460 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1240 460 0 1 {name=l11 sig_type=std_logic lab=CLKB}
C {lab_wire.sym} 1320 320 0 0 {name=l12 sig_type=std_logic lab=rnp}
C {lab_pin.sym} 1600 290 0 1 {name=l13 sig_type=std_logic lab=knp}
C {lab_pin.sym} 1760 290 0 0 {name=l14 sig_type=std_logic lab=knn}
C {lab_wire.sym} 1680 350 0 0 {name=l15 sig_type=std_logic lab=rnn}
C {lab_pin.sym} 260 560 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 500 920 0 0 {name=l18 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 320 1040 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1040 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1260 0 1 {name=l22 sig_type=std_logic lab=CLKBIAS}
C {lab_wire.sym} 700 1120 0 0 {name=l23 sig_type=std_logic lab=rpp}
C {lab_wire.sym} 1000 1200 0 0 {name=l24 sig_type=std_logic lab=rpn}
C {lab_pin.sym} 960 1120 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1120 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 860 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1240 860 0 1 {name=l32 sig_type=std_logic lab=CLK}
C {lab_wire.sym} 1320 1000 0 0 {name=l34 sig_type=std_logic lab=fpp}
C {lab_pin.sym} 1600 1100 0 1 {name=l35 sig_type=std_logic lab=spp}
C {lab_pin.sym} 1760 1100 0 0 {name=l36 sig_type=std_logic lab=spn}
C {lab_wire.sym} 1680 1030 0 0 {name=l37 sig_type=std_logic lab=fpn}
C {lab_pin.sym} 260 760 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2760 700 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 700 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 700 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 900 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2860 1160 0 0 {name=l43 sig_type=std_logic lab=xp}
C {lab_wire.sym} 2380 980 0 0 {name=l44 sig_type=std_logic lab=ep1}
C {lab_wire.sym} 2140 980 0 0 {name=l45 sig_type=std_logic lab=ep2}
C {lab_wire.sym} 2740 260 0 0 {name=l46 sig_type=std_logic lab=lp}
C {lab_pin.sym} 3240 700 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 700 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 700 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 900 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3140 1160 0 0 {name=l51 sig_type=std_logic lab=xn}
C {lab_wire.sym} 3620 980 0 0 {name=l52 sig_type=std_logic lab=en1}
C {lab_wire.sym} 3860 980 0 0 {name=l53 sig_type=std_logic lab=en2}
C {lab_wire.sym} 3260 260 0 0 {name=l54 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2660 180 0 1 {name=l57 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2660 960 0 1 {name=l58 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3340 180 0 0 {name=l59 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3340 960 0 0 {name=l60 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2660 1260 0 1 {name=l61 sig_type=std_logic lab=rnn}
C {lab_pin.sym} 2900 1260 0 1 {name=l62 sig_type=std_logic lab=spp}
C {lab_pin.sym} 2420 700 0 1 {name=l64 sig_type=std_logic lab=knp}
C {lab_pin.sym} 2420 1260 0 1 {name=l63 sig_type=std_logic lab=rnn}
C {lab_pin.sym} 2180 700 0 1 {name=l66 sig_type=std_logic lab=fpn}
C {lab_pin.sym} 2180 1260 0 1 {name=l65 sig_type=std_logic lab=spp}
C {lab_pin.sym} 3340 1260 0 0 {name=l67 sig_type=std_logic lab=rnp}
C {lab_pin.sym} 3100 1260 0 0 {name=l68 sig_type=std_logic lab=spn}
C {lab_pin.sym} 3580 700 0 0 {name=l70 sig_type=std_logic lab=knn}
C {lab_pin.sym} 3580 1260 0 0 {name=l69 sig_type=std_logic lab=rnp}
C {lab_pin.sym} 3820 700 0 0 {name=l72 sig_type=std_logic lab=fpp}
C {lab_pin.sym} 3820 1260 0 0 {name=l71 sig_type=std_logic lab=spn}
C {lab_pin.sym} 4560 560 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4560 760 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 4280 320 0 0 {name=l75 sig_type=std_logic lab=bp}
C {lab_wire.sym} 4280 1060 0 0 {name=l76 sig_type=std_logic lab=bn}
C {sky130_fd_pr/nfet_01v8.sym} 320 1260 0 1 {name=M57 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Reset on CLKB.
Empties rpp.} 351 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1260 0 0 {name=M58 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {As M57.} 449 1290 0 1 0.15 0.15 {}
N 220 1160 300 1160 {}
N 300 1160 300 1230 {}
N 300 1260 300 1290 {}
N 300 1290 300 1400 {}
N 500 1200 580 1200 {}
N 500 1200 500 1230 {}
N 500 1260 500 1290 {}
N 500 1290 500 1400 {}
C {lab_pin.sym} 340 1260 0 1 {name=l200 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 460 1260 0 0 {name=l201 sig_type=std_logic lab=CLKB}
N 880 1250 880 1280 {}
N 1200 1250 1200 1280 {}
T {Late reset clocks} 140 1560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1640 0 0 {name=M60 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CLKB inverted for the M63 gate, so
M63 fills its channel one gate delay
after CLK rises, as the PMOS pair's
channel forms.} 251 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1760 0 0 {name=M59 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Empties the M63 gate in reset.} 251 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 1610 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 1640 0 0 {name=l302 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 240 1670 0 1 {name=l303 sig_type=std_logic lab=clk_late_p}
C {lab_pin.sym} 240 1640 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1730 0 1 {name=l305 sig_type=std_logic lab=clk_late_p}
C {lab_pin.sym} 200 1760 0 0 {name=l306 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 240 1790 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1760 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 1640 0 0 {name=M62 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {As M60, for M64.} 591 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1760 0 0 {name=M61 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {As M59.} 591 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 1610 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1640 0 0 {name=l310 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 580 1670 0 1 {name=l311 sig_type=std_logic lab=clk_late_n}
C {lab_pin.sym} 580 1640 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1730 0 1 {name=l313 sig_type=std_logic lab=clk_late_n}
C {lab_pin.sym} 540 1760 0 0 {name=l314 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 580 1790 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1760 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1760 0 0 {name=M63 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Dummy on rpn. Its channel fills as
clk_late_p rises and gives back the
charge that the PMOS pair takes from
rpn when its tail turns on, so rpn
stays near VSS. 0.13 um2 of gate is
enough and adds little to rpn.} 931 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1730 0 1 {name=l401 sig_type=std_logic lab=rpn}
C {lab_pin.sym} 880 1760 0 0 {name=l402 sig_type=std_logic lab=clk_late_p}
C {lab_pin.sym} 920 1790 0 1 {name=l403 sig_type=std_logic lab=rpn}
C {lab_pin.sym} 920 1760 0 1 {name=l404 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1760 0 0 {name=M64 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {As M63, on rpp.} 1271 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1730 0 1 {name=l405 sig_type=std_logic lab=rpp}
C {lab_pin.sym} 1220 1760 0 0 {name=l406 sig_type=std_logic lab=clk_late_n}
C {lab_pin.sym} 1260 1790 0 1 {name=l407 sig_type=std_logic lab=rpp}
C {lab_pin.sym} 1260 1760 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {In each discharge stack the device whose
gate falls in evaluation (knn, fpp, knp, fpn)
sits on the latch node, so the node between
the two starts high and never goes below VSS.} 3640 1440 0 0 0.15 0.15 {}
