# kd_comparator layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kd_comparator.tcl

source layout/common.tcl
file mkdir build/layout

# The PMOS pair's section is drawn with the y offset section_y, so rect and place add it
set section_y 0
rename rect rect_at
proc rect {layer x1 y1 x2 y2} {
    global section_y
    rect_at $layer $x1 [expr {$y1 + $section_y}] $x2 [expr {$y2 + $section_y}]
}
rename place place_at
proc place {name x y {orient 0}} {
    global section_y
    place_at $name $x [expr {$y + $section_y}] $orient
}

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


# Wires: metal1 0.23 wide, metal2 0.14, metal3 0.3, metal4 0.3; *2 draws both halves
# each wire runs half its width past both end points, so corners and via pads close
proc wire {layer half x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}
proc w1v {x y1 y2} { wire metal1 0.115 $x $y1 $x $y2 }
proc w1h {y x1 x2} { wire metal1 0.115 $x1 $y $x2 $y }
proc w2v {x y1 y2} { wire metal2 0.07 $x $y1 $x $y2 }
proc w2h {y x1 x2} { wire metal2 0.07 $x1 $y $x2 $y }
proc w3v {x y1 y2} { wire metal3 0.15 $x $y1 $x $y2 }
proc w3h {y x1 x2} { wire metal3 0.15 $x1 $y $x2 $y }
proc w4v {x y1 y2} { wire metal4 0.15 $x $y1 $x $y2 }
proc w4h {y x1 x2} { wire metal4 0.15 $x1 $y $x2 $y }
foreach name {w1v w2v w3v w4v} {
    proc ${name}2 {x y1 y2} "$name \$x \$y1 \$y2; $name \[expr {-\$x}\] \$y1 \$y2"
}
foreach name {w1h w2h w3h w4h} {
    proc ${name}2 {y x1 x2} "$name \$y \$x1 \$x2; $name \$y \[expr {-\$x1}\] \[expr {-\$x2}\]"
}
# via1 on a vertical strip: narrow, tall landing on both metals
proc cutv {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc cutv2 {x y} { cutv $x $y; cutv [expr {-$x}] $y }
# metal1 to metal3 on a gate pad: the short via1 and a via2 above it
proc land {x y} {
    cutw $x $y
    cut via2 $x $y
}
proc land2 {x y} { land $x $y; land [expr {-$x}] $y }
# Floorplan, bottom to top: the NMOS pair on its tail, three rows of small devices, the
# PMOS pair under its tail. Each row is mirrored about the axis, the left half on ln's
# side. Row A holds the NMOS preamplifier's later stages outside and the output buffers
# at the axis, row B the latch, row C the PMOS preamplifier's later stages. The PMOS path
# decides at 0.75 V, so it and the latch sit side by side, each stage beside the next.
# Nets cross the axis only where the circuit needs it: the cross-coupling, and each
# path's node that gates a discharge device of the other latch node.

# Device cells
# The pairs keep their common-centroid drawing. The small devices are single fingers,
# except M6, M8, M19 and M21 (two fingers each) and each latch node's four discharge
# devices, which are one 4-finger cell:
# ln | M38 (knn) | en1 | M37 (rnp) | VSS | M39 (spn) | en2 | M40 (fpp) | ln,
# so en1 and en2 are shared diffusions with no metal. The devices whose gates fall in
# evaluation sit on ln, so en1 and en2 start high and are never pulled below VSS.
device kd_comparator_npair_up sky130_fd_pr__nfet_01v8 {w 3 l 1 nf 6 guard 0 viagate 0 botc 0}
device kd_comparator_npair_down sky130_fd_pr__nfet_01v8 {w 3 l 1 nf 6 guard 0 viagate 0 topc 0}
device kd_comparator_ppair_up sky130_fd_pr__pfet_01v8_lvt {w 3 l 1 nf 6 guard 0 viagate 0 botc 0}
device kd_comparator_ppair_down sky130_fd_pr__pfet_01v8_lvt {w 3 l 1 nf 6 guard 0 viagate 0 topc 0}
device kd_comparator_ntail sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 2 guard 0 viagate 0 topc 0 min_allc 0}
device kd_comparator_ptail sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 2 guard 0 botc 0}
# Single fingers, named by polarity, width and the side of their gate pad: t on top, b below
foreach {name model w l pad} {
    n042t nfet_01v8 0.42 0.15 t    n050t nfet_01v8 0.5 0.15 t    n084t nfet_01v8 0.84 0.15 t
    n100t nfet_01v8 1 0.15 t       n100b nfet_01v8 1 0.15 b      n1l1t nfet_01v8 1 1 t
    p150b pfet_01v8 1.5 0.15 b     p050t pfet_01v8 0.5 0.15 t    p100t pfet_01v8 1 0.15 t
    p100b pfet_01v8 1 0.15 b       p084b pfet_01v8 0.84 0.15 b   p168b pfet_01v8 1.68 0.15 b
    n042l30t nfet_01v8 0.42 0.3 t    p042t pfet_01v8 0.42 0.15 t   n130b nfet_01v8 1.3 0.15 b
} {
    set away [dict get {t botc b topc} $pad]
    device kd_comparator_$name sky130_fd_pr__$model [list w $w l $l nf 1 guard 0 $away 0]
}
device kd_comparator_stack sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 4 guard 0}
# M19 and M21: two low-threshold fingers with their drains outside and the source between
device kd_comparator_n300lt sky130_fd_pr__nfet_01v8_lvt {w 1.5 l 0.35 nf 2 guard 0 botc 0}
# M6 and M8: two low-threshold fingers with the drain between and the sources outside
device kd_comparator_p300lb sky130_fd_pr__pfet_01v8_lvt {w 1.5 l 0.35 nf 2 guard 0 topc 0}

