# kd_comparator layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kd_comparator.tcl

source layout/common.tcl
file mkdir build/layout

# place a device by the centre of its diffusion
proc put {name x y {orient 0}} {
    global diffusion
    lassign $diffusion($name) x1 y1 x2 y2
    set dx [expr {($x1 + $x2) / 2}]
    set dy [expr {($y1 + $y2) / 2}]
    if {$orient in {h 180}} { set dx [expr {-$dx}] }
    if {$orient in {v 180}} { set dy [expr {-$dy}] }
    place $name [expr {$x - $dx}] [expr {$y - $dy}] $orient
}

# one cut with the least metal round it that the rules allow
proc cut {type x y} {
    lassign [dict get {mcon {0.085 0.145 0.145} via1 {0.13 0.16 0.16} via2 {0.14 0.185 0.185} via3 {0.16 0.16 0.19}} $type] half lower upper
    set layers [dict get {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    if {$type eq "mcon"} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - $lower}] [expr {$x + 0.115}] [expr {$y + $lower}]
        rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        return
    }
    set tall [expr {$type eq "via3" ? 0.19 : $lower}]
    rect [lindex $layers 0] [expr {$x - $lower}] [expr {$y - $tall}] [expr {$x + $lower}] [expr {$y + $tall}]
    rect [lindex $layers 1] [expr {$x - $upper}] [expr {$y - $upper}] [expr {$x + $upper}] [expr {$y + $upper}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Gate pads sit 0.275 um from an NMOS diffusion, so their cuts keep their metal1 flat.
proc cutm {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc cutw {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# stack of cuts from li or a metal up to a metal
proc up {x y from to} {
    set order {mcon via1 via2 via3}
    set start [dict get {li 0 metal1 1 metal2 2 metal3 3} $from]
    set stop [dict get {metal1 1 metal2 2 metal3 3 metal4 4} $to]
    for {set i $start} {$i < $stop} {incr i} { cut [lindex $order $i] $x $y }
}

# both halves: the shape and its mirror image about the axis
proc rect2 {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}
proc up2 {x y from to} {
    up $x $y $from $to
    up [expr {-$x}] $y $from $to
}
proc cut2 {type x y} {
    cut $type $x $y
    cut $type [expr {-$x}] $y
}
proc cutw2 {x y} {
    cutw $x $y
    cutw [expr {-$x}] $y
}
proc put2 {name x y {orient 0}} {
    put $name $x $y $orient
    put $name [expr {-$x}] $y [dict get {0 h h 0 v 180 180 v} $orient]
}

# horizontal tap row with its li, cuts and metal1
proc taprow {kind x1 x2 y} {
    rect ${kind}diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${kind}diffcont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect viali [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# vertical tap column, li only
proc tapcolumn {kind x y1 y2} {
    rect ${kind}diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect ${kind}diffcont [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect locali [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Input straps of a pair, between its lower row (pads at low) and its upper row (pads at
# high). Both rows have six fingers at a 1.29 um pitch, ABBAAB above BAABBA, A on INP.
# INP takes the upper pads on its track and climbs from the lower ones, INN the other way
# round, finger for finger the mirror image.
proc pairstraps {low high} {
    foreach y [list $low $high] { rect2 locali 1.145 [expr {$y - 0.085}] 1.435 [expr {$y + 0.085}] }
    foreach {x y track} [list -2.875 $high $high 0.99 $high $high 1.59 $low $low -3.575 $low $low] {
        cutm $x $y
        cutw $x $track
    }
    foreach {x from to} [list -1.59 $low $high 3.575 $low $high -0.99 $high $low 2.875 $high $low] {
        cutm $x $from
        rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $to
        cutw $x $to
    }
    rect metal2 -4.785 [expr {$high - 0.16}] 3.735 [expr {$high + 0.16}]
    rect metal2 -3.735 [expr {$low - 0.16}] 4.785 [expr {$low + 0.16}]
}

# Device cells
device kd_comparator_npair_up sky130_fd_pr__nfet_01v8 {w 3 l 1 nf 6 guard 0 viagate 0 botc 0}
device kd_comparator_npair_down sky130_fd_pr__nfet_01v8 {w 3 l 1 nf 6 guard 0 viagate 0 topc 0}
device kd_comparator_ppair_up sky130_fd_pr__pfet_01v8_lvt {w 3 l 1 nf 6 guard 0 viagate 0 botc 0}
device kd_comparator_ppair_down sky130_fd_pr__pfet_01v8_lvt {w 3 l 1 nf 6 guard 0 viagate 0 topc 0}
device kd_comparator_ntail sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 2 guard 0 viagate 0 topc 0 min_allc 0}
device kd_comparator_ptail sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 2 guard 0 botc 0}
device kd_comparator_m6 sky130_fd_pr__pfet_01v8 {w 2 l 0.35 nf 1 guard 0 botc 0}
device kd_comparator_m10 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 botc 0}
device kd_comparator_m7 sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 topc 0}
device kd_comparator_m58 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0}
device kd_comparator_m21 sky130_fd_pr__nfet_01v8 {w 1.4 l 0.7 nf 1 guard 0 topc 0}
device kd_comparator_m18 sky130_fd_pr__nfet_01v8 {w 1 l 1 nf 1 guard 0 topc 0}
device kd_comparator_m32 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 botc 0}
device kd_comparator_m37 sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 botc 0}
device kd_comparator_m54 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 botc 0}
device kd_comparator_m56 sky130_fd_pr__nfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 botc 0}
device kd_comparator_m30 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0}
device kd_comparator_m48 sky130_fd_pr__pfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 topc 0}
device kd_comparator_m53 sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 0}
device kd_comparator_m55 sky130_fd_pr__pfet_01v8 {w 1.68 l 0.15 nf 1 guard 0 topc 0}

