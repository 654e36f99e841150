# ondalo_core: the four leaves and the wiring between them, RF edge to the north

source [file join [file dirname [info script]] common.tcl]

# one via of type via1 .. via4 on 0.4 um pads of the metals it joins
proc via {type x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $type] {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

load ondalo_core -silent
box 0 0 0 0

# Floorplan, south to north: dac, buffer, the gate network turned upside down so that
# its gate ends face north, and term on the RF edge. Each gate resistor's end then sits
# straight below its gate pin of term, 1 um away.
set term_x 63.0
set term_y 108.8
set gate_x [expr {$term_x - 3.25}]
set gate_y 93.7
place dac xdac 0 0
place buffer xbuf 0 34
place gatenet xgn $gate_x $gate_y v
place term xterm $term_x $term_y

# ga and gb, gate network to term
foreach {gate offset} {ga -1.75 gb 1.75} {
    set x [expr {$term_x + $offset}]
    net $gate metal2 [expr {$x - 0.18}] [expr {$gate_y + 1.9}] [expr {$x + 0.18}] [expr {$term_y - 11.6}]
}

# RF edge: term's TopMetal1 pins, ground, drain, drain, ground, 11.02 um between
# the drains and 7.19 um from each drain to the middle of its ground pin
set rf_y [expr {$term_y + 7.0}]
pin da metal6 [expr {$term_x - 6.56}] [expr {$rf_y - 1.64}] [expr {$term_x - 4.46}] $rf_y
pin db metal6 [expr {$term_x + 4.46}] [expr {$rf_y - 1.64}] [expr {$term_x + 6.56}] $rf_y
net vss metal6 [expr {$term_x - 14.0}] [expr {$rf_y - 1.64}] [expr {$term_x - 11.4}] $rf_y
net vss metal6 [expr {$term_x + 11.4}] [expr {$rf_y - 1.64}] [expr {$term_x + 14.0}] $rf_y

# ctl: buffer out and inn joined, then up to the gate network's via stack
rect metal4 46.23 63.0 46.63 65.0
rect metal4 59.8 63.0 60.2 65.0
net ctl metal4 46.23 64.6 [expr {$gate_x + 8.35}] 65.0
rect metal4 [expr {$gate_x + 7.95}] 64.6 [expr {$gate_x + 8.35}] [expr {$gate_y - 16.0}]

# tap: dac out north into the gap, east past the buffer, up to inp
rect metal4 84.355 28.8 84.555 32.0
net tap metal4 84.355 31.6 94.6 32.0
rect metal4 94.2 31.6 94.6 44.775
rect metal3 91.8 44.625 94.6 44.925
via via3 94.4 44.775

# vdd: buffer south pin, west round the dac, into the dac's south pin
rect metal4 42.8 32.4 43.2 34.2
rect metal4 -2.4 32.4 43.2 32.8
rect metal4 -2.4 -2.6 -2.0 32.8
rect metal4 -2.4 -2.6 5.7 -2.2
rect metal2 5.39 -3.6 5.61 0.2
via via2 5.5 -2.4
via via3 5.5 -2.4
pin vdd metal2 5.39 -3.6 5.61 -3.2

# vref: buffer south pin, east round the dac on metal3, into the dac's south pin
rect metal4 56.3 30.4 56.7 34.2
via via3 56.5 30.6
rect metal3 56.3 30.4 128.5 30.8
rect metal3 128.1 -2.6 128.5 30.8
rect metal3 122.8 -2.6 128.5 -2.2
rect metal2 122.9 -3.6 123.14 0.2
via via2 123.0 -2.4
pin vref metal2 122.9 -3.6 123.14 -3.2

# code bits
foreach {bit x} {b0 6.8 b1 9.8 b2 12.8 b3 15.8} {
    rect metal2 [expr {$x - 0.1}] -3.6 [expr {$x + 0.1}] 0.2
    pin $bit metal2 [expr {$x - 0.1}] -3.6 [expr {$x + 0.1}] -3.2
}

# vss: a metal3 spine on the west edge, reached by every leaf
rect metal3 -4.4 -3.4 -3.6 96.0
rect metal2 0.39 -3.6 0.61 0.2
rect metal2 -4.4 -3.4 0.61 -3.0
via via2 -4.0 -3.2
rect metal1 -4.4 34.2 0.6 35.0
via via1 -4.0 34.6
via via2 -4.0 34.6
rect metal1 -4.4 94.3 [expr {$gate_x + 1.0}] 95.3
via via1 -4.0 94.8
via via2 -4.0 94.8
rect metal1 [expr {$gate_x + 0.3}] 94.3 [expr {$gate_x + 0.9}] [expr {$term_y - 11.5}]
pin vss metal2 0.39 -3.6 0.61 -3.2

# Only the GDS is written: saving the leaves again from here would round their
# generated devices onto another grid and change the next build.
select top cell
gds write ondalo_core
quit -noprompt