load kd_comparator -silent
set half 9.7

# Rails from the bottom: VSS under the NMOS pair, then VSS, VDD, VSS and VDD between
# the pairs, with the rows of small devices between them, and VDD on top
foreach {kind y} {psub 0 psub 10.3 nsub 15.45 psub 20.85 nsub 26.95 nsub 40.6} {
    taprow $kind [expr {0.2 - $half}] [expr {$half - 0.2}] $y
}
rect nwell -$half 12.3 $half 18.2
rect nwell -$half 23.3 $half 41.05

# NMOS tail M3, two fingers round the ntail strip on the axis, gates joined at the foot
put kd_comparator_ntail 0 1.55
rect poly -0.405 0.61 0.405 0.94
rect locali -0.405 0.69 0.405 0.86
rect2 metal1 0.365 0.2 0.595 1.1
rect viali -0.085 0.69 0.085 0.86
rect metal1 -0.145 0.44 0.145 0.89
cut via1 0 0.6
rect metal2 -0.2 0.44 0.2 0.76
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

# dummy poly at the row ends, on VSS through the tap columns
# The dummies are poly alone, so the end fingers see the same gate neighbours as the
# inner ones while fnp and fnn get no extra junction.
rect2 poly 4.09 2.42 5.09 9.83
rect2 polycont 4.5 6.04 4.67 6.21
rect2 locali 4.42 5.96 5.45 6.29
tapcolumn psub -5.45 0 10.3
tapcolumn psub 5.45 0 10.3
# the PMOS pair's section, 10.85 um above the coordinates it is written in
set section_y 10.85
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
foreach y {22.45 17.15} { up -6.0 $y metal2 metal3 }
foreach y {23.45 18.15} { up 6.0 $y metal2 metal3 }
rect2 metal3 -6.185 17.15 -5.815 23.45


# dummy poly at the row ends, on VDD through the tap columns
rect2 poly 4.09 16.52 5.09 24.08
rect2 polycont 4.5 20.215 4.67 20.385
rect2 locali 4.42 20.135 5.45 20.465
tapcolumn nsub -5.45 15.85 29.75
tapcolumn nsub 5.45 15.85 29.75

# PMOS tail M16 on the axis, its drain strip on ptail and its outer strips on VDD
put kd_comparator_ptail 0 26.45
rect metal1 -0.475 28.655 0.475 29.16
cut via1 0 29.0
rect metal2 -8.085 28.84 8.085 29.16
rect2 metal1 0.525 26.15 5.6 26.75
rect2 viali 5.365 26.2 5.535 26.7
set section_y 0
# Row A: the NMOS path outside, the output buffers at the axis
# NMOS stand on VSS with their gates up, PMOS hang from VDD with their gates down.
# Left half (the right mirrors it): M54, M56, M11, M7 and M59 below, M53, M55, M10, M6,
# M4 and M60 above.
foreach {cell x y} {
    kd_comparator_n042t -0.6 11.06   kd_comparator_n084t -2.0 11.27
    kd_comparator_n050t -4.2 11.1    kd_comparator_n050t -5.8 11.1
    kd_comparator_p084b -0.6 14.48   kd_comparator_p168b -2.0 14.06
    kd_comparator_p100b -4.2 14.4    kd_comparator_p300lb -5.65 14.15   kd_comparator_p150b -7.4 14.15
    kd_comparator_n050t -8.6 11.1    kd_comparator_p100b -8.6 14.4
} { put2 $cell $x $y }

