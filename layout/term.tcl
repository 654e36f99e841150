# term: MA and MB in common centroid ABBA, with their source rppd south of the pair

source [file join [file dirname [info script]] common.tcl]

# one cut of each via from metal1 up to metal5, on small pads
proc stack {x y} {
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

load term -silent
box 0 0 0 0

# devices
# Each half has four 2u fingers, S D S D S, so both drain stripes sit inside
# and each drain diffusion is shared by two fingers. The generator calls the
# outer stripes drains, so its drain vias land on our sources. Gates are
# contacted on the south side only, which leaves the north side to the drains.
set half [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 4 guard 0 \
    topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 100 doports 0]
set dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 2 guard 0 \
    topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]
set resistor [magic::gencell_makecell sg13g2::rppd w 10 l 0.7 bar 0 guard 0 doports 0]

# row, centred on x = 0: dummy A B B A dummy, 1 um between diffusions
set xb 1.67
set xa 5.01
set xd 7.84
place $half MA1 -$xa 0
place $half MB1 -$xb 0
place $half MB2 $xb 0
place $half MA2 $xa 0
place $dummy DW -$xd 0
place $dummy DE $xd 0

# rppd south of the pair, RSA under the west half and RSB under the east half,
# with room between them for the gate lines
set xr 7.8
set yr -5.3
place $resistor RSA -$xr $yr
place $resistor RSB $xr $yr
set north_head [expr {$yr + 0.405}]
set south_head [expr {$yr - 0.775}]

# substrate ring
set ring_x 13.4
set ring_s -6.7
set ring_n 2.6
set ring_w 0.6
set edge_s [expr {$ring_s - $ring_w}]
foreach {x1 y1 x2 y2} [list \
    -$ring_x $edge_s $ring_x $ring_s \
    -$ring_x $ring_n $ring_x [expr {$ring_n + $ring_w}] \
    [expr {-$ring_x - $ring_w}] $edge_s -$ring_x [expr {$ring_n + $ring_w}] \
    $ring_x $edge_s [expr {$ring_x + $ring_w}] [expr {$ring_n + $ring_w}]] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# dummies: every stripe down to the gate bar and up to the ring
foreach x [list -$xd $xd] {
    rect metal1 [expr {$x - 0.64}] -1.205 [expr {$x + 0.64}] -1.045
    foreach stripe {-0.51 0 0.51} {
        set xs [expr {$x + $stripe}]
        rect metal1 [expr {$xs - 0.13}] -1.205 [expr {$xs + 0.13}] $ring_n
    }
}

# rppd south heads to the ring
foreach x [list -$xr $xr] {
    rect metal1 [expr {$x - 4.9}] $ring_s [expr {$x + 4.9}] [expr {$south_head + 0.2}]
}

# drains
# Each half's two drain stripes meet in a metal1 bar north of the poly ends,
# and one via stack takes the bar up to metal5. The drains stay on 0.4u metal5,
# which extracted lower than TopMetal: a TopVia pad alone is about 0.3 fF.
# Each drain branches at x = 0, so its two halves see mirror images of the
# wiring, and only the stem that both share steps aside.
set bar_y 1.55
foreach x [list -$xa -$xb $xb $xa] {
    foreach stripe {-0.51 0.51} {
        set xs [expr {$x + $stripe}]
        rect metal1 [expr {$xs - 0.13}] 0.9 [expr {$xs + 0.13}] [expr {$bar_y + 0.2}]
    }
    rect metal1 [expr {$x - 0.64}] [expr {$bar_y - 0.2}] [expr {$x + 0.64}] [expr {$bar_y + 0.2}]
    stack $x $bar_y
}

# db: a metal5 bar between the B stacks, a stem from its middle and a step east.
# It passes under the da bar on metal4.
set db_x 2.5
set step_y 2.4
set da_y 3.4
set top 4.4
rect metal5 [expr {-$xb - 0.2}] [expr {$bar_y - 0.2}] [expr {$xb + 0.2}] [expr {$bar_y + 0.2}]
rect metal5 -0.2 $bar_y 0.2 $step_y
rect metal5 -0.2 [expr {$step_y - 0.2}] [expr {$db_x + 0.2}] [expr {$step_y + 0.2}]
rect metal5 [expr {$db_x - 0.2}] $step_y [expr {$db_x + 0.2}] [expr {$da_y - 0.45}]
rect metal4 [expr {$db_x - 0.2}] [expr {$da_y - 0.85}] [expr {$db_x + 0.2}] [expr {$da_y + 0.85}]
rect via4 [expr {$db_x - 0.15}] [expr {$da_y - 0.8}] [expr {$db_x + 0.15}] [expr {$da_y - 0.5}]
rect via4 [expr {$db_x - 0.15}] [expr {$da_y + 0.5}] [expr {$db_x + 0.15}] [expr {$da_y + 0.8}]
rect metal5 [expr {$db_x - 0.2}] [expr {$da_y + 0.45}] [expr {$db_x + 0.2}] $top

