# kd_clkbias layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kd_clkbias.tcl

source layout/common.tcl
file mkdir build/layout

# Device cells
# Each switch is two fingers around a shared CLKBIAS diffusion, which halves the
# junction on CLKBIAS. The guard rings tie NMOS bodies to VSS and PMOS wells to the
# level that the PMOS passes.
foreach length {4.7 7.4 4.72} {
    device kd_clkbias_res_[string map {. p} $length] sky130_fd_pr__res_high_po_1p41 [list l $length guard 0]
}
device kd_clkbias_mim sky130_fd_pr__cap_mim_m3_1 {w 31 l 31}
device kd_clkbias_mnh sky130_fd_pr__nfet_01v8_lvt {w 14 l 0.15 nf 2 botc 0 viagb 100}
device kd_clkbias_mnl sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 2 botc 0 viagb 100}
device kd_clkbias_mph sky130_fd_pr__pfet_01v8_lvt {w 12 l 0.35 nf 2 botc 0 viagr 100}
device kd_clkbias_mpl sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 2 botc 0 viagl 100}

load kd_clkbias -silent

# Resistor string
# One row of 1.41 um units on a 1.89 um pitch with their bottoms on y = 0, a dummy at
# each end. From the left: dummy, RS1 ... RS16, dummy. RS1 takes VDD at its bottom.
set pitch 1.89
set lengths [concat 4.7 [lrepeat 7 4.7] 7.4 7.4 [lrepeat 7 4.72] 4.72]
for {set i 0} {$i < 18} {incr i} {
    set length [lindex $lengths $i]
    set half [expr {($length - 0.16) / 2}]
    set x($i) [format %.3f [expr {($i - 8.5) * $pitch}]]
    set top($i) [format %.3f [expr {2 * $half + 2.185}]]
    place kd_clkbias_res_[string map {. p} $length] $x($i) [expr {$half + 2.16}]
}

# head contacts are 1.31 um wide; the top ones move up with the unit length
proc head {i end} {
    global x top
    set x1 [expr {$x($i) - 0.655}]
    set x2 [expr {$x($i) + 0.655}]
    if {$end eq "bottom"} {
        return [list $x1 0.03 $x2 2.135]
    }
    return [list $x1 $top($i) $x2 [expr {$top($i) + 2.105}]]
}

proc bridge {i end} {
    lassign [head $i $end] ax1 ay1 ax2 ay2
    lassign [head [expr {$i + 1}] $end] bx1 by1 bx2 by2
    set y1 [expr {max($ay1, $by1)}]
    set y2 [expr {max($ay2, $by2)}]
    rect metal1 $ax1 $y1 $bx2 $y2
    rect metal1 $ax1 $ay1 $ax2 $y2
    rect metal1 $bx1 $by1 $bx2 $y2
}

foreach i {1 3 5 7 9 11 13 15} {
    bridge $i top
}
foreach i {2 4 6 8 10 12 14} {
    bridge $i bottom
}

# substrate tap and VSS rail under the row
rect psubdiff -19.0 -1.5 19.0 -0.5
rect psubdiffcont -18.9 -1.33 18.9 -0.67
rect locali -18.95 -1.45 18.95 -0.55
rect viali -18.8 -1.3 18.8 -0.7
rect metal1 -18.9 -1.45 18.9 -0.55

# dummies and the foot of RS16 to VSS
rect metal1 -16.72 -1.0 -15.41 0.5
rect metal1 -17.4 -1.0 -16.72 8.83
rect metal1 -17.4 6.725 -15.41 8.83
rect metal1 15.41 -1.0 16.72 0.5
rect metal1 16.72 -1.0 17.4 8.85
rect metal1 15.41 6.745 17.4 8.85
rect metal1 13.52 -1.0 14.83 0.5

# VDD enters at the foot of RS1
rect metal2 -14.6 -3.0 -13.75 1.9
rect via1 -14.5 0.4 -13.85 1.8
pin VDD metal2 -14.6 -3.0 -13.75 -2.4
pin VSS metal1 -10.0 -1.45 -9.0 -0.55