load kd_comparator -silent
set half 16.2

# Rails from the bottom: VSS, the latch between its VSS and VDD rails, VDD on top
taprow psub [expr {0.2 - $half}] [expr {$half - 0.2}] 0
taprow psub [expr {0.2 - $half}] [expr {$half - 0.2}] 10.3
taprow nsub [expr {0.2 - $half}] [expr {$half - 0.2}] 16.1
taprow nsub [expr {0.2 - $half}] [expr {$half - 0.2}] 29.75

# NMOS tail M3, two fingers round the ntail strip on the axis, gates joined at the foot
put kd_comparator_ntail 0 1.55
rect poly -0.405 0.61 0.405 0.94
rect locali -0.405 0.69 0.405 0.86
rect2 metal1 0.365 0.2 0.595 1.1
rect viali -0.085 0.69 0.085 0.86
rect metal1 -0.145 0.44 0.145 0.89
cut via1 0 0.6
rect metal2 -14.185 0.44 14.185 0.76
rect metal1 -0.115 2.0 0.115 2.6

# NMOS pair in common centroid, M1 on the A fingers
put kd_comparator_npair_up 0 4.05
put kd_comparator_npair_down 0 8.2
rect metal1 -0.115 5.5 0.115 6.75
pairstraps 5.825 6.425

# drains and tail: fnp leaves on the left, fnn on the right
# The ntail bars lie next to the input straps, so that both drains see the straps alike.
# Each row's two drain bars are mirror images, and the shorter one runs on to 2.74 um
# so that both see the tail bar alike.
foreach {y xs} {9.45 {-3.87 1.29} 8.45 {-1.29 3.87} 7.2 {-2.58 0 2.58} 5.05 {-2.58 0 2.58} 3.8 {-1.29 3.87} 2.8 {-3.87 1.29}} {
    foreach x $xs { cut via1 $x $y }
}
rect metal2 -6.285 9.29 2.74 9.61
rect metal2 -2.74 8.29 6.285 8.61
rect metal2 -6.285 3.64 4.03 3.96
rect metal2 -4.03 2.64 6.285 2.96
foreach y {7.2 5.05} { rect metal2 -2.74 [expr {$y - 0.16}] 2.74 [expr {$y + 0.16}] }
foreach y {9.45 3.8} { up -6.1 $y metal2 metal3 }
foreach y {8.45 2.8} { up 6.1 $y metal2 metal3 }
rect2 metal3 -6.285 2.8 -5.915 9.45
rect metal2 5.915 7.79 6.285 8.635