# Row B: the latch. M32, M35 and M36 at the axis keep the cross-coupling and xn short,
# the discharge stack beside them. PMOS stand on VDD, NMOS hang from VSS.
# Left half: M30, M28 and M48 below, M32, M35, M36, the stack and M63 above.
foreach {cell x y} {
    kd_comparator_p100t -0.6 16.8    kd_comparator_p042t -1.62 17.09  kd_comparator_p042t -2.62 16.59
    kd_comparator_n130b -0.6 19.65   kd_comparator_n100b -1.6 19.5    kd_comparator_n130b -2.6 19.65
    kd_comparator_stack -4.36 19.75
    kd_comparator_n042l30t -7.35 19.7
} { put2 $cell $x $y }

# Row C: the PMOS path. M21 and M22 (fpn) innermost keep the crossing to the other
# half's M44 short; the M26 and M25 inverter's spn falls straight to M36 and M39.
# Left half: M26, M21, M58 and M18 below, M25 and M22 above.
foreach {cell x y} {
    kd_comparator_n100t -3.3 21.9    kd_comparator_n300lt -1.755 22.15
    kd_comparator_n100t -4.7 21.9    kd_comparator_n1l1t -6.4 21.9
    kd_comparator_p150b -3.3 25.65   kd_comparator_p100b -1.9 25.9
} { put2 $cell $x $y }

# Row A wiring
# sources to the rails
foreach x {-0.38 -1.78 -4.42 -6.02} { w1v2 $x 10.3 10.9 }
foreach x {-0.38 -1.78 -4.42 -5.01 -6.29 -7.62} { w1v2 $x 14.85 15.45 }
# bn: M54 and M53 drains, M56 and M55 gates (each inverter's two gates joined in poly)
cutv2 -0.82 11.06
cutv2 -0.82 14.48
w2v2 -0.82 11.06 14.48
rect2 poly -2.165 11.965 -1.835 12.9
w1h2 12.9 -2.0 -1.45
cutv2 -1.45 12.9
w2h2 12.9 -1.45 -0.82
# OUTN: M56 and M55 drains
cutv2 -2.22 11.27
cutv2 -2.22 14.06
w2v2 -2.22 11.27 14.06
# ln to the M54 and M53 gates, up to the latch on metal2
rect2 poly -0.765 11.545 -0.435 13.74
w1h2 13.74 -1.19 -0.6
cutv2 -1.19 13.74
w2v2 -1.19 13.74 16.8
# knp: M11 and M10 drains
cutv2 -3.98 11.1
cutv2 -3.98 14.4
w2v2 -3.98 11.1 14.4
# rnp: M7 and M6 drains, the M11 and M10 gates, up to the latch on metal2
w1v2 -4.2 11.625 13.58
cutv2 -5.58 11.1
cutv2 -5.65 13.9
w2v2 -5.5 11.1 18.7
w1h2 12.1 -4.7 -4.2
cutv2 -4.7 12.1
w2h2 12.1 -5.5 -4.7
# fnp: the pair's drain rises on metal2 to the M6 gate and the M4 drain
rect2 metal3 -6.285 9.45 -5.915 10.085
w3h2 9.9 -6.9 -6.1
cut2 via2 -6.9 9.9
w2v2 -6.9 9.9 14.4
w1h2 13.08 -6.4 -5.33
cutv2 -6.4 13.08
w2h2 13.08 -6.9 -6.4
cutv2 -7.18 14.4
rect2 metal2 -7.31 14.24 -6.83 14.56
# CLKB to M7 from its spine at the edge
w1h2 11.625 -6.4 -5.8
up2 -6.4 11.625 metal1 metal3
w3h2 11.625 -7.9 -6.4
cut2 via3 -7.9 11.625
# CLK to M4 from the spine on the axis
up2 -7.4 13.08 metal1 metal3
w3h 13.08 -7.4 7.4
cut via3 0 13.08
# M59 and M60 at the edge invert CLKB for M63: their drains on metal2, their gates
# joined in poly, and CLKB from its spine on metal1
w1v2 -8.38 10.3 11.1
w1v2 -8.38 14.4 15.45
cutv2 -8.82 11.1
cutv2 -8.82 14.4
w2v2 -8.82 11.1 14.4
rect2 poly -8.675 11.7 -8.525 13.5
up2 -7.9 11.625 metal1 metal3
w1h2 11.625 -8.6 -7.9
# their output rises to M63 in row B
w2h2 14.4 -8.82 -8.2
w2v2 -8.2 14.4 20.3
w2h2 20.3 -8.2 -7.35
cutw2 -7.35 20.3
# gate pads joined only in poly keep enough metal1 for the area rule
rect2 metal1 -8.745 13.435 -8.455 13.725
rect2 metal1 -0.745 11.43 -0.455 11.72
rect2 metal1 -2.145 11.85 -1.855 12.14

