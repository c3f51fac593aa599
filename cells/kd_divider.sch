v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/type_support_sheets.py: change sizes there, not here.} -400 -60 0 0 0.25 0.25 {}
C {ipin.sym} -400 30 0 0 {name=p1 lab=VCORE}
C {opin.sym} -400 60 0 0 {name=p2 lab=VDIV}
C {iopin.sym} -400 90 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=RU1
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=upper_1}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {upper half, one row interleaved with RL} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 300 0 0 {name=RL1
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l4 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 200 330 0 0 {name=l5 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 180 300 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {lower half, same unit and orientation} 140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 300 0 0 {name=RU2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l7 sig_type=std_logic lab=upper_1}
C {lab_pin.sym} 400 330 0 0 {name=l8 sig_type=std_logic lab=upper_2}
C {lab_pin.sym} 380 300 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=RL2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l10 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 600 330 0 0 {name=l11 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} 580 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 300 0 0 {name=RU3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l13 sig_type=std_logic lab=upper_2}
C {lab_pin.sym} 800 330 0 0 {name=l14 sig_type=std_logic lab=upper_3}
C {lab_pin.sym} 780 300 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 300 0 0 {name=RL3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l16 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} 1000 330 0 0 {name=l17 sig_type=std_logic lab=lower_3}
C {lab_pin.sym} 980 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 300 0 0 {name=RU4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l19 sig_type=std_logic lab=upper_3}
C {lab_pin.sym} 1200 330 0 0 {name=l20 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1180 300 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 300 0 0 {name=RL4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l22 sig_type=std_logic lab=lower_3}
C {lab_pin.sym} 1400 330 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CU1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l25 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1600 330 0 0 {name=l26 sig_type=std_logic lab=VCORE}
T {1 pF unit, bottom plate on VCORE} 1540 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CU2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l27 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1800 330 0 0 {name=l28 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CU3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l29 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 0 530 0 0 {name=l30 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=CU4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l31 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 200 530 0 0 {name=l32 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=CL1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l33 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 400 530 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {one unit less for the comparator gates and wire} 340 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CL2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l35 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 600 530 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=CL3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l37 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 800 530 0 0 {name=l38 sig_type=std_logic lab=VSS}