# dummy poly at the row ends, on VSS through the tap columns
# The dummies are poly alone, so the end fingers see the same gate neighbours as the
# inner ones while fnp and fnn get no extra junction.
rect2 poly 4.09 2.42 5.09 9.83
rect2 polycont 4.5 6.04 4.67 6.21
rect2 locali 4.42 5.96 5.45 6.29
tapcolumn psub -5.45 0 10.3
tapcolumn psub 5.45 0 10.3

# PMOS pair in common centroid, M14 on the A fingers
put kd_comparator_ppair_up 0 18.15
put kd_comparator_ppair_down 0 22.45
rect metal1 -0.115 19.6 0.115 21.0
rect metal1 -0.115 23.9 0.115 24.5
pairstraps 19.97 20.63

# drains and tail as in the NMOS pair: rpn leaves on the left, rpp on the right
foreach {y xs} {23.45 {-3.87 1.29} 22.45 {-1.29 3.87} 21.45 {-2.58 0 2.58} 19.15 {-2.58 0 2.58} 18.15 {-1.29 3.87} 17.15 {-3.87 1.29}} {
    foreach x $xs { cut via1 $x $y }
}
rect metal2 -4.03 23.29 6.185 23.61
rect metal2 -6.185 22.29 4.03 22.61
rect metal2 -2.74 17.99 6.185 18.31
rect metal2 -6.185 16.99 2.74 17.31
foreach y {21.45 19.15} { rect metal2 -2.74 [expr {$y - 0.16}] 2.74 [expr {$y + 0.16}] }
foreach y {22.45 17.15 20.0} { up -6.0 $y metal2 metal3 }
foreach y {23.45 18.15 20.0} { up 6.0 $y metal2 metal3 }
rect2 metal3 -6.185 17.15 -5.815 23.45

# input links between the pairs' straps
foreach y {6.425 20.63} { up -4.6 $y metal2 metal3 }
foreach y {5.825 19.97} { up 4.6 $y metal2 metal3 }
rect2 metal3 -4.785 5.825 -4.415 20.63

# dummy poly at the row ends, on VDD through the tap columns
rect2 poly 4.09 16.52 5.09 24.08
rect2 polycont 4.5 20.215 4.67 20.385
rect2 locali 4.42 20.135 5.45 20.465
tapcolumn nsub -5.45 15.85 29.75
tapcolumn nsub 5.45 15.85 29.75
rect nwell -5.9 13.3 5.9 30.2

# PMOS tail M16 on the axis, its drain strip on ptail and its outer strips on VDD
put kd_comparator_ptail 0 26.45
rect metal1 -0.475 28.655 0.475 29.16
cut via1 0 29.0
rect metal2 -12.885 28.84 12.885 29.16
rect2 metal1 0.525 26.15 5.6 26.75
rect2 viali 5.365 26.2 5.535 26.7
rect nwell -$half 29.2 $half 30.2

# Side cells
# Both preamplifier paths of one input sit on its side of the axis: the NMOS path of
# INP (fnp, rnp, knp) and the PMOS path of INN (rpn, fpn, spn) on the left. The NMOS
# path hangs under the latch and the PMOS path stands on it, standard-cell fashion:
# sources to the rails, gates and drains meeting in each cell's channel. Drain links
# are metal3, gate links metal1 and channel wires metal2.