# Row B wiring
# sources to the rails: M30, M28 and M48 down, M35, M36 and the stack's middle strip up
foreach x {-0.82 -2.84} { w1v2 $x 15.45 16.35 }
w1v2 -1.84 15.45 16.95
foreach x {-1.38 -2.82} { w1v2 $x 19.95 20.85 }
rect2 metal1 -4.475 19.5 -4.135 20.0
rect2 metal1 -4.30 19.9 -4.135 20.7
# ln: M30 and M28 drains, M32 drain and the stack's outer strips, joined on metal2
cutv2 -0.38 16.8
cutv2 -1.40 17.09
rect2 metal2 -1.53 16.64 -0.25 17.25
w2v2 -0.38 16.8 19.65
cutv2 -0.38 19.65
cutv2 -5.32 19.75
cutv2 -3.45 19.75
w2h2 19.75 -5.32 -3.45
cut2 via2 -3.9 19.65
rect2 metal2 -4.085 19.465 -3.32 19.91
cut2 via2 -0.38 19.65
w3h2 19.65 -3.9 -0.38
# cross-coupling: each half's M30 and M32 gates are joined, and the other half's node
# lands on them, ln at 17.85 and lp at 18.55
rect2 poly -0.765 17.62 -0.435 18.725
cut via2 -0.38 17.85
up 0.8 17.85 metal1 metal3
rect metal1 0.455 17.505 0.96 18.01
rect metal1 -0.745 17.505 -0.455 17.795
w3h 17.85 -0.38 0.8
cut via2 0.38 18.55
w3h 18.55 -0.8 0.38
up -0.8 18.55 metal1 metal3
rect metal1 -0.96 18.39 -0.455 18.84
rect metal1 0.455 18.55 0.745 18.84
# xn: M35 and M36 drains by a bar above them, M32 source and M48 drain on metal2
rect2 metal1 -2.495 19.9 -1.705 20.35
cutv2 -2.2 20.2
cutv2 -0.82 19.2
w2v2 -0.82 19.2 20.2
w2h2 20.2 -2.2 -0.82
cutv2 -2.40 16.55
w2h2 16.55 -2.40 -2.2
w2v2 -2.2 16.55 20.2
# rnp: the riser to the M35 gate and the stack's M37 gate on metal3
cut2 via2 -5.5 18.7
w3h2 18.7 -5.5 -1.6
land2 -1.6 18.7
w3v2 -4.6 18.7 20.275
land2 -4.6 20.275
# CLK to M28 and M48
up2 -1.62 17.62 metal1 metal3
up2 -2.62 17.12 metal1 metal3
w3h 17.1 -2.62 2.62
rect2 metal3 -1.805 17.1 -1.435 17.62
cut via3 0 17.1
# M63 in the corner: both strips on rpn, which comes down its riser from row C
cutv2 -7.645 19.7
cutv2 -7.055 19.7
w2h2 19.7 -7.645 -6.9
w2v2 -6.9 19.7 21.375
# knp and knn cross to the other half's M42 and M38 gates
w2v -3.98 14.4 15.25
cut via2 -3.98 15.25
w3h 15.25 -3.98 5.08
cut via2 5.08 15.25
w2v 5.08 15.25 19.225
w2v 3.98 14.4 15.95
cut via2 3.98 15.95
w3h 15.95 -5.08 3.98
cut via2 -5.08 15.95
w2v -5.08 15.95 19.225
cutw2 -5.08 19.225

