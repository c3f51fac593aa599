* Input pairs in the two forms that the model bench reads: schematic devices with nf and
* continuation lines, and extracted fingers with the source and drain either way round
.subckt kd_comparator INP INN CLK CLKB CLKBIAS OUTP OUTN VDD VSS
XM1 fnp INP ntail VSS sky130_fd_pr__nfet_01v8 L=1 W=18 nf=6 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 fnn INN ntail VSS sky130_fd_pr__nfet_01v8 L=1 W=18 nf=6 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 ntail CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
X3 rpp INP ptail VDD sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=2
X18 ptail INP rpp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=2
X2 ptail INN rpn VDD sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=2
X19 rpn INN ptail VDD sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=2
X7 ptail CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.35
Cw62 INN INP 4.49866e-15
.ends kd_comparator
