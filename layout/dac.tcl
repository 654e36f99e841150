# dac: rhigh string of 120 units over a Gray-coded transmission-gate tree, its bit inverters and xors

source [file join [file dirname [info script]] common.tcl]

# Via1 is 0.22 um for its metal1 enclosure, the upper vias 0.2 um to fit a 0.2 um line.
proc via {type x y} {
    set half [expr {$type eq "via1" ? 0.11 : 0.1}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal2 from y1 to a via2 on the metal3 track at y2
proc riser {x y1 y2} {
    set end [expr {$y2 > $y1 ? $y2 + 0.15 : $y2 - 0.15}]
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $end)}] [expr {$x + 0.1}] [expr {max($y1, $end)}]
    via via2 $x $y2
}

load dac -silent
box 0 0 0 0

# floorplan, bottom to top (y in um)
#   lower gate bus    1.0 to 5.9, g0 g0b g1 g1b b3 g2 g2b b3b on metal3
#   nMOS row          7.2
#   vss tap strip     8.05 to 8.55
#   channel           8.75 and 9.45, x0b and x0 from the level 0 xors to the final inverters
#   nwell             9.2 to 12.1, vdd tap strip and the pMOS row at 11.2
#   upper gate bus    12.7 to 16.9, the same nets in the reverse order
#   shield            17.5, vss
#   tree tracks       18.3 to 20.4, one a level, then the tap landings at 21.2
#   bit band          19.7 to 21.9, b0 b0b b1 b1b left of column 1, where the tree has no tracks,
#                     over a vss shield at 19.0
#   string            124 units centred on 25.2, between tap rows at 22.2 and 28.2
set yN 7.2
set yP 11.2
# Slots 2, 3, 5 and 7 carry b1, b2 and their inverses as far as the bit logic
# needs them, and g1, g2 and theirs from there on to the tree.
# Each line of a pair must put the same charge on the tree when it swings, so
# the two lines of a level sit next to each other (see the pMOS gate risers
# below). b3b sits next to the rows, where the level 3 gate risers are short,
# and b3 apart from it, both away from the tree tracks.
set slots {g0 g0b {g1 b1} {g1b b1b} b3 {g2 b2} {g2b b2b} b3b}
set band {b0 19.7 b0b 20.4 b1 21.2 b1b 21.9}
set channel {x0b 8.75 x0 9.45}
set levels {mux1 18.3 mux2 19.0 mux3 19.7 out 20.4}
set landing 21.2
set yString 25.2
set headTop [expr {$yString + 1.53}]
set headBottom [expr {$yString - 1.53}]

proc slot {net} {
    set index 0
    foreach nets $::slots {
        if {$net in $nets} { return $index }
        incr index
    }
    error "no gate bus slot for $net"
}
proc lower {net} { return [expr {1.0 + 0.7 * [slot $net]}] }
proc upper {net} { return [expr {12.7 + 0.6 * (7 - [slot $net])}] }

proc track {net} {
    set level [lindex [split $net _] 0]
    if {[dict exists $::levels $level]} { return [dict get $::levels $level] }
    return $::landing
}

# string
# Unit u is centred on x = 2 + u. Units 0, 1, 122 and 123 are dummies on vss.
# Joint c (c units above vss) is the top head of unit c + 1 when c is odd and
# its bottom head when c is even, and every tap is dropped from that head.
# The heads are left without vias, because a lone via pad is under the metal2 area rule.
set unit [magic::gencell_makecell sg13g2::rhigh w 0.5 l 2.5 bar 0 guard 0 vias 0]
for {set u 0} {$u < 124} {incr u} {
    place $unit R$u [expr {2 + $u}] $yString
}

for {set c 1} {$c < 120} {incr c} {
    set y [expr {$c % 2 ? $headTop : $headBottom}]
    rect metal1 [expr {$c + 2.77}] [expr {$y - 0.145}] [expr {$c + 4.23}] [expr {$y + 0.145}]
}

foreach u {0 1 122 123} {
    rect metal1 [expr {1.8 + $u}] $headTop [expr {2.2 + $u}] 28.2
    rect metal1 [expr {1.8 + $u}] 22.2 [expr {2.2 + $u}] $headBottom
}
rect metal1 3.8 22.2 4.2 $headBottom