# Row C wiring
# sources to the rails
foreach x {-7.045 -4.48 -3.52 -1.755} { w1v2 $x 20.85 21.45 }
foreach x {-3.52 -1.68} { w1v2 $x 26.35 26.95 }
# rpn: the PMOS pair's drain comes down on metal2 to M18 and M58, whose drains share a
# bar below them, and on metal3 to the M21 gate
w2h2 28.0 -6.9 -6.0
w2v2 -6.9 21.375 28.0
rect2 metal1 -5.87 21.25 -4.805 21.55
w2h2 21.375 -6.9 -5.3
cutw2 -5.3 21.375
cut2 via2 -6.9 23.35
w3h2 23.35 -6.9 -1.9
rect2 metal1 -2.51 23.19 -1.0 23.5
land2 -1.9 23.35
# fpn: M21's two outer strips and M22's drain, the M26 and M25 gates
cutw2 -2.395 22.1
cutv2 -1.115 22.1
w2h2 22.1 -2.3 -1.115
cutw2 -2.12 25.9
w2v2 -2.3 22.1 25.9
rect2 poly -3.465 22.675 -3.135 24.58
w1h2 22.675 -3.3 -2.395
# spn: M26 and M25 drains, down to the M36 gate and the stack's M39 gate
cutv2 -3.08 21.65
cutv2 -3.08 25.9
w2v2 -3.08 18.95 25.9
w2h2 18.95 -4.12 -2.6
cutw2 -4.12 19.1
cutw2 -2.6 18.72
# fpn and fpp cross to the other half's M44 and M40 gates
w2v -2.3 21.65 22.1
cut via2 -2.3 21.65
rect metal2 -2.555 21.465 -2.115 22.26
w3h 21.65 -2.3 3.64
cut via2 3.64 21.65
w2v 3.64 20.275 21.65
w2v 2.3 20.95 22.1
cut via2 2.3 20.95
w3h 20.95 -3.64 2.3
cut via2 -3.64 20.95
w2v -3.64 20.275 20.95
cutw2 -3.64 20.275
# CLKB to M58 from its spine at the edge
land2 -4.7 22.675
w3h2 22.675 -7.9 -4.7
cut2 via3 -7.9 22.675
# CLKBIAS to M18 and M17 across the cell
w1v2 -6.4 22.675 24.05
land2 -6.4 24.05
w3h 24.05 -6.4 6.4
# CLK to M22 and M20 from the spine
land2 -1.9 25.08
w3h 25.08 -1.9 1.9
cut via3 0 25.08
# gate pads joined only in poly keep enough metal1 for the area rule
rect2 metal1 -3.445 24.435 -3.155 24.725

# Spines and straps
# CLK rises on metal4 along the axis from the NMOS tail to row C; CLKB comes down both
# edges from the PMOS tail's gate to rows A and C
cut via2 0 0.6
cut via3 0 0.6
rect metal3 -0.25 0.35 0.25 0.85
w4v 0 0.6 25.08
w4v2 -7.9 11.625 39.85
up2 -7.9 39.85 metal2 metal4
rect2 metal3 -8.15 39.6 -7.65 40.1
# the right pair's rpp exit at the riser's height
cut via2 6.0 28.0
# INP and INN link the two pairs' gate straps on metal4
up -4.6 6.425 metal2 metal4
up -4.6 31.48 metal2 metal4
w4v -4.6 6.425 31.48
up 4.6 5.825 metal2 metal4
up 4.6 30.82 metal2 metal4
w4v 4.6 5.825 30.82
# metal3 pads of the stacks, large enough for the area rule
foreach {x y} {-4.6 6.425 -4.6 31.48 4.6 5.825 4.6 30.82} { rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
# VSS rails joined on metal2 and VDD rails on metal3 at both edges
foreach y {0 10.3 20.85} { cutw2 -9.3 $y }
rect2 metal2 -9.5 -0.16 -9.1 21.01
foreach y {15.45 26.95 40.6} { up2 -8.7 $y metal1 metal3 }
rect2 metal3 -8.9 15.265 -8.5 40.785

# Ports
pin INP metal4 -4.75 12.0 -4.45 12.5
pin INN metal4 4.45 12.0 4.75 12.5
pin CLK metal4 -0.15 2.0 0.15 2.5
pin CLKB metal4 -8.05 30.0 -7.75 30.5
pin CLKBIAS metal3 -0.3 23.9 0.3 24.2
pin OUTP metal2 2.15 12.5 2.29 13.0
pin OUTN metal2 -2.29 12.5 -2.15 13.0
pin VDD metal3 -8.9 30.0 -8.5 30.5
pin VSS metal2 -9.5 5.0 -9.1 5.5

gds write build/layout/kd_comparator.gds
quit -noprompt
