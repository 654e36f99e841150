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
