v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND SR latch. SN low sets Q, RN low clears it, both high hold.} -640 -340 0 0 0.3 0.3 {}
C {ipin.sym} -640 0 0 0 {name=p1 lab=SN}
C {ipin.sym} -640 300 0 0 {name=p2 lab=RN}
C {opin.sym} 640 180 0 0 {name=p3 lab=Q}
C {opin.sym} 640 -80 0 0 {name=p4 lab=QB}
C {iopin.sym} -640 -240 0 1 {name=p5 lab=VDD}
C {iopin.sym} -640 220 0 1 {name=p6 lab=VSS}
N -640 -240 460 -240 {}
N -640 220 320 220 {}
N -460 -240 -460 -190 {}
N -460 -190 -460 -160 {}
N -180 -240 -180 -190 {}
N -180 -190 -180 -160 {}
N 180 -240 180 -190 {}
N 180 -190 180 -160 {}
N 460 -240 460 -190 {}
N 460 -190 460 -160 {}
N -460 -130 -460 -80 {}
N -180 -130 -180 -80 {}
N -460 -80 -320 -80 {}
N -320 -80 -180 -80 {}
N -320 -80 -320 -30 {}
N -320 30 -320 90 {}
N -320 120 -320 150 {}
N -320 150 -320 220 {}
N -320 0 -200 0 {}
N 180 -130 180 -80 {}
N 460 -130 460 -80 {}
N 180 -80 320 -80 {}
N 320 -80 460 -80 {}
N 320 -80 320 -30 {}
N 320 30 320 90 {}
N 320 120 320 150 {}
N 320 150 320 220 {}
N 320 0 200 0 {}
N -640 0 -540 0 {}
N -540 0 -360 0 {}
N -540 -160 -540 0 {}
N -540 -160 -500 -160 {}
N -180 -80 -180 -40 {}
N -180 -40 80 -40 {}
N 80 -160 80 -40 {}
N 80 -40 80 120 {}
N 80 120 80 180 {}
N 80 -160 140 -160 {}
N 80 120 280 120 {}
N 80 180 640 180 {}
N 180 -80 180 -20 {}
N 180 -20 -80 -20 {}
N -80 -160 -80 -20 {}
N -80 -20 -80 120 {}
N -140 -160 -80 -160 {}
N -280 120 -80 120 {}
N 460 -80 640 -80 {}
N 500 -160 540 -160 {}
N 540 -160 540 0 {}
N 360 0 540 0 {}
N 540 0 540 300 {}
N -640 300 540 300 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 -160 0 0 {name=M1
W=0.84
L=0.15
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
T {Minimum L for speed. 0.84 keeps
the load on OUTP light.} -449 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -160 0 1 {name=M2
W=0.84
L=0.15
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
T {Feedback pull-up, sized as M1
so Q rises alike through either} -191 -128 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 0 0 0 {name=M3
W=0.84
L=0.15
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
T {Series pull-down. Two at 0.84 pull
about as hard as one pull-up.} -309 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 1 {name=M4
W=0.84
L=0.15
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
T {Same as M3, so the stack is even} -331 150 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -160 0 1 {name=M5
W=0.84
L=0.15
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
T {As M1, so set and reset
are equally fast} 449 -128 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -160 0 0 {name=M6
W=0.84
L=0.15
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
T {As M2} 191 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 1 {name=M7
W=0.84
L=0.15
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
T {As M3} 309 30 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M8
W=0.84
L=0.15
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
T {As M4} 331 150 0 0 0.15 0.15 {}
C {lab_wire.sym} -320 60 0 0 {name=l1 sig_type=std_logic lab=qs}
C {lab_wire.sym} 320 60 0 0 {name=l2 sig_type=std_logic lab=qr}
C {lab_pin.sym} -200 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