# da: the A stacks up to a metal5 bar north of the db step, and a stem from its middle
foreach x [list -$xa $xa] {
    rect metal5 [expr {$x - 0.2}] [expr {$bar_y - 0.2}] [expr {$x + 0.2}] $da_y
}
rect metal5 [expr {-$xa - 0.2}] [expr {$da_y - 0.2}] [expr {$xa + 0.2}] [expr {$da_y + 0.2}]
rect metal5 -0.2 $da_y 0.2 $top

pin da metal5 -0.2 [expr {$top - 0.4}] 0.2 $top
pin db metal5 [expr {$db_x - 0.2}] [expr {$top - 0.4}] [expr {$db_x + 0.2}] $top

# sources
# The outer stripes carry the generator's via1, and metal2 takes each one south,
# over the gate bar, to a source bar under its half. The B halves share one bar.
set src_y -1.7
foreach x [list -$xa -$xb $xb $xa] {
    foreach stripe {-1.02 0 1.02} {
        set xs [expr {$x + $stripe}]
        rect metal2 [expr {$xs - 0.1}] $src_y [expr {$xs + 0.1}] -0.8
    }
}
rect metal2 [expr {-$xa - 1.12}] [expr {$src_y - 0.2}] [expr {-$xa + 1.12}] [expr {$src_y + 0.2}]
rect metal2 [expr {$xa - 1.12}] [expr {$src_y - 0.2}] [expr {$xa + 1.12}] [expr {$src_y + 0.2}]
rect metal2 [expr {-$xb - 1.12}] [expr {$src_y - 0.2}] [expr {$xb + 1.68}] [expr {$src_y + 0.2}]

# sa: the two A bars joined on metal3
rect metal3 [expr {-$xa - 0.2}] [expr {$src_y - 0.2}] [expr {$xa + 0.2}] [expr {$src_y + 0.2}]
foreach x [list -$xa $xa] {
    rect via2 [expr {$x - 0.15}] [expr {$src_y - 0.15}] [expr {$x + 0.15}] [expr {$src_y + 0.15}]
}
net sa metal3 -0.5 [expr {$src_y - 0.2}] 0.5 [expr {$src_y + 0.2}]
net sb metal2 -0.5 [expr {$src_y - 0.2}] 0.5 [expr {$src_y + 0.2}]

# source straps, each stopping on the north head of its rppd
rect metal2 [expr {-$xa - 0.2}] $north_head [expr {-$xa + 0.2}] $src_y
rect metal2 [expr {$xb + 1.28}] $north_head [expr {$xb + 1.68}] $src_y

# gates
# Each half's gate bar runs out to a metal1 drop: outward for the A halves,
# to the middle for the B halves, where their two bars meet.
set gate_y -1.125
set drop_a [expr {$xa + 1.17 + 0.5}]
rect metal1 [expr {-$drop_a - 0.1}] [expr {$gate_y - 0.08}] [expr {-$xa - 1.0}] [expr {$gate_y + 0.08}]
rect metal1 [expr {$xa + 1.0}] [expr {$gate_y - 0.08}] [expr {$drop_a + 0.1}] [expr {$gate_y + 0.08}]
rect metal1 [expr {-$xb + 1.0}] [expr {$gate_y - 0.08}] [expr {$xb - 1.0}] [expr {$gate_y + 0.08}]

# ga: both A drops to a metal1 bar across the row, then metal2 to the south edge.
# The gate pins are 3.5u apart, as the gate resistors' ends are.
set ga_y -3.95
set pin_x 1.75
foreach x [list -$drop_a $drop_a] {
    rect metal1 [expr {$x - 0.1}] [expr {$ga_y - 0.15}] [expr {$x + 0.1}] $gate_y
}
rect metal1 [expr {-$drop_a - 0.1}] [expr {$ga_y - 0.15}] [expr {$drop_a + 0.1}] [expr {$ga_y + 0.15}]
rect metal2 [expr {-$pin_x - 0.18}] $edge_s [expr {-$pin_x + 0.18}] [expr {$ga_y + 0.2}]
rect via1 [expr {-$pin_x - 0.13}] [expr {$ga_y - 0.1}] [expr {-$pin_x + 0.13}] [expr {$ga_y + 0.1}]

# gb: the middle drop, a step east on metal2, then down to the south edge
set gb_y -3.3
rect metal1 -0.1 [expr {$gb_y - 0.2}] 0.1 $gate_y
rect metal1 -0.15 [expr {$gb_y - 0.2}] 0.15 [expr {$gb_y + 0.2}]
rect via1 -0.13 [expr {$gb_y - 0.13}] 0.13 [expr {$gb_y + 0.13}]
rect metal2 -0.2 [expr {$gb_y - 0.2}] [expr {$pin_x + 0.18}] [expr {$gb_y + 0.2}]
rect metal2 [expr {$pin_x - 0.18}] $edge_s [expr {$pin_x + 0.18}] [expr {$gb_y + 0.2}]

pin ga metal2 [expr {-$pin_x - 0.18}] $edge_s [expr {-$pin_x + 0.18}] [expr {$edge_s + 0.4}]
pin gb metal2 [expr {$pin_x - 0.18}] $edge_s [expr {$pin_x + 0.18}] [expr {$edge_s + 0.4}]
pin vss metal1 [expr {-$ring_x - $ring_w}] $edge_s -$ring_x $ring_s

select top cell
writeall force
gds write term
quit -noprompt