foreach y {22.2 28.2} {
    rect psd 0.2 [expr {$y - 0.3}] 125.8 [expr {$y + 0.3}]
    rect psc 0.35 [expr {$y - 0.15}] 125.65 [expr {$y + 0.15}]
    rect metal1 0.2 [expr {$y - 0.3}] 125.8 [expr {$y + 0.3}]
}

# tap drops on metal4, from the joint head down to the landing over the tree
set joints {0 50 56 61 66 70 74 79 83 88 93 97 103 108 114 120}
foreach c $joints {
    set x [expr {$c + 3.0}]
    set y [expr {$c % 2 ? $headTop : $headBottom}]
    pad metal1 $x $y
    via via1 $x $y
    pad metal2 $x $y
    foreach level [list $y $landing] {
        via via2 $x $level
        pad metal3 $x $level
        via via3 $x $level
    }
    rect metal4 [expr {$x - 0.1}] [expr {$landing - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# tree
# Column p is the in-order place of a tree node: leaf j at p = 2j has its
# left riser right under its tap drop, and each mux node sits halfway between
# its neighbours. The root place (p = 15) holds no gate. Column 1 is the
# exception: it sits next to column 2 and leaves the gap after the bit
# inverters to the xors.
# A gate passes the child on its left to the parent on its right.
proc column {p} {
    if {$p == 1} { return [expr {[column 2] - 2.5}] }
    if {$p % 2 == 0} { return [expr {[lindex $::joints [expr {$p / 2}]] + 3.455}] }
    return [expr {([column [expr {$p - 1}]] + [column [expr {$p + 1}]]) / 2.0}]
}

set nmos [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 0.45 nf 1 topc 0]
set pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.5 l 0.45 nf 1 botc 0]

# The source and drain risers sit 0.04 um outside the device pads, to clear the gate pads.
# The pMOS gate riser runs between them up to the upper bus, and its length sets
# how much of its line's swing reaches the tree. On levels 1 to 3 each switch's
# riser therefore reaches the higher slot of its pair, so that both lines of a
# level couple alike. On level 0 it stops at its own slot. g0 and g0b each gate
# the pMOS of eight switches, but two of g0's are the leaves at vss and vref,
# which have a tree node on one side only, so g0 takes the slot above g0b to
# make up the difference.
proc tgate {p child parent ngate pgate} {
    set x [column $p]
    place $::nmos MN$p $x $::yN
    place $::pmos MP$p $x $::yP
    riser [expr {$x - 0.455}] [expr {$::yN - 0.2}] [track $child]
    riser [expr {$x + 0.455}] [expr {$::yN - 0.2}] [track $parent]
    riser $x [expr {$::yN - 0.375}] [lower $ngate]
    set top [upper $pgate]
    if {$pgate ni {g0 g0b}} { set top [expr {max($top, [upper $ngate])}] }
    rect metal2 [expr {$x - 0.1}] [expr {$::yP + 0.375}] [expr {$x + 0.1}] [expr {$top + 0.15}]
    via via2 $x [upper $pgate]
}

# The two gates into an odd node are crossed, so an idle subtree holds the
# tap next to the one selected.

# level 0
tgate 0 vss mux1_0 g0b g0
tgate 2 tap1 mux1_0 g0 g0b
tgate 4 tap2 mux1_1 g0 g0b
tgate 6 tap3 mux1_1 g0b g0
tgate 8 tap4 mux1_2 g0b g0
tgate 10 tap5 mux1_2 g0 g0b
tgate 12 tap6 mux1_3 g0 g0b
tgate 14 tap7 mux1_3 g0b g0
tgate 16 tap8 mux1_4 g0b g0
tgate 18 tap9 mux1_4 g0 g0b
tgate 20 tap10 mux1_5 g0 g0b
tgate 22 tap11 mux1_5 g0b g0
tgate 24 tap12 mux1_6 g0b g0
tgate 26 tap13 mux1_6 g0 g0b
tgate 28 tap14 mux1_7 g0 g0b
tgate 30 vref mux1_7 g0b g0

# level 1
tgate 1 mux1_0 mux2_0 g1b g1
tgate 5 mux1_1 mux2_0 g1 g1b
tgate 9 mux1_2 mux2_1 g1 g1b
tgate 13 mux1_3 mux2_1 g1b g1
tgate 17 mux1_4 mux2_2 g1b g1
tgate 21 mux1_5 mux2_2 g1 g1b
tgate 25 mux1_6 mux2_3 g1 g1b
tgate 29 mux1_7 mux2_3 g1b g1

# level 2
tgate 3 mux2_0 mux3_0 g2b g2
tgate 11 mux2_1 mux3_0 g2 g2b
tgate 19 mux2_2 mux3_1 g2 g2b
tgate 27 mux2_3 mux3_1 g2b g2

# level 3
tgate 7 mux3_0 out b3b b3
tgate 23 mux3_1 out b3 b3b

# tree tracks, each net from its leftmost to its rightmost riser
foreach {net first last} {
    mux1_0 0 2  mux1_1 4 6  mux1_2 8 10  mux1_3 12 14
    mux1_4 16 18  mux1_5 20 22  mux1_6 24 26  mux1_7 28 30
    mux2_0 1 5  mux2_1 9 13  mux2_2 17 21  mux2_3 25 29
    mux3_0 3 11  mux3_1 19 27  out 7 23
} {
    set y [track $net]
    rect metal3 [expr {[column $first] + 0.3}] [expr {$y - 0.15}] [expr {[column $last] + 0.6}] [expr {$y + 0.15}]
}

# gate buses
foreach {net first last} {
    g0 3.2 124.3  g0b 3.2 124.3  b3 15.5 104.0  b3b 15.5 104.0
    b1 9.5 26.0  b1b 9.5 26.0  g1 31.5 121.0  g1b 31.5 121.0
} {
    foreach y [list [lower $net] [upper $net]] {
        rect metal3 $first [expr {$y - 0.15}] $last [expr {$y + 0.15}]
    }
}
foreach {net first last} {b2 12.5 45.6  b2b 12.5 45.6  g2 46.1 115.0  g2b 46.1 115.0} {
    set y [lower $net]
    rect metal3 $first [expr {$y - 0.15}] $last [expr {$y + 0.15}]
}
foreach {net first last} {b2 12.5 37.8  b2b 12.5 37.8  g2 38.3 115.0  g2b 38.3 115.0} {
    set y [upper $net]
    rect metal3 $first [expr {$y - 0.15}] $last [expr {$y + 0.15}]
}

# bit band
foreach {net first last} {b0 6.5 25.3  b0b 7.25 23.3  b1 9.5 37.3  b1b 10.25 35.3} {
    set y [dict get $band $net]
    rect metal3 $first [expr {$y - 0.15}] $last [expr {$y + 0.15}]
}

# bit inverters, in the gap left of column 1
# Each bit comes up from its pin on a column of its own, 1.2 um left of the
# inverter, and lands on the buses or the band that its users reach.
# The gate is contacted on metal1 only and taken across to a via1 on the bit column.
# The devices are wider than the row's: the nMOS is moved down and the pMOS up
# by the extra width, so each keeps the row's clearance to its tap strip, and
# the gate contacts and their metal1 move out with them.
set wBit 1.8
set ninv [magic::gencell_makecell sg13g2::sg13_hv_nmos w $wBit l 0.45 nf 1 topc 0 viagate 0 viasrc 0]
set pinv [magic::gencell_makecell sg13g2::sg13_hv_pmos w $wBit l 0.45 nf 1 botc 0 viagate 0 viasrc 0]
set shift [expr {($wBit - 0.6) / 2}]
set yBitN [expr {$yN - $shift}]
set yBitP [expr {$yP + $shift}]
foreach bit {b0 b1 b2 b3} x {8.0 11.0 14.0 17.0} landings {band all buses buses} {
    place $ninv MNI$bit $x $yBitN
    place $pinv MPI$bit $x $yBitP

    # output and bit column
    set column [expr {$x - 1.2}]
    foreach {net x1 bottom} [list ${bit}b [expr {$x - 0.455}] [expr {$yBitN - 0.2}] $bit $column 0.0] {
        set ys {}
        if {$landings ne "band"} { lappend ys [lower $net] [upper $net] }
        if {$landings ne "buses"} { lappend ys [dict get $band $net] }
        riser $x1 [expr {min($bottom, [lindex $ys 0] - 0.15)}] [lindex $ys end]
        foreach y [lrange $ys 0 end-1] { via via2 $x1 $y }
    }
    pin $bit metal2 [expr {$column - 0.1}] 0.0 [expr {$column + 0.1}] 0.4

    # gates, across to the bit column on metal1
    set gateN [expr {$yBitN - $shift}]
    set gateP [expr {$yBitP + $shift}]
    rect metal1 [expr {$x - 0.205}] [expr {$gateN - 0.9}] [expr {$x + 0.205}] [expr {$gateN - 0.345}]
    rect metal1 [expr {$x - 0.205}] [expr {$gateP + 0.345}] [expr {$x + 0.205}] [expr {$gateP + 0.9}]
    foreach y [list [expr {$gateN - 0.7}] [expr {$gateP + 0.7}]] {
        rect metal1 [expr {$column - 0.2}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
        via via1 $column $y
    }

    # sources to the tap strips
    rect metal1 [expr {$x + 0.265}] $yBitN [expr {$x + 0.565}] 8.3
    rect metal1 [expr {$x + 0.265}] 10.1 [expr {$x + 0.565}] $yBitP
}

# xors
# gi is bi while b(i+1) is low and bi inverted while it is high. Each gate
# passes its data on the left to its output on the right. Data comes down from
# the band or up from the lower bus. x0 and x0b go along the channel to the
# final inverters, g1 lands on both buses, which join there, and g2 on the
# upper bus, which two straps take down to the lower.
# At w = 0.3 um the generated gate via pad is too close to the drain contact
# (M1.b), so the gate is contacted on metal1 only and taken to a via1 further
# out, and the source and drain contacts alone are under the metal1 area rule
# (M1.d), so they are widened.
set nxor [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 0.45 nf 1 topc 0 viagate 0]
set pxor [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.3 l 0.45 nf 1 botc 0 viagate 0]
proc xgate {name x data output ngate pgate} {
    place $::nxor MN$name $x $::yN
    place $::pxor MP$name $x $::yP

    set left [expr {$x - 0.455}]
    if {[dict exists $::band $data]} {
        riser $left [expr {$::yN - 0.2}] [dict get $::band $data]
    } else {
        riser $left [expr {$::yP + 0.2}] [lower $data]
    }

    set right [expr {$x + 0.455}]
    if {[dict exists $::channel $output]} {
        rect metal2 [expr {$right - 0.1}] [expr {$::yN - 0.2}] [expr {$right + 0.1}] [expr {$::yP + 0.2}]
        via via2 $right [dict get $::channel $output]
    } elseif {$output in {g2 g2b}} {
        riser $right [expr {$::yN - 0.2}] [upper $output]
    } else {
        riser $right [expr {[lower $output] - 0.15}] [upper $output]
        via via2 $right [lower $output]
    }

    foreach side {-0.565 0.265} {
        set x1 [expr {$x + $side}]
        rect metal1 $x1 $::yN [expr {$x1 + 0.3}] [expr {$::yN + 0.35}]
        rect metal1 $x1 [expr {$::yP - 0.35}] [expr {$x1 + 0.3}] $::yP
    }

    rect metal1 [expr {$x - 0.205}] [expr {$::yN - 0.8}] [expr {$x + 0.205}] [expr {$::yN - 0.3}]
    via via1 $x [expr {$::yN - 0.65}]
    riser $x [expr {$::yN - 0.5}] [lower $ngate]
    rect metal1 [expr {$x - 0.205}] [expr {$::yP + 0.3}] [expr {$x + 0.205}] [expr {$::yP + 0.8}]
    via via1 $x [expr {$::yP + 0.65}]
    riser $x [expr {$::yP + 0.5}] [upper $pgate]
}

xgate G0A 19.5 b0 x0 b1b b1
xgate G0B 21.5 b0b x0 b1 b1b
xgate G0C 23.5 b0b x0b b1b b1
xgate G0D 25.5 b0 x0b b1 b1b

xgate G1A 31.5 b1 g1 b2b b2
xgate G1B 33.5 b1b g1 b2 b2b
xgate G1C 35.5 b1b g1b b2b b2
xgate G1D 37.5 b1 g1b b2 b2b

xgate G2A 39.5 b2 g2 b3b b3
xgate G2B 41.5 b2b g2 b3 b3b
xgate G2C 43.5 b2b g2b b3b b3
xgate G2D 45.5 b2 g2b b3 b3b

# final inverters of level 0, between the level 0 and level 1 xors
# Both devices are wider than the row's, so the nMOS sits lower and the pMOS
# higher by half the extra width, and each keeps the row's clearance to its tap
# strip. One riser between the source and drain risers joins both gates and
# meets the channel, and the output lands on both buses.
set wFinalN 1.5
set wFinalP 1.5
set nfinal [magic::gencell_makecell sg13g2::sg13_hv_nmos w $wFinalN l 0.45 nf 1 topc 0]
set pfinal [magic::gencell_makecell sg13g2::sg13_hv_pmos w $wFinalP l 0.45 nf 1 botc 0]
set yFinalN [expr {$yN - ($wFinalN - 0.5) / 2}]
set yFinalP [expr {$yP + ($wFinalP - 0.5) / 2}]
proc final {name x input output} {
    place $::nfinal MN$name $x $::yFinalN
    place $::pfinal MP$name $x $::yFinalP

    set bottom [expr {$::yFinalN - 0.25 - $::wFinalN / 2}]
    set top [expr {$::yFinalP + 0.25 + $::wFinalP / 2}]
    rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
    via via2 $x [dict get $::channel $input]

    set right [expr {$x + 0.455}]
    riser $right [expr {[lower $output] - 0.15}] [upper $output]
    via via2 $right [lower $output]

    rect metal1 [expr {$x - 0.565}] $::yFinalN [expr {$x - 0.265}] 8.3
    rect metal1 [expr {$x - 0.565}] 10.1 [expr {$x - 0.265}] $::yFinalP
}
final F0 27.5 x0b g0
final F0B 29.5 x0 g0b

foreach {net first last} {x0 19.8 29.65  x0b 23.8 27.65} {
    set y [dict get $channel $net]
    rect metal3 $first [expr {$y - 0.15}] $last [expr {$y + 0.15}]
}

foreach net {g2 g2b} x {47.0 47.7} {
    riser $x [expr {[lower $net] - 0.15}] [upper $net]
    via via2 $x [lower $net]
}

# The shield keeps the top line of the upper bus from coupling into the mux1
# tracks more than its partner does, because a step would leave the difference
# of charge on the whole string.
rect metal3 0.4 17.35 124.3 17.65
via via2 0.5 17.5

# A second shield parts the bit band from the mux1_0 track, which runs under
# it from the vss leaf to tap1: a bit swinging beside it would leave its charge
# on the lower end of the string.
rect metal3 0.4 18.85 50.4 19.15
via via2 0.5 19.0

# wells and taps of the tree
rect nwell 0.1 9.2 125.9 12.1
rect hvnsd 0.75 9.85 125.25 10.35
rect hvnsc 0.9 9.95 125.1 10.25
rect metal1 0.75 9.85 125.25 10.35
rect hvpsd 0.2 8.05 125.8 8.55
rect hvpsc 0.35 8.15 125.65 8.45
rect metal1 0.2 8.05 125.8 8.55

# vss down the left edge, vdd from the nwell strip
rect metal2 0.4 0.0 0.6 28.35
foreach y {8.3 22.2 28.2} {
    via via1 0.5 $y
}
pin vss metal2 0.4 0.0 0.6 0.4
rect metal2 5.4 0.0 5.6 10.25
via via1 5.5 10.1
pin vdd metal2 5.4 0.0 5.6 0.4

# vref continues down from the last leaf to the south edge
set x [expr {[column 30] - 0.455}]
rect metal2 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] $yN
pin vref metal2 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] 0.4

# out rises on metal4 from the root place, between two tap drops, to the north edge
set x [column 15]
via via3 $x [track out]
rect metal4 [expr {$x - 0.1}] [expr {[track out] - 0.15}] [expr {$x + 0.1}] 29.0
pin out metal4 [expr {$x - 0.1}] 28.6 [expr {$x + 0.1}] 29.0

select top cell
writeall force
gds write dac
quit -noprompt
