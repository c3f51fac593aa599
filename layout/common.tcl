# Drawing primitives shared by the layout scripts

# Each device goes in its own cell, drawn by the kit's generator at the cell origin.
# The generators are called directly because gencell clips a MIM to 30 um, and ours are 31 um.
# The diffusion's bounding box is kept for scripts that place devices by their diffusion.
proc device {name type params} {
    global diffusion
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    select top cell
    box values -50um -50um 50um 50um
    select clear
    select area ndiff,ndiffc,nfet,nfetlvt,pdiff,pdiffc,pfet,pfetlvt
    set diffusion($name) [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
}

proc place {name x y {orient 0}} {
    set x [format %.3f $x]
    set y [format %.3f $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name $orient child 0 0 parent ${x}um ${y}um
}

proc rect {layer x1 y1 x2 y2} {
    set left [format %.3f [expr {min($x1, $x2)}]]
    set right [format %.3f [expr {max($x1, $x2)}]]
    set bottom [format %.3f [expr {min($y1, $y2)}]]
    set upper [format %.3f [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${upper}um
    paint $layer
}

# one cut with 0.1 um of metal round it on both layers
proc via {type x y} {
    set half [dict get {via1 0.15 via2 0.15 via3 0.18} $type]
    foreach metal [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type] {
        rect $metal [expr {$x - $half - 0.1}] [expr {$y - $half - 0.1}] [expr {$x + $half + 0.1}] [expr {$y + $half + 0.1}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 to metal3
proc stack {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.6}] [expr {$x + 0.25}] [expr {$y + 0.6}]
    via via1 $x [expr {$y - 0.35}]
    via via2 $x [expr {$y + 0.35}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
