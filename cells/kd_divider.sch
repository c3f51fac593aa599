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
L=12.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=upper_1}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {upper half, one row interleaved with RL} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 300 0 0 {name=RL1
L=12.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l4 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 200 330 0 0 {name=l5 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 180 300 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {lower half, same unit and orientation} 140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 300 0 0 {name=RU2
L=12.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l7 sig_type=std_logic lab=upper_1}
C {lab_pin.sym} 400 330 0 0 {name=l8 sig_type=std_logic lab=upper_2}
C {lab_pin.sym} 380 300 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=RL2
L=12.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l10 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 600 330 0 0 {name=l11 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} 580 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 300 0 0 {name=RU3
L=12.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l13 sig_type=std_logic lab=upper_2}
C {lab_pin.sym} 800 330 0 0 {name=l14 sig_type=std_logic lab=upper_3}
C {lab_pin.sym} 780 300 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 300 0 0 {name=RL3
L=12.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l16 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} 1000 330 0 0 {name=l17 sig_type=std_logic lab=lower_3}
C {lab_pin.sym} 980 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 300 0 0 {name=RU4
L=12.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l19 sig_type=std_logic lab=upper_3}
C {lab_pin.sym} 1200 330 0 0 {name=l20 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1180 300 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 300 0 0 {name=RL4
L=12.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l22 sig_type=std_logic lab=lower_3}
C {lab_pin.sym} 1400 330 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CU1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l25 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1600 330 0 0 {name=l26 sig_type=std_logic lab=VCORE}
T {1 pF units, bottom plate on VCORE: 50 pF on VDIV holds the kick of seven comparators} 1540 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CU2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l27 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1800 330 0 0 {name=l28 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CU3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l29 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 0 530 0 0 {name=l30 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=CU4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l31 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 200 530 0 0 {name=l32 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=CU5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l33 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 400 530 0 0 {name=l34 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CU6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l35 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 600 530 0 0 {name=l36 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=CU7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l37 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 800 530 0 0 {name=l38 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=CU8 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l39 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1000 530 0 0 {name=l40 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CU9 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l41 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1200 530 0 0 {name=l42 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=CU10 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l43 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1400 530 0 0 {name=l44 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=CU11 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l45 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1600 530 0 0 {name=l46 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=CU12 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l47 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1800 530 0 0 {name=l48 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CU13 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l49 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 0 730 0 0 {name=l50 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=CU14 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l51 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 200 730 0 0 {name=l52 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=CU15 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l53 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 400 730 0 0 {name=l54 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CU16 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l55 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 600 730 0 0 {name=l56 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=CU17 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l57 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 800 730 0 0 {name=l58 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=CU18 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l59 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1000 730 0 0 {name=l60 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=CU19 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l61 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1200 730 0 0 {name=l62 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 700 0 0 {name=CU20 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l63 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1400 730 0 0 {name=l64 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=CU21 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l65 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1600 730 0 0 {name=l66 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 700 0 0 {name=CU22 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l67 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1800 730 0 0 {name=l68 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CU23 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l69 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 0 930 0 0 {name=l70 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=CU24 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l71 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 200 930 0 0 {name=l72 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CU25 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l73 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 400 930 0 0 {name=l74 sig_type=std_logic lab=VCORE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=CL1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l75 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 600 930 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {one unit less for the comparator gates and wire} 540 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CL2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l77 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 800 930 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=CL3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l79 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1000 930 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CL4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l81 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1200 930 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 900 0 0 {name=CL5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l83 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1400 930 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CL6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l85 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1600 930 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=CL7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l87 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1800 930 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CL8 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l89 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 0 1130 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1100 0 0 {name=CL9 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l91 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 200 1130 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=CL10 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l93 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 400 1130 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=CL11 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l95 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 600 1130 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1100 0 0 {name=CL12 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l97 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 800 1130 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1100 0 0 {name=CL13 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l99 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1000 1130 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=CL14 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l101 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1200 1130 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1100 0 0 {name=CL15 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l103 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1400 1130 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=CL16 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l105 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1600 1130 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=CL17 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l107 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1800 1130 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CL18 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l109 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 0 1330 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=CL19 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l111 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 200 1330 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=CL20 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l113 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 400 1330 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=CL21 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l115 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 600 1330 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=CL22 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l117 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 800 1330 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1300 0 0 {name=CL23 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 0 {name=l119 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1000 1330 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=CL24 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l121 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 1200 1330 0 0 {name=l122 sig_type=std_logic lab=VSS}