# Switches
# From the left: MNH, MPH, MPL, MNL, mirrored about x = 0, with the bottoms of their
# diffusions on y = 15. Strips are at -0.48, 0 and 0.48 um from an NMOS centre and
# at -0.64, 0 and 0.64 um from a PMOS centre.
set yb 15.0
place kd_clkbias_mnh -5.5 [expr {$yb + 7}]
place kd_clkbias_mph -2.3 [expr {$yb + 6 + 0.18}]
place kd_clkbias_mpl 2.3 [expr {$yb + 2 + 0.18}]
place kd_clkbias_mnl 5.5 [expr {$yb + 5}]

# CLKBIAS: a via at the foot of each middle strip, down to a bus under the switches
foreach xc {-5.5 -2.3 2.3 5.5} {
    rect metal1 [expr {$xc - 0.185}] $yb [expr {$xc + 0.185}] [expr {$yb + 0.43}]
    rect metal2 [expr {$xc - 0.185}] 12.4 [expr {$xc + 0.185}] [expr {$yb + 0.43}]
    rect via1 [expr {$xc - 0.13}] [expr {$yb + 0.085}] [expr {$xc + 0.13}] [expr {$yb + 0.345}]
}
rect metal2 -5.8 12.4 5.8 13.0
pin CLKBIAS metal2 -0.3 12.4 0.3 13.0

# bias_high (left) and bias_low (right): the outer strips of each pair joined in
# metal1, then a metal3 bar at y = 16 to 18. Finger widths set the heights.
foreach {side nmos pmos} {-1 14 12 1 10 4} {
    rect metal1 [expr {$side * 7.2}] $yb [expr {$side * 5.865}] [expr {$yb + $nmos}]
    rect metal1 [expr {$side * 5.135}] $yb [expr {$side * 2.825}] [expr {$yb + $pmos}]
    rect metal1 [expr {$side * 1.775}] $yb [expr {$side * 0.4}] [expr {$yb + $pmos}]
    rect metal1 [expr {$side * 1.7}] 10.0 [expr {$side * 0.5}] $yb
    foreach offset {6.53 3.98 1.09} {
        stack [expr {$side * $offset}] 17.0
    }
    rect metal3 [expr {$side * 18.2}] 16.0 [expr {$side * 0.5}] 18.0
}

# NMOS gates: a poly strap joins the finger that is contacted only at its foot, whose
# contact pad is widened to the minimum metal1 area
rect poly -5.815 29.11 -5.4 29.28
rect poly 5.185 25.11 5.6 25.28
rect metal1 -6.1 14.61 -5.595 14.84
rect metal1 4.9 14.61 5.405 14.84

# clocks over the top
rect metal1 -5.5 29.16 -5.0 31.9
rect metal1 -2.775 27.205 -1.825 27.435
rect metal1 -2.55 27.205 -2.05 30.7
rect metal1 1.825 19.205 2.775 19.435
rect metal1 2.05 19.205 2.55 31.9
rect metal1 5.5 25.16 6.0 30.7
rect metal2 -7.5 30.0 7.5 30.6
rect metal2 -7.5 31.2 7.5 31.8
via via1 -5.25 31.5
via via1 -2.3 30.3
via via1 2.3 31.5
via via1 5.75 30.3
pin CLK metal2 -7.5 30.0 -7.0 30.6
pin CLKB metal2 -7.5 31.2 -7.0 31.8

# NMOS guard rings out to a metal3 VSS bus that joins the MIM bottom plates
foreach side {-1 1} {
    rect metal1 [expr {$side * 8.4}] 13.6 [expr {$side * 6.0}] [expr {$yb - 0.67}]
    stack [expr {$side * 7.9}] 13.95
    rect metal3 [expr {$side * 19.6}] 13.5 [expr {$side * 7.6}] 14.4
}

# VSS bus down to the rail
foreach side {-1 1} {
    rect metal2 [expr {$side * 18.9}] -1.45 [expr {$side * 18.0}] 14.4
    via via1 [expr {$side * 18.45}] -1.0
    via via2 [expr {$side * 18.45}] 13.95
}

# MIMs
# CH holds bias_high on the left and CL bias_low on the right, bottom plates on VSS.
# Each top plate (metal4) reaches its level's metal3 bar through a via at x = 17.2.
place kd_clkbias_mim -35.93 16.2 h
place kd_clkbias_mim 35.93 16.2
foreach side {-1 1} {
    rect metal4 [expr {$side * 20.5}] 16.0 [expr {$side * 16.2}] 18.0
    via via3 [expr {$side * 17.2}] 17.0
}

gds write build/layout/kd_clkbias.gds
quit -noprompt
