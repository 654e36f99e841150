# painting and placing, shared by the cell scripts

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metal with a label that names an inner net
proc net {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# the same, as a port of the cell
proc pin {name layer x1 y1 x2 y2} {
    net $name $layer $x1 $y1 $x2 $y2
    port make
}

# an instance with its own origin on x y; orientation v turns it upside down
proc place {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# an instance of a generated device, its extent centred on x y
proc centre {cell name x y} {
    box 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

# Via arrays
# Each call draws the cuts of one level over the box x1 y1 x2 y2 with the metals
# that they join, and Magic places the cuts. Via1 to Via4 go in strips of three
# rows 0.29 um apart, because the kit wants 0.29 um between cuts once an array has
# more than three rows and columns. TopMetal1 must enclose TopVia1 by 0.42 um, so
# those cuts are inset by 0.32 um and only TopMetal1 is painted. The metal5 under
# them is the caller's. A side inset of 0.005 um keeps the 0.05 um endcap to the
# north and south only, which is all the kit asks, and fits a column more into a
# narrow pad.
proc vias {type x1 y1 x2 y2 {side 0.05}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
        via4 {metal4 metal5} via5 metal6 via6 {metal6 metal7}}
    set inset {via1 0.05 via2 0.05 via3 0.05 via4 0.05 via5 0.32 via6 0.0}
    foreach metal [dict get $metals $type] {
        rect $metal $x1 $y1 $x2 $y2
    }
    set gap [dict get $inset $type]
    set across [expr {$type in {via5 via6} ? $gap : $side}]
    set left [expr {$x1 + $across}]
    set right [expr {$x2 - $across}]
    set bottom [expr {$y1 + $gap}]
    set top [expr {$y2 - $gap}]
    if {$type in {via5 via6}} {
        rect $type $left $bottom $right $top
        return
    }
    while {$top - $bottom >= 0.2} {
        set strip [expr {min($top, $bottom + 1.02)}]
        rect $type $left $bottom $right $strip
        set bottom [expr {$strip + 0.29}]
    }
}

# a stack of via arrays from one metal to another over the same box
proc via_stack {from to x1 y1 x2 y2 {side 0.05}} {
    set levels {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    set vialist {via1 via2 via3 via4 via5 via6}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        vias [lindex $vialist $i] $x1 $y1 $x2 $y2 $side
    }
}
