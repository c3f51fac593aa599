v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/type_support_sheets.py: change sizes there, not here.} -400 -60 0 0 0.25 0.25 {}
C {ipin.sym} -400 30 0 0 {name=p1 lab=VREFH}
C {ipin.sym} -400 60 0 0 {name=p2 lab=VREFL}
C {opin.sym} -400 90 0 0 {name=p3 lab=TAP1}
C {opin.sym} -400 120 0 0 {name=p4 lab=TAP2}
C {opin.sym} -400 150 0 0 {name=p5 lab=TAP3}
C {opin.sym} -400 180 0 0 {name=p6 lab=TAP4}
C {opin.sym} -400 210 0 0 {name=p7 lab=TAP5}
C {opin.sym} -400 240 0 0 {name=p8 lab=TAP6}
C {opin.sym} -400 270 0 0 {name=p9 lab=TAP7}
C {iopin.sym} -400 300 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=RS1_1
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=ladder_1}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {segment of four parallel 1 kohm units} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 300 0 0 {name=RS1_2
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l4 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 200 330 0 0 {name=l5 sig_type=std_logic lab=ladder_1}
C {lab_pin.sym} 180 300 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 300 0 0 {name=RS1_3
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l7 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 400 330 0 0 {name=l8 sig_type=std_logic lab=ladder_1}
C {lab_pin.sym} 380 300 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=RS1_4
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l10 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 600 330 0 0 {name=l11 sig_type=std_logic lab=ladder_1}
C {lab_pin.sym} 580 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 300 0 0 {name=RS2_1
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l13 sig_type=std_logic lab=ladder_1}
C {lab_pin.sym} 800 330 0 0 {name=l14 sig_type=std_logic lab=ladder_2}
C {lab_pin.sym} 780 300 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 300 0 0 {name=RS2_2
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l16 sig_type=std_logic lab=ladder_1}
C {lab_pin.sym} 1000 330 0 0 {name=l17 sig_type=std_logic lab=ladder_2}
C {lab_pin.sym} 980 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 300 0 0 {name=RS2_3
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l19 sig_type=std_logic lab=ladder_1}
C {lab_pin.sym} 1200 330 0 0 {name=l20 sig_type=std_logic lab=ladder_2}
C {lab_pin.sym} 1180 300 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 300 0 0 {name=RS2_4
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l22 sig_type=std_logic lab=ladder_1}
C {lab_pin.sym} 1400 330 0 0 {name=l23 sig_type=std_logic lab=ladder_2}
C {lab_pin.sym} 1380 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 300 0 0 {name=RS3_1
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l25 sig_type=std_logic lab=ladder_2}
C {lab_pin.sym} 1600 330 0 0 {name=l26 sig_type=std_logic lab=ladder_3}
C {lab_pin.sym} 1580 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 300 0 0 {name=RS3_2
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 270 0 0 {name=l28 sig_type=std_logic lab=ladder_2}
C {lab_pin.sym} 1800 330 0 0 {name=l29 sig_type=std_logic lab=ladder_3}
C {lab_pin.sym} 1780 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 500 0 0 {name=RS3_3
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l31 sig_type=std_logic lab=ladder_2}
C {lab_pin.sym} 0 530 0 0 {name=l32 sig_type=std_logic lab=ladder_3}
C {lab_pin.sym} -20 500 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 500 0 0 {name=RS3_4
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l34 sig_type=std_logic lab=ladder_2}
C {lab_pin.sym} 200 530 0 0 {name=l35 sig_type=std_logic lab=ladder_3}
C {lab_pin.sym} 180 500 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 500 0 0 {name=RS4_1
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l37 sig_type=std_logic lab=ladder_3}
C {lab_pin.sym} 400 530 0 0 {name=l38 sig_type=std_logic lab=ladder_4}
C {lab_pin.sym} 380 500 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 500 0 0 {name=RS4_2
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l40 sig_type=std_logic lab=ladder_3}
C {lab_pin.sym} 600 530 0 0 {name=l41 sig_type=std_logic lab=ladder_4}
C {lab_pin.sym} 580 500 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 500 0 0 {name=RS4_3
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 470 0 0 {name=l43 sig_type=std_logic lab=ladder_3}
C {lab_pin.sym} 800 530 0 0 {name=l44 sig_type=std_logic lab=ladder_4}
C {lab_pin.sym} 780 500 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 500 0 0 {name=RS4_4
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 470 0 0 {name=l46 sig_type=std_logic lab=ladder_3}
C {lab_pin.sym} 1000 530 0 0 {name=l47 sig_type=std_logic lab=ladder_4}
C {lab_pin.sym} 980 500 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 500 0 0 {name=RS5_1
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l49 sig_type=std_logic lab=ladder_4}
C {lab_pin.sym} 1200 530 0 0 {name=l50 sig_type=std_logic lab=ladder_5}
C {lab_pin.sym} 1180 500 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 500 0 0 {name=RS5_2
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 470 0 0 {name=l52 sig_type=std_logic lab=ladder_4}
C {lab_pin.sym} 1400 530 0 0 {name=l53 sig_type=std_logic lab=ladder_5}
C {lab_pin.sym} 1380 500 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 500 0 0 {name=RS5_3
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 470 0 0 {name=l55 sig_type=std_logic lab=ladder_4}
C {lab_pin.sym} 1600 530 0 0 {name=l56 sig_type=std_logic lab=ladder_5}
C {lab_pin.sym} 1580 500 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 500 0 0 {name=RS5_4
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 470 0 0 {name=l58 sig_type=std_logic lab=ladder_4}
C {lab_pin.sym} 1800 530 0 0 {name=l59 sig_type=std_logic lab=ladder_5}
C {lab_pin.sym} 1780 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 700 0 0 {name=RS6_1
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l61 sig_type=std_logic lab=ladder_5}
C {lab_pin.sym} 0 730 0 0 {name=l62 sig_type=std_logic lab=ladder_6}
C {lab_pin.sym} -20 700 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 700 0 0 {name=RS6_2
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 670 0 0 {name=l64 sig_type=std_logic lab=ladder_5}
C {lab_pin.sym} 200 730 0 0 {name=l65 sig_type=std_logic lab=ladder_6}
C {lab_pin.sym} 180 700 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 700 0 0 {name=RS6_3
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 670 0 0 {name=l67 sig_type=std_logic lab=ladder_5}
C {lab_pin.sym} 400 730 0 0 {name=l68 sig_type=std_logic lab=ladder_6}
C {lab_pin.sym} 380 700 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 700 0 0 {name=RS6_4
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l70 sig_type=std_logic lab=ladder_5}
C {lab_pin.sym} 600 730 0 0 {name=l71 sig_type=std_logic lab=ladder_6}
C {lab_pin.sym} 580 700 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 700 0 0 {name=RS7_1
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 670 0 0 {name=l73 sig_type=std_logic lab=ladder_6}
C {lab_pin.sym} 800 730 0 0 {name=l74 sig_type=std_logic lab=ladder_7}
C {lab_pin.sym} 780 700 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 700 0 0 {name=RS7_2
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 670 0 0 {name=l76 sig_type=std_logic lab=ladder_6}
C {lab_pin.sym} 1000 730 0 0 {name=l77 sig_type=std_logic lab=ladder_7}
C {lab_pin.sym} 980 700 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 700 0 0 {name=RS7_3
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=l79 sig_type=std_logic lab=ladder_6}
C {lab_pin.sym} 1200 730 0 0 {name=l80 sig_type=std_logic lab=ladder_7}
C {lab_pin.sym} 1180 700 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 700 0 0 {name=RS7_4
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 670 0 0 {name=l82 sig_type=std_logic lab=ladder_6}
C {lab_pin.sym} 1400 730 0 0 {name=l83 sig_type=std_logic lab=ladder_7}
C {lab_pin.sym} 1380 700 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 700 0 0 {name=RS8_1
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 670 0 0 {name=l85 sig_type=std_logic lab=ladder_7}
C {lab_pin.sym} 1600 730 0 0 {name=l86 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1580 700 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 700 0 0 {name=RS8_2
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 670 0 0 {name=l88 sig_type=std_logic lab=ladder_7}
C {lab_pin.sym} 1800 730 0 0 {name=l89 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1780 700 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 900 0 0 {name=RS8_3
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l91 sig_type=std_logic lab=ladder_7}
C {lab_pin.sym} 0 930 0 0 {name=l92 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} -20 900 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 900 0 0 {name=RS8_4
L=3.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 870 0 0 {name=l94 sig_type=std_logic lab=ladder_7}
C {lab_pin.sym} 200 930 0 0 {name=l95 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 180 900 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 900 0 0 {name=RT1_1
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l97 sig_type=std_logic lab=ladder_1}
C {lab_pin.sym} 400 930 0 0 {name=l98 sig_type=std_logic lab=series1_1}
C {lab_pin.sym} 380 900 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {14 divider units, seven times the VDIV Thevenin} 340 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 900 0 0 {name=RT1_2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l100 sig_type=std_logic lab=series1_1}
C {lab_pin.sym} 600 930 0 0 {name=l101 sig_type=std_logic lab=series1_2}
C {lab_pin.sym} 580 900 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 900 0 0 {name=RT1_3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l103 sig_type=std_logic lab=series1_2}
C {lab_pin.sym} 800 930 0 0 {name=l104 sig_type=std_logic lab=series1_3}
C {lab_pin.sym} 780 900 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 900 0 0 {name=RT1_4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 870 0 0 {name=l106 sig_type=std_logic lab=series1_3}
C {lab_pin.sym} 1000 930 0 0 {name=l107 sig_type=std_logic lab=series1_4}
C {lab_pin.sym} 980 900 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 900 0 0 {name=RT1_5
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l109 sig_type=std_logic lab=series1_4}
C {lab_pin.sym} 1200 930 0 0 {name=l110 sig_type=std_logic lab=series1_5}
C {lab_pin.sym} 1180 900 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 900 0 0 {name=RT1_6
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 870 0 0 {name=l112 sig_type=std_logic lab=series1_5}
C {lab_pin.sym} 1400 930 0 0 {name=l113 sig_type=std_logic lab=series1_6}
C {lab_pin.sym} 1380 900 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 900 0 0 {name=RT1_7
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=l115 sig_type=std_logic lab=series1_6}
C {lab_pin.sym} 1600 930 0 0 {name=l116 sig_type=std_logic lab=series1_7}
C {lab_pin.sym} 1580 900 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 900 0 0 {name=RT1_8
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 870 0 0 {name=l118 sig_type=std_logic lab=series1_7}
C {lab_pin.sym} 1800 930 0 0 {name=l119 sig_type=std_logic lab=series1_8}
C {lab_pin.sym} 1780 900 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1100 0 0 {name=RT1_9
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l121 sig_type=std_logic lab=series1_8}
C {lab_pin.sym} 0 1130 0 0 {name=l122 sig_type=std_logic lab=series1_9}
C {lab_pin.sym} -20 1100 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1100 0 0 {name=RT1_10
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1070 0 0 {name=l124 sig_type=std_logic lab=series1_9}
C {lab_pin.sym} 200 1130 0 0 {name=l125 sig_type=std_logic lab=series1_10}
C {lab_pin.sym} 180 1100 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1100 0 0 {name=RT1_11
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1070 0 0 {name=l127 sig_type=std_logic lab=series1_10}
C {lab_pin.sym} 400 1130 0 0 {name=l128 sig_type=std_logic lab=series1_11}
C {lab_pin.sym} 380 1100 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1100 0 0 {name=RT1_12
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l130 sig_type=std_logic lab=series1_11}
C {lab_pin.sym} 600 1130 0 0 {name=l131 sig_type=std_logic lab=series1_12}
C {lab_pin.sym} 580 1100 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1100 0 0 {name=RT1_13
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1070 0 0 {name=l133 sig_type=std_logic lab=series1_12}
C {lab_pin.sym} 800 1130 0 0 {name=l134 sig_type=std_logic lab=series1_13}
C {lab_pin.sym} 780 1100 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1100 0 0 {name=RT1_14
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l136 sig_type=std_logic lab=series1_13}
C {lab_pin.sym} 1000 1130 0 0 {name=l137 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 980 1100 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=CT1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l139 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 1200 1130 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {one 1 pF divider unit} 1140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1100 0 0 {name=RT2_1
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1070 0 0 {name=l141 sig_type=std_logic lab=ladder_2}
C {lab_pin.sym} 1400 1130 0 0 {name=l142 sig_type=std_logic lab=series2_1}
C {lab_pin.sym} 1380 1100 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1100 0 0 {name=RT2_2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1070 0 0 {name=l144 sig_type=std_logic lab=series2_1}
C {lab_pin.sym} 1600 1130 0 0 {name=l145 sig_type=std_logic lab=series2_2}
C {lab_pin.sym} 1580 1100 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1100 0 0 {name=RT2_3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1070 0 0 {name=l147 sig_type=std_logic lab=series2_2}
C {lab_pin.sym} 1800 1130 0 0 {name=l148 sig_type=std_logic lab=series2_3}
C {lab_pin.sym} 1780 1100 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1300 0 0 {name=RT2_4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l150 sig_type=std_logic lab=series2_3}
C {lab_pin.sym} 0 1330 0 0 {name=l151 sig_type=std_logic lab=series2_4}
C {lab_pin.sym} -20 1300 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1300 0 0 {name=RT2_5
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1270 0 0 {name=l153 sig_type=std_logic lab=series2_4}
C {lab_pin.sym} 200 1330 0 0 {name=l154 sig_type=std_logic lab=series2_5}
C {lab_pin.sym} 180 1300 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1300 0 0 {name=RT2_6
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1270 0 0 {name=l156 sig_type=std_logic lab=series2_5}
C {lab_pin.sym} 400 1330 0 0 {name=l157 sig_type=std_logic lab=series2_6}
C {lab_pin.sym} 380 1300 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1300 0 0 {name=RT2_7
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1270 0 0 {name=l159 sig_type=std_logic lab=series2_6}
C {lab_pin.sym} 600 1330 0 0 {name=l160 sig_type=std_logic lab=series2_7}
C {lab_pin.sym} 580 1300 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1300 0 0 {name=RT2_8
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1270 0 0 {name=l162 sig_type=std_logic lab=series2_7}
C {lab_pin.sym} 800 1330 0 0 {name=l163 sig_type=std_logic lab=series2_8}
C {lab_pin.sym} 780 1300 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1300 0 0 {name=RT2_9
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l165 sig_type=std_logic lab=series2_8}
C {lab_pin.sym} 1000 1330 0 0 {name=l166 sig_type=std_logic lab=series2_9}
C {lab_pin.sym} 980 1300 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1300 0 0 {name=RT2_10
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l168 sig_type=std_logic lab=series2_9}
C {lab_pin.sym} 1200 1330 0 0 {name=l169 sig_type=std_logic lab=series2_10}
C {lab_pin.sym} 1180 1300 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1300 0 0 {name=RT2_11
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l171 sig_type=std_logic lab=series2_10}
C {lab_pin.sym} 1400 1330 0 0 {name=l172 sig_type=std_logic lab=series2_11}
C {lab_pin.sym} 1380 1300 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1300 0 0 {name=RT2_12
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1270 0 0 {name=l174 sig_type=std_logic lab=series2_11}
C {lab_pin.sym} 1600 1330 0 0 {name=l175 sig_type=std_logic lab=series2_12}
C {lab_pin.sym} 1580 1300 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1300 0 0 {name=RT2_13
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1270 0 0 {name=l177 sig_type=std_logic lab=series2_12}
C {lab_pin.sym} 1800 1330 0 0 {name=l178 sig_type=std_logic lab=series2_13}
C {lab_pin.sym} 1780 1300 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1500 0 0 {name=RT2_14
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l180 sig_type=std_logic lab=series2_13}
C {lab_pin.sym} 0 1530 0 0 {name=l181 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} -20 1500 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=CT2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l183 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 200 1530 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1500 0 0 {name=RT3_1
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1470 0 0 {name=l185 sig_type=std_logic lab=ladder_3}
C {lab_pin.sym} 400 1530 0 0 {name=l186 sig_type=std_logic lab=series3_1}
C {lab_pin.sym} 380 1500 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1500 0 0 {name=RT3_2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1470 0 0 {name=l188 sig_type=std_logic lab=series3_1}
C {lab_pin.sym} 600 1530 0 0 {name=l189 sig_type=std_logic lab=series3_2}
C {lab_pin.sym} 580 1500 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1500 0 0 {name=RT3_3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1470 0 0 {name=l191 sig_type=std_logic lab=series3_2}
C {lab_pin.sym} 800 1530 0 0 {name=l192 sig_type=std_logic lab=series3_3}
C {lab_pin.sym} 780 1500 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1500 0 0 {name=RT3_4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l194 sig_type=std_logic lab=series3_3}
C {lab_pin.sym} 1000 1530 0 0 {name=l195 sig_type=std_logic lab=series3_4}
C {lab_pin.sym} 980 1500 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1500 0 0 {name=RT3_5
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l197 sig_type=std_logic lab=series3_4}
C {lab_pin.sym} 1200 1530 0 0 {name=l198 sig_type=std_logic lab=series3_5}
C {lab_pin.sym} 1180 1500 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1500 0 0 {name=RT3_6
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1470 0 0 {name=l200 sig_type=std_logic lab=series3_5}
C {lab_pin.sym} 1400 1530 0 0 {name=l201 sig_type=std_logic lab=series3_6}
C {lab_pin.sym} 1380 1500 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1500 0 0 {name=RT3_7
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l203 sig_type=std_logic lab=series3_6}
C {lab_pin.sym} 1600 1530 0 0 {name=l204 sig_type=std_logic lab=series3_7}
C {lab_pin.sym} 1580 1500 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1500 0 0 {name=RT3_8
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l206 sig_type=std_logic lab=series3_7}
C {lab_pin.sym} 1800 1530 0 0 {name=l207 sig_type=std_logic lab=series3_8}
C {lab_pin.sym} 1780 1500 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1700 0 0 {name=RT3_9
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1670 0 0 {name=l209 sig_type=std_logic lab=series3_8}
C {lab_pin.sym} 0 1730 0 0 {name=l210 sig_type=std_logic lab=series3_9}
C {lab_pin.sym} -20 1700 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1700 0 0 {name=RT3_10
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1670 0 0 {name=l212 sig_type=std_logic lab=series3_9}
C {lab_pin.sym} 200 1730 0 0 {name=l213 sig_type=std_logic lab=series3_10}
C {lab_pin.sym} 180 1700 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1700 0 0 {name=RT3_11
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1670 0 0 {name=l215 sig_type=std_logic lab=series3_10}
C {lab_pin.sym} 400 1730 0 0 {name=l216 sig_type=std_logic lab=series3_11}
C {lab_pin.sym} 380 1700 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1700 0 0 {name=RT3_12
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1670 0 0 {name=l218 sig_type=std_logic lab=series3_11}
C {lab_pin.sym} 600 1730 0 0 {name=l219 sig_type=std_logic lab=series3_12}
C {lab_pin.sym} 580 1700 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1700 0 0 {name=RT3_13
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1670 0 0 {name=l221 sig_type=std_logic lab=series3_12}
C {lab_pin.sym} 800 1730 0 0 {name=l222 sig_type=std_logic lab=series3_13}
C {lab_pin.sym} 780 1700 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1700 0 0 {name=RT3_14
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l224 sig_type=std_logic lab=series3_13}
C {lab_pin.sym} 1000 1730 0 0 {name=l225 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 980 1700 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1700 0 0 {name=CT3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l227 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 1200 1730 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1700 0 0 {name=RT4_1
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1670 0 0 {name=l229 sig_type=std_logic lab=ladder_4}
C {lab_pin.sym} 1400 1730 0 0 {name=l230 sig_type=std_logic lab=series4_1}
C {lab_pin.sym} 1380 1700 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1700 0 0 {name=RT4_2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1670 0 0 {name=l232 sig_type=std_logic lab=series4_1}
C {lab_pin.sym} 1600 1730 0 0 {name=l233 sig_type=std_logic lab=series4_2}
C {lab_pin.sym} 1580 1700 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1700 0 0 {name=RT4_3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1670 0 0 {name=l235 sig_type=std_logic lab=series4_2}
C {lab_pin.sym} 1800 1730 0 0 {name=l236 sig_type=std_logic lab=series4_3}
C {lab_pin.sym} 1780 1700 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1900 0 0 {name=RT4_4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1870 0 0 {name=l238 sig_type=std_logic lab=series4_3}
C {lab_pin.sym} 0 1930 0 0 {name=l239 sig_type=std_logic lab=series4_4}
C {lab_pin.sym} -20 1900 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1900 0 0 {name=RT4_5
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1870 0 0 {name=l241 sig_type=std_logic lab=series4_4}
C {lab_pin.sym} 200 1930 0 0 {name=l242 sig_type=std_logic lab=series4_5}
C {lab_pin.sym} 180 1900 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1900 0 0 {name=RT4_6
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1870 0 0 {name=l244 sig_type=std_logic lab=series4_5}
C {lab_pin.sym} 400 1930 0 0 {name=l245 sig_type=std_logic lab=series4_6}
C {lab_pin.sym} 380 1900 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1900 0 0 {name=RT4_7
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1870 0 0 {name=l247 sig_type=std_logic lab=series4_6}
C {lab_pin.sym} 600 1930 0 0 {name=l248 sig_type=std_logic lab=series4_7}
C {lab_pin.sym} 580 1900 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1900 0 0 {name=RT4_8
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1870 0 0 {name=l250 sig_type=std_logic lab=series4_7}
C {lab_pin.sym} 800 1930 0 0 {name=l251 sig_type=std_logic lab=series4_8}
C {lab_pin.sym} 780 1900 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1900 0 0 {name=RT4_9
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1870 0 0 {name=l253 sig_type=std_logic lab=series4_8}
C {lab_pin.sym} 1000 1930 0 0 {name=l254 sig_type=std_logic lab=series4_9}
C {lab_pin.sym} 980 1900 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1900 0 0 {name=RT4_10
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1870 0 0 {name=l256 sig_type=std_logic lab=series4_9}
C {lab_pin.sym} 1200 1930 0 0 {name=l257 sig_type=std_logic lab=series4_10}
C {lab_pin.sym} 1180 1900 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1900 0 0 {name=RT4_11
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1870 0 0 {name=l259 sig_type=std_logic lab=series4_10}
C {lab_pin.sym} 1400 1930 0 0 {name=l260 sig_type=std_logic lab=series4_11}
C {lab_pin.sym} 1380 1900 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1900 0 0 {name=RT4_12
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1870 0 0 {name=l262 sig_type=std_logic lab=series4_11}
C {lab_pin.sym} 1600 1930 0 0 {name=l263 sig_type=std_logic lab=series4_12}
C {lab_pin.sym} 1580 1900 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1900 0 0 {name=RT4_13
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1870 0 0 {name=l265 sig_type=std_logic lab=series4_12}
C {lab_pin.sym} 1800 1930 0 0 {name=l266 sig_type=std_logic lab=series4_13}
C {lab_pin.sym} 1780 1900 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2100 0 0 {name=RT4_14
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2070 0 0 {name=l268 sig_type=std_logic lab=series4_13}
C {lab_pin.sym} 0 2130 0 0 {name=l269 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} -20 2100 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2100 0 0 {name=CT4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2070 0 0 {name=l271 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 200 2130 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 2100 0 0 {name=RT5_1
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2070 0 0 {name=l273 sig_type=std_logic lab=ladder_5}
C {lab_pin.sym} 400 2130 0 0 {name=l274 sig_type=std_logic lab=series5_1}
C {lab_pin.sym} 380 2100 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2100 0 0 {name=RT5_2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2070 0 0 {name=l276 sig_type=std_logic lab=series5_1}
C {lab_pin.sym} 600 2130 0 0 {name=l277 sig_type=std_logic lab=series5_2}
C {lab_pin.sym} 580 2100 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 2100 0 0 {name=RT5_3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2070 0 0 {name=l279 sig_type=std_logic lab=series5_2}
C {lab_pin.sym} 800 2130 0 0 {name=l280 sig_type=std_logic lab=series5_3}
C {lab_pin.sym} 780 2100 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 2100 0 0 {name=RT5_4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 2070 0 0 {name=l282 sig_type=std_logic lab=series5_3}
C {lab_pin.sym} 1000 2130 0 0 {name=l283 sig_type=std_logic lab=series5_4}
C {lab_pin.sym} 980 2100 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2100 0 0 {name=RT5_5
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l285 sig_type=std_logic lab=series5_4}
C {lab_pin.sym} 1200 2130 0 0 {name=l286 sig_type=std_logic lab=series5_5}
C {lab_pin.sym} 1180 2100 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 2100 0 0 {name=RT5_6
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2070 0 0 {name=l288 sig_type=std_logic lab=series5_5}
C {lab_pin.sym} 1400 2130 0 0 {name=l289 sig_type=std_logic lab=series5_6}
C {lab_pin.sym} 1380 2100 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 2100 0 0 {name=RT5_7
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2070 0 0 {name=l291 sig_type=std_logic lab=series5_6}
C {lab_pin.sym} 1600 2130 0 0 {name=l292 sig_type=std_logic lab=series5_7}
C {lab_pin.sym} 1580 2100 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 2100 0 0 {name=RT5_8
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 2070 0 0 {name=l294 sig_type=std_logic lab=series5_7}
C {lab_pin.sym} 1800 2130 0 0 {name=l295 sig_type=std_logic lab=series5_8}
C {lab_pin.sym} 1780 2100 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2300 0 0 {name=RT5_9
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2270 0 0 {name=l297 sig_type=std_logic lab=series5_8}
C {lab_pin.sym} 0 2330 0 0 {name=l298 sig_type=std_logic lab=series5_9}
C {lab_pin.sym} -20 2300 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2300 0 0 {name=RT5_10
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2270 0 0 {name=l300 sig_type=std_logic lab=series5_9}
C {lab_pin.sym} 200 2330 0 0 {name=l301 sig_type=std_logic lab=series5_10}
C {lab_pin.sym} 180 2300 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 2300 0 0 {name=RT5_11
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2270 0 0 {name=l303 sig_type=std_logic lab=series5_10}
C {lab_pin.sym} 400 2330 0 0 {name=l304 sig_type=std_logic lab=series5_11}
C {lab_pin.sym} 380 2300 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2300 0 0 {name=RT5_12
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2270 0 0 {name=l306 sig_type=std_logic lab=series5_11}
C {lab_pin.sym} 600 2330 0 0 {name=l307 sig_type=std_logic lab=series5_12}
C {lab_pin.sym} 580 2300 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 2300 0 0 {name=RT5_13
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2270 0 0 {name=l309 sig_type=std_logic lab=series5_12}
C {lab_pin.sym} 800 2330 0 0 {name=l310 sig_type=std_logic lab=series5_13}
C {lab_pin.sym} 780 2300 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 2300 0 0 {name=RT5_14
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 2270 0 0 {name=l312 sig_type=std_logic lab=series5_13}
C {lab_pin.sym} 1000 2330 0 0 {name=l313 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 980 2300 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2300 0 0 {name=CT5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2270 0 0 {name=l315 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 1200 2330 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 2300 0 0 {name=RT6_1
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2270 0 0 {name=l317 sig_type=std_logic lab=ladder_6}
C {lab_pin.sym} 1400 2330 0 0 {name=l318 sig_type=std_logic lab=series6_1}
C {lab_pin.sym} 1380 2300 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 2300 0 0 {name=RT6_2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2270 0 0 {name=l320 sig_type=std_logic lab=series6_1}
C {lab_pin.sym} 1600 2330 0 0 {name=l321 sig_type=std_logic lab=series6_2}
C {lab_pin.sym} 1580 2300 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 2300 0 0 {name=RT6_3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 2270 0 0 {name=l323 sig_type=std_logic lab=series6_2}
C {lab_pin.sym} 1800 2330 0 0 {name=l324 sig_type=std_logic lab=series6_3}
C {lab_pin.sym} 1780 2300 0 0 {name=l325 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2500 0 0 {name=RT6_4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2470 0 0 {name=l326 sig_type=std_logic lab=series6_3}
C {lab_pin.sym} 0 2530 0 0 {name=l327 sig_type=std_logic lab=series6_4}
C {lab_pin.sym} -20 2500 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2500 0 0 {name=RT6_5
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2470 0 0 {name=l329 sig_type=std_logic lab=series6_4}
C {lab_pin.sym} 200 2530 0 0 {name=l330 sig_type=std_logic lab=series6_5}
C {lab_pin.sym} 180 2500 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 2500 0 0 {name=RT6_6
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2470 0 0 {name=l332 sig_type=std_logic lab=series6_5}
C {lab_pin.sym} 400 2530 0 0 {name=l333 sig_type=std_logic lab=series6_6}
C {lab_pin.sym} 380 2500 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2500 0 0 {name=RT6_7
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2470 0 0 {name=l335 sig_type=std_logic lab=series6_6}
C {lab_pin.sym} 600 2530 0 0 {name=l336 sig_type=std_logic lab=series6_7}
C {lab_pin.sym} 580 2500 0 0 {name=l337 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 2500 0 0 {name=RT6_8
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2470 0 0 {name=l338 sig_type=std_logic lab=series6_7}
C {lab_pin.sym} 800 2530 0 0 {name=l339 sig_type=std_logic lab=series6_8}
C {lab_pin.sym} 780 2500 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 2500 0 0 {name=RT6_9
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 2470 0 0 {name=l341 sig_type=std_logic lab=series6_8}
C {lab_pin.sym} 1000 2530 0 0 {name=l342 sig_type=std_logic lab=series6_9}
C {lab_pin.sym} 980 2500 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2500 0 0 {name=RT6_10
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2470 0 0 {name=l344 sig_type=std_logic lab=series6_9}
C {lab_pin.sym} 1200 2530 0 0 {name=l345 sig_type=std_logic lab=series6_10}
C {lab_pin.sym} 1180 2500 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 2500 0 0 {name=RT6_11
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2470 0 0 {name=l347 sig_type=std_logic lab=series6_10}
C {lab_pin.sym} 1400 2530 0 0 {name=l348 sig_type=std_logic lab=series6_11}
C {lab_pin.sym} 1380 2500 0 0 {name=l349 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 2500 0 0 {name=RT6_12
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2470 0 0 {name=l350 sig_type=std_logic lab=series6_11}
C {lab_pin.sym} 1600 2530 0 0 {name=l351 sig_type=std_logic lab=series6_12}
C {lab_pin.sym} 1580 2500 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 2500 0 0 {name=RT6_13
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 2470 0 0 {name=l353 sig_type=std_logic lab=series6_12}
C {lab_pin.sym} 1800 2530 0 0 {name=l354 sig_type=std_logic lab=series6_13}
C {lab_pin.sym} 1780 2500 0 0 {name=l355 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2700 0 0 {name=RT6_14
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2670 0 0 {name=l356 sig_type=std_logic lab=series6_13}
C {lab_pin.sym} 0 2730 0 0 {name=l357 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} -20 2700 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2700 0 0 {name=CT6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2670 0 0 {name=l359 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 200 2730 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 2700 0 0 {name=RT7_1
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2670 0 0 {name=l361 sig_type=std_logic lab=ladder_7}
C {lab_pin.sym} 400 2730 0 0 {name=l362 sig_type=std_logic lab=series7_1}
C {lab_pin.sym} 380 2700 0 0 {name=l363 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2700 0 0 {name=RT7_2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2670 0 0 {name=l364 sig_type=std_logic lab=series7_1}
C {lab_pin.sym} 600 2730 0 0 {name=l365 sig_type=std_logic lab=series7_2}
C {lab_pin.sym} 580 2700 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 2700 0 0 {name=RT7_3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2670 0 0 {name=l367 sig_type=std_logic lab=series7_2}
C {lab_pin.sym} 800 2730 0 0 {name=l368 sig_type=std_logic lab=series7_3}
C {lab_pin.sym} 780 2700 0 0 {name=l369 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 2700 0 0 {name=RT7_4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 2670 0 0 {name=l370 sig_type=std_logic lab=series7_3}
C {lab_pin.sym} 1000 2730 0 0 {name=l371 sig_type=std_logic lab=series7_4}
C {lab_pin.sym} 980 2700 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2700 0 0 {name=RT7_5
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2670 0 0 {name=l373 sig_type=std_logic lab=series7_4}
C {lab_pin.sym} 1200 2730 0 0 {name=l374 sig_type=std_logic lab=series7_5}
C {lab_pin.sym} 1180 2700 0 0 {name=l375 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 2700 0 0 {name=RT7_6
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2670 0 0 {name=l376 sig_type=std_logic lab=series7_5}
C {lab_pin.sym} 1400 2730 0 0 {name=l377 sig_type=std_logic lab=series7_6}
C {lab_pin.sym} 1380 2700 0 0 {name=l378 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 2700 0 0 {name=RT7_7
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2670 0 0 {name=l379 sig_type=std_logic lab=series7_6}
C {lab_pin.sym} 1600 2730 0 0 {name=l380 sig_type=std_logic lab=series7_7}
C {lab_pin.sym} 1580 2700 0 0 {name=l381 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 2700 0 0 {name=RT7_8
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 2670 0 0 {name=l382 sig_type=std_logic lab=series7_7}
C {lab_pin.sym} 1800 2730 0 0 {name=l383 sig_type=std_logic lab=series7_8}
C {lab_pin.sym} 1780 2700 0 0 {name=l384 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2900 0 0 {name=RT7_9
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2870 0 0 {name=l385 sig_type=std_logic lab=series7_8}
C {lab_pin.sym} 0 2930 0 0 {name=l386 sig_type=std_logic lab=series7_9}
C {lab_pin.sym} -20 2900 0 0 {name=l387 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2900 0 0 {name=RT7_10
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2870 0 0 {name=l388 sig_type=std_logic lab=series7_9}
C {lab_pin.sym} 200 2930 0 0 {name=l389 sig_type=std_logic lab=series7_10}
C {lab_pin.sym} 180 2900 0 0 {name=l390 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 2900 0 0 {name=RT7_11
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2870 0 0 {name=l391 sig_type=std_logic lab=series7_10}
C {lab_pin.sym} 400 2930 0 0 {name=l392 sig_type=std_logic lab=series7_11}
C {lab_pin.sym} 380 2900 0 0 {name=l393 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2900 0 0 {name=RT7_12
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2870 0 0 {name=l394 sig_type=std_logic lab=series7_11}
C {lab_pin.sym} 600 2930 0 0 {name=l395 sig_type=std_logic lab=series7_12}
C {lab_pin.sym} 580 2900 0 0 {name=l396 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 2900 0 0 {name=RT7_13
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2870 0 0 {name=l397 sig_type=std_logic lab=series7_12}
C {lab_pin.sym} 800 2930 0 0 {name=l398 sig_type=std_logic lab=series7_13}
C {lab_pin.sym} 780 2900 0 0 {name=l399 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 2900 0 0 {name=RT7_14
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 2870 0 0 {name=l400 sig_type=std_logic lab=series7_13}
C {lab_pin.sym} 1000 2930 0 0 {name=l401 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 980 2900 0 0 {name=l402 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2900 0 0 {name=CT7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2870 0 0 {name=l403 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 1200 2930 0 0 {name=l404 sig_type=std_logic lab=VSS}