# NMOS path: M6 over M7, M4, M10 over M11
put2 kd_comparator_m6 -7.53 6.655
put2 kd_comparator_m7 -7.63 9.5
put2 kd_comparator_m10 -8.8 7.155 h
put2 kd_comparator_m10 -10.2 7.155 h
put2 kd_comparator_m7 -10.2 9.5 h
foreach x {-7.21 -9.02 -10.42} { rect2 metal1 [expr {$x - 0.115}] 5.3 [expr {$x + 0.115}] 6.75 }
foreach x {-7.41 -10.42} { rect2 metal1 [expr {$x - 0.115}] 9.7 [expr {$x + 0.115}] 10.1 }
taprow nsub [expr {0.2 - $half}] -6.2 5.1
taprow nsub 6.2 [expr {$half - 0.2}] 5.1
rect2 nwell -$half 4.65 -6.0 8.35

# rnp (M6, M7) rises into the latch channel, knp (M10, M11) to its track
foreach x {-7.85 -9.98} {
    up2 $x 7.4 metal1 metal3
    up2 $x 9.5 metal1 metal3
}
rect2 metal3 -8.035 7.4 -7.665 12.75
rect metal3 -10.165 7.4 -9.795 10.05
rect metal3 9.795 7.4 10.165 10.75

# fnp to the M6 gate and the M4 drain, rnp to the M10 and M11 gates
up2 -7.53 7.975 metal1 metal2
up2 -6.1 7.975 metal2 metal3
rect2 metal2 -7.69 7.815 -5.915 8.135
up2 -8.58 6.9 metal1 metal2
up2 -6.1 6.9 metal2 metal3
rect2 metal2 -8.74 6.74 -5.915 7.06
rect2 metal1 -10.315 7.975 -10.085 8.975
up2 -10.2 8.475 metal1 metal2
up2 -7.85 8.475 metal2 metal3
rect2 metal2 -10.36 8.315 -7.665 8.635

# CLKB to M7, CLK to M4
cutw2 -7.63 8.975
rect2 metal2 -12.7 8.815 -7.47 9.135
up2 -8.8 7.975 metal1 metal2
rect2 metal2 -14.0 7.815 -8.64 8.135

# PMOS path, on the latch VDD rail: M25 over M26, M22 over M21, M58, M18
put2 kd_comparator_m10 -6.63 17.15
put2 kd_comparator_m7 -6.63 19.495
put2 kd_comparator_m10 -7.74 17.15 h
put2 kd_comparator_m21 -8.015 19.945 h
put2 kd_comparator_m58 -9.4 19.745
put2 kd_comparator_m18 -10.9 19.745
foreach x {-6.41 -7.96} { rect2 metal1 [expr {$x - 0.115}] 16.3 [expr {$x + 0.115}] 16.7 }
foreach {x y} {-6.41 19.7 -8.51 20.6 -9.18 20.2 -10.255 20.2} { rect2 metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] 21.0 }
taprow psub [expr {0.2 - $half}] -6.3 21.2
taprow psub 6.3 [expr {$half - 0.2}] 21.2
rect2 nwell -$half 13.3 -5.8 18.35

# rpn to the M58 and M18 drains and the M21 gate
cut2 via1 -9.62 20.0
cut2 via1 -11.545 20.0
rect2 metal2 -11.705 19.84 -6.0 20.16
rect2 metal2 -8.96 18.97 -8.64 20.0
cutw2 -8.8 18.97
rect2 metal1 -8.8 18.855 -8.015 19.085

# fpn (M22, M21) to the M25 and M26 gates and its track, spn (M25, M26) to the latch
foreach x {-6.85 -7.52} {
    up2 $x 17.15 metal1 metal3
    up2 $x 19.45 metal1 metal3
}
rect2 metal3 -7.035 12.175 -6.665 19.45
rect2 metal3 -7.705 13.9 -7.335 19.45
rect2 metal1 -6.745 17.97 -6.515 18.97
up2 -7.52 18.47 metal1 metal3
rect2 metal1 -7.52 18.355 -6.63 18.585

