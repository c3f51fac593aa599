v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator. CLK follows CLKIN, CLKB is its complement, and CLKD is CLKB delayed so that it rises about 0.7 of a period after CLK.} 0 -600 0 0 0.3 0.3 {}
C {ipin.sym} 40 -340 0 0 {name=p1 lab=CLKIN}
C {opin.sym} 1800 -340 0 0 {name=p2 lab=CLK}
C {opin.sym} 1800 60 0 0 {name=p3 lab=CLKB}
C {opin.sym} 1800 520 0 0 {name=p4 lab=CLKD}
C {iopin.sym} 0 -460 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 -220 0 1 {name=p6 lab=VSS}
N 0 -460 1580 -460 {}
N 0 -220 1580 -220 {}
N 80 -60 1580 -60 {}
N 80 180 1580 180 {}
N 680 400 1100 400 {}
N 80 640 1100 640 {}
N 40 -340 160 -340 {}
N 220 -340 440 -340 {}
N 500 -340 720 -340 {}
N 780 -340 1060 -340 {}
N 1060 -340 1240 -340 {}
N 1300 -340 1580 -340 {}
N 1580 -340 1800 -340 {}
N 220 -460 220 -430 {}
N 220 -400 220 -430 {}
N 220 -370 220 -340 {}
N 220 -340 220 -310 {}
N 220 -250 220 -220 {}
N 220 -280 220 -250 {}
N 160 -400 160 -340 {}
N 160 -340 160 -280 {}
N 160 -400 180 -400 {}
N 160 -280 180 -280 {}
N 500 -460 500 -430 {}
N 500 -400 500 -430 {}
N 500 -370 500 -340 {}
N 500 -340 500 -310 {}
N 500 -250 500 -220 {}
N 500 -280 500 -250 {}
N 440 -400 440 -340 {}
N 440 -340 440 -280 {}
N 440 -400 460 -400 {}
N 440 -280 460 -280 {}
N 780 -460 780 -430 {}
N 780 -400 780 -430 {}
N 780 -370 780 -340 {}
N 780 -340 780 -310 {}
N 780 -250 780 -220 {}
N 780 -280 780 -250 {}
N 720 -400 720 -340 {}
N 720 -340 720 -280 {}
N 720 -400 740 -400 {}
N 720 -280 740 -280 {}
N 1060 -460 1060 -430 {}
N 1060 -400 1060 -430 {}
N 1060 -370 1060 -340 {}
N 1060 -340 1060 -310 {}
N 1060 -250 1060 -220 {}
N 1060 -280 1060 -250 {}
N 1300 -460 1300 -430 {}
N 1300 -400 1300 -430 {}
N 1300 -370 1300 -340 {}
N 1300 -340 1300 -310 {}
N 1300 -250 1300 -220 {}
N 1300 -280 1300 -250 {}
N 1240 -400 1240 -340 {}
N 1240 -340 1240 -280 {}
N 1240 -400 1260 -400 {}
N 1240 -280 1260 -280 {}
N 1580 -460 1580 -430 {}
N 1580 -400 1580 -430 {}
N 1580 -370 1580 -340 {}
N 1580 -340 1580 -310 {}
N 1580 -250 1580 -220 {}
N 1580 -280 1580 -250 {}
N 220 0 500 0 {}
N 220 60 500 60 {}
N 500 60 720 60 {}
N 180 30 160 30 {}
N 160 30 160 -60 {}
N 220 30 340 30 {}
N 500 30 620 30 {}
N 620 30 620 -60 {}
N 780 60 1060 60 {}
N 1060 60 1240 60 {}
N 1300 60 1580 60 {}
N 1580 60 1800 60 {}
N 780 -60 780 -30 {}
N 780 0 780 -30 {}
N 780 30 780 60 {}
N 780 60 780 90 {}
N 780 150 780 180 {}
N 780 120 780 150 {}
N 720 0 720 60 {}
N 720 60 720 120 {}
N 720 0 740 0 {}
N 720 120 740 120 {}
N 1060 -60 1060 -30 {}
N 1060 0 1060 -30 {}
N 1060 30 1060 60 {}
N 1060 60 1060 90 {}
N 1060 150 1060 180 {}
N 1060 120 1060 150 {}
N 1300 -60 1300 -30 {}
N 1300 0 1300 -30 {}
N 1300 30 1300 60 {}
N 1300 60 1300 90 {}
N 1300 150 1300 180 {}
N 1300 120 1300 150 {}
N 1240 0 1240 60 {}
N 1240 60 1240 120 {}
N 1240 0 1260 0 {}
N 1240 120 1260 120 {}
N 1580 -60 1580 -30 {}
N 1580 0 1580 -30 {}
N 1580 30 1580 60 {}
N 1580 60 1580 90 {}
N 1580 150 1580 180 {}
N 1580 120 1580 150 {}
N 200 260 200 290 {}
N 200 350 200 390 {}
N 200 450 200 520 {}
N 200 520 400 520 {}
N 400 520 580 520 {}
N 580 520 760 520 {}
N 140 320 140 640 {}
N 140 320 180 320 {}
N 140 420 180 420 {}
N 400 520 400 550 {}
N 400 610 400 640 {}
N 580 520 580 550 {}
N 580 580 580 610 {}
N 580 610 580 640 {}
N 820 520 1040 520 {}
N 1100 520 1800 520 {}
N 820 400 820 430 {}
N 820 460 820 430 {}
N 820 490 820 520 {}
N 820 520 820 550 {}
N 820 610 820 640 {}
N 820 580 820 610 {}
N 760 460 760 520 {}
N 760 520 760 580 {}
N 760 460 780 460 {}
N 760 580 780 580 {}
N 1100 400 1100 430 {}
N 1100 460 1100 430 {}
N 1100 490 1100 520 {}
N 1100 520 1100 550 {}
N 1100 610 1100 640 {}
N 1100 580 1100 610 {}
N 1040 460 1040 520 {}
N 1040 520 1040 580 {}
N 1040 460 1060 460 {}
N 1040 580 1060 580 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=MN0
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP0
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
T {Input buffer. PMOS three times the
NMOS for even edges, as in every
stage here.} 231 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -280 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 0 {name=MP1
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
T {Same as the buffer. The pass gate
below matches its delay.} 511 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -280 0 0 {name=MN2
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -400 0 0 {name=MP2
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
T {Predriver, about a third
of the CLK driver.} 791 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -280 0 0 {name=MNX2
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 -400 0 0 {name=MPX2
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
T {Weak cross-coupled pair with
MNX1/MPX1, which pulls true2_b
and comp2 into step.} 1071 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -280 0 0 {name=MN3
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 -400 0 0 {name=MP3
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
T {CLK driver for about 300 fF of
comparator gates and wire.} 1311 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -280 0 0 {name=MNX4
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
C {sky130_fd_pr/pfet_01v8.sym} 1560 -400 0 0 {name=MPX4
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
T {Output pair. With MNX3/MPX3 it pulls
the late edge, so CLK and CLKB cross
within 30 ps.} 1591 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 30 0 0 {name=MNTG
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
T {Pass gate in place of an inverter,
so CLKB has as many stage delays
as CLK.} 231 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 30 2 1 {name=MPTG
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
T {Sized with MNTG so that the pass
gate delays in_b as long as MN1/MP1.} 511 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=MN2B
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
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MP2B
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
T {As MN2/MP2} 791 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 120 0 0 {name=MNX1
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPX1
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
T {Other half of the pair, as MNX2/MPX2} 1071 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 120 0 0 {name=MN3B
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP3B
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
T {CLKB driver. PMOS 1.8 times MP3,
because CLKB also drives the
comparators' LVT PMOS tail gates.} 1311 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 120 0 0 {name=MNX3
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
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPX3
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
T {As MNX4/MPX4} 1591 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 320 0 0 {name=RD1
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 420 0 0 {name=RD2
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {Two 10 um units, about 21 kOhm each
in simulation (the R label reads low).
With CD they put the CLKD edge about
2.8 ns after CLK at tt.} 215 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 580 0 0 {name=CD model=cap_mim_m3_1 W=3.75 L=3.75 MF=1 spiceprefix=X}
T {About 31 fF. Poly and MIM vary
less over the corners than gates.} 415 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 580 0 0 {name=MND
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
T {Empties delay_rc while CLK is
high, so every edge starts at 0 V.} 591 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 580 0 0 {name=MN4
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
C {sky130_fd_pr/pfet_01v8.sym} 800 460 0 0 {name=MP4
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
T {Plain 2/6. A skewed switching point
here added spread of its own.} 831 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 580 0 0 {name=MN5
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
C {sky130_fd_pr/pfet_01v8.sym} 1080 460 0 0 {name=MP5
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
T {CLKD driver for about 20 fF} 1111 610 0 0 0.15 0.15 {}
C {lab_wire.sym} 330 -340 0 0 {name=l1 sig_type=std_logic lab=in_b}
C {lab_wire.sym} 610 -340 0 0 {name=l2 sig_type=std_logic lab=true1}
C {lab_wire.sym} 920 -340 0 0 {name=l3 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 1020 -400 0 0 {name=l4 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 1020 -280 0 0 {name=l5 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 1540 -400 0 0 {name=l6 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1540 -280 0 0 {name=l7 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 80 -60 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 180 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 360 0 0 0 {name=l10 sig_type=std_logic lab=in_b}
C {lab_wire.sym} 680 60 0 0 {name=l11 sig_type=std_logic lab=comp1_b}
C {lab_pin.sym} 340 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 60 0 0 {name=l14 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 1020 0 0 0 {name=l15 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 1020 120 0 0 {name=l16 sig_type=std_logic lab=true2_b}
C {lab_pin.sym} 1540 0 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1540 120 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 200 260 0 0 {name=l19 sig_type=std_logic lab=CLKB}
C {lab_wire.sym} 200 370 0 0 {name=l20 sig_type=std_logic lab=delay_1}
C {lab_wire.sym} 680 520 0 0 {name=l21 sig_type=std_logic lab=delay_rc}
C {lab_pin.sym} 540 580 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_wire.sym} 930 520 0 0 {name=l23 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 680 400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 640 0 0 {name=l25 sig_type=std_logic lab=VSS}