# CLK to M22, CLKB to M58, CLKBIAS to M18
up2 -7.74 17.97 metal1 metal2
rect2 metal2 -14.0 17.81 -7.58 18.13
cutw2 -9.4 18.97
rect2 metal2 -12.7 18.31 -9.24 18.63
rect2 metal2 -9.56 18.47 -9.24 18.97
cutw2 -10.9 18.97
rect2 metal2 -14.0 18.81 -10.74 19.13

# Latch and output buffers between the pairs
# The left half holds ln and xn, whose discharge devices take rnp and spn from this side.
# NMOS stand on VSS with their gates up, PMOS hang from VDD with their gates down.
# Columns from the axis: M32 under M30, M35 under M48, M36 under M28, then M40, M39,
# M37 and M38, M54 under M53, M56 under M55. The INP link passes between M36 and M40.
foreach {cell x y orient} {
    kd_comparator_m32 -0.7 11.4 h  kd_comparator_m32 -2.0 11.4 h  kd_comparator_m32 -3.2 11.4 h
    kd_comparator_m37 -5.85 11.65 0  kd_comparator_m37 -6.85 11.65 0  kd_comparator_m37 -7.85 11.65 h
    kd_comparator_m37 -8.85 11.65 h  kd_comparator_m54 -10.15 11.69 0  kd_comparator_m56 -11.55 11.48 0
    kd_comparator_m30 -0.7 14.395 h  kd_comparator_m48 -2.0 14.145 h  kd_comparator_m30 -3.2 14.395 h
    kd_comparator_m53 -10.15 14.315 0  kd_comparator_m55 -11.55 14.735 0
} {
    put2 $cell $x $y $orient
}
foreach x {-2.22 -3.42 -5.63 -9.07 -9.93 -11.33} { rect2 metal1 [expr {$x - 0.115}] 10.5 [expr {$x + 0.115}] 11.5 }
foreach x {-0.92 -2.22 -3.42 -9.93 -11.33} { rect2 metal1 [expr {$x - 0.115}] 14.0 [expr {$x + 0.115}] 15.9 }
rect nwell -$half 13.3 $half 16.55

# xn, en2, ln and en1 between neighbouring strips
rect2 metal1 -1.895 11.0 -0.805 11.2
rect2 metal1 -6.745 11.55 -5.955 11.75
rect2 metal1 -7.745 11.55 -6.955 11.75
rect2 metal1 -8.745 11.55 -7.955 11.75

# ln: M32, M30, M39 and M37, M28, and the M54/M53 gates
foreach {x y} {-0.48 11.15 -0.48 14.645 -7.63 11.65 -2.98 14.645} { cut2 via1 $x $y }
rect2 metal2 -0.64 11.15 -0.32 14.645
rect2 metal2 -9.81 10.99 -0.32 11.31
rect2 metal2 -7.79 11.15 -7.47 11.65
rect2 metal2 -3.14 14.485 -0.32 14.805
rect2 metal2 -9.81 11.15 -9.49 12.175
cutw2 -9.65 12.175
rect2 metal1 -10.15 12.06 -9.65 12.29

# xn: M32, M35, M36, M48
foreach {x y} {-1.78 11.65 -2.98 11.65 -1.78 14.145} { cut2 via1 $x $y }
rect2 metal2 -3.14 11.49 -1.62 11.81
rect2 metal2 -1.94 11.65 -1.62 14.145

# bn and OUTN
foreach {x y} {-10.37 11.69 -10.37 14.145 -11.77 11.4 -11.77 14.4} { cut2 via1 $x $y }
rect2 metal2 -10.53 11.69 -10.21 14.145
rect2 metal2 -11.93 11.4 -11.61 14.4
foreach x {-0.7 -10.15 -11.55} { rect2 metal1 [expr {$x - 0.115}] 12.175 [expr {$x + 0.115}] 13.575 }
rect2 metal2 -10.91 12.715 -10.21 13.035
cut2 via1 -10.75 12.875
rect2 metal1 -11.55 12.76 -10.75 12.99

# cross-coupling in the channel: lp to the left gates, ln to the right ones
up 0.48 12.525 metal2 metal3
rect metal3 -1.185 12.34 0.665 12.71
up -1.0 12.525 metal1 metal3
rect metal1 -1.16 12.06 -0.585 12.685
up -0.48 13.225 metal2 metal3
rect metal3 -0.665 13.04 1.185 13.41
up 1.0 13.225 metal1 metal3
rect metal1 0.585 13.065 1.16 13.69

# gate landings: stubs on the NMOS pads, then metal3 to the tracks or the side cells
rect2 metal1 -2.5 12.06 -2.0 12.29
rect2 metal1 -3.7 12.06 -3.2 12.29
cutw2 -2.5 12.175
foreach x {-3.7 -5.85 -6.85 -7.85 -8.85} {
    cutw2 $x 12.175
    up2 $x 12.175 metal2 metal3
}

# rnp in the channel to the M35 stub
up2 -7.85 12.75 metal2 metal3
rect2 metal2 -7.85 12.59 -2.34 12.91
rect2 metal2 -2.66 12.175 -2.34 12.91

# CLK to M48 and M28. Its two tracks flank those of fpp and fpn alike, so that the
# clock couples equally into both.
rect2 metal1 -3.2 13.46 -2.0 13.69
up2 -2.6 13.575 metal1 metal3
rect2 metal3 -2.785 13.2 -2.415 16.0
foreach y {13.2 16.0} {
    up2 -2.6 $y metal3 metal4
    rect metal4 -14.0 [expr {$y - 0.19}] 14.0 [expr {$y + 0.19}]
    up2 -14.0 $y metal3 metal4
}

# metal4 tracks: y, source, far end and the gate fed. spn stays on its side; knp, knn,
# fpp and fpn cross to the far half.
foreach {y from to drop} {
    10.75 9.98 -8.85 -8.85
    10.05 -9.98 8.85 8.85
    14.6 -6.85 -3.7 -3.7
    14.6 6.85 3.7 3.7
    13.9 7.52 -5.85 -5.85
    15.3 -7.52 5.85 5.85
} {
    rect metal4 $from [expr {$y - 0.19}] $to [expr {$y + 0.19}]
    up $from $y metal3 metal4
    up $drop $y metal3 metal4
    rect metal3 [expr {$drop - 0.185}] [expr {min($y, 12.175)}] [expr {$drop + 0.185}] [expr {max($y, 12.175)}]
}
rect metal3 -6.035 13.9 -5.665 15.3

# Clock spines and supply straps at the outer edges
foreach y {8.975 18.47 29.0} { up2 -12.7 $y metal2 metal3 }
rect2 metal3 -12.885 8.975 -12.515 29.0
foreach y {0.6 7.975 17.97} { up2 -14.0 $y metal2 metal3 }
rect2 metal3 -14.185 0.6 -13.815 17.97
foreach y {18.97 30.55} { up2 -14.0 $y metal2 metal3 }
rect2 metal3 -14.185 18.97 -13.815 30.55
rect metal2 -14.185 30.39 14.185 30.71
rect2 metal3 -15.1 5.1 -14.5 29.75
rect2 metal3 -16.0 0 -15.4 21.2
foreach y {5.1 16.1 29.75} { up2 -14.8 $y metal1 metal3 }
foreach y {0 10.3 21.2} { up2 -15.7 $y metal1 metal3 }

# Ports
pin INP metal3 -4.785 9.0 -4.415 9.5
pin INN metal3 4.415 9.0 4.785 9.5
pin CLK metal2 -14.185 0.44 -13.815 0.76
pin CLKB metal2 -12.885 28.84 -12.515 29.16
pin CLKBIAS metal2 -14.185 30.39 -13.815 30.71
pin OUTP metal2 11.61 12.5 11.93 13.0
pin OUTN metal2 -11.93 12.5 -11.61 13.0
pin VDD metal3 -15.1 12.0 -14.5 12.6
pin VSS metal3 -16.0 12.0 -15.4 12.6

gds write build/layout/kd_comparator.gds
quit -noprompt
