# dac: rhigh string of 120 units over a transmission-gate tree and the bit inverters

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
#   lower gate bus    1.0 to 5.9, b0 b0b .. b3 b3b on metal3
#   nMOS row          7.2
#   vss tap strip     8.05 to 8.55
#   nwell             9.2 to 12.1, vdd tap strip and the pMOS row at 11.2
#   upper gate bus    12.6 to 17.5
#   tree tracks       18.3 to 20.4, one a level, then the tap landings at 21.2
#   string            124 units centred on 25.2, between tap rows at 22.2 and 28.2
set yN 7.2
set yP 11.2
set bits {b0 b0b b1 b1b b2 b2b b3 b3b}
set levels {mux1 18.3 mux2 19.0 mux3 19.7 out 20.4}
set landing 21.2
set yString 25.2
set headTop [expr {$yString + 1.53}]
set headBottom [expr {$yString - 1.53}]

proc lower {net} { return [expr {1.0 + 0.7 * [lsearch $::bits $net]}] }
proc upper {net} { return [expr {12.6 + 0.7 * [lsearch $::bits $net]}] }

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
# its neighbours. The root place (p = 15) holds no gate.
# A gate passes the child on its left to the parent on its right.
proc column {p} {
    if {$p % 2 == 0} { return [expr {[lindex $::joints [expr {$p / 2}]] + 3.455}] }
    return [expr {([column [expr {$p - 1}]] + [column [expr {$p + 1}]]) / 2.0}]
}

set nmos [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 0.45 nf 1 topc 0]
set pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.5 l 0.45 nf 1 botc 0]

# The source and drain risers sit 0.04 um outside the device pads, to clear the gate pads.
proc tgate {p child parent ngate pgate} {
    set x [column $p]
    place $::nmos MN$p $x $::yN
    place $::pmos MP$p $x $::yP
    riser [expr {$x - 0.455}] [expr {$::yN - 0.2}] [track $child]
    riser [expr {$x + 0.455}] [expr {$::yN - 0.2}] [track $parent]
    riser $x [expr {$::yN - 0.375}] [lower $ngate]
    riser $x [expr {$::yP + 0.375}] [upper $pgate]
}

# level b0
tgate 0 vss mux1_0 b0b b0
tgate 2 tap1 mux1_0 b0 b0b
tgate 4 tap2 mux1_1 b0b b0
tgate 6 tap3 mux1_1 b0 b0b
tgate 8 tap4 mux1_2 b0b b0
tgate 10 tap5 mux1_2 b0 b0b
tgate 12 tap6 mux1_3 b0b b0
tgate 14 tap7 mux1_3 b0 b0b
tgate 16 tap8 mux1_4 b0b b0
tgate 18 tap9 mux1_4 b0 b0b
tgate 20 tap10 mux1_5 b0b b0
tgate 22 tap11 mux1_5 b0 b0b
tgate 24 tap12 mux1_6 b0b b0
tgate 26 tap13 mux1_6 b0 b0b
tgate 28 tap14 mux1_7 b0b b0
tgate 30 vref mux1_7 b0 b0b

# level b1
tgate 1 mux1_0 mux2_0 b1b b1
tgate 5 mux1_1 mux2_0 b1 b1b
tgate 9 mux1_2 mux2_1 b1b b1
tgate 13 mux1_3 mux2_1 b1 b1b
tgate 17 mux1_4 mux2_2 b1b b1
tgate 21 mux1_5 mux2_2 b1 b1b
tgate 25 mux1_6 mux2_3 b1b b1
tgate 29 mux1_7 mux2_3 b1 b1b

# level b2
tgate 3 mux2_0 mux3_0 b2b b2
tgate 11 mux2_1 mux3_0 b2 b2b
tgate 19 mux2_2 mux3_1 b2b b2
tgate 27 mux2_3 mux3_1 b2 b2b

# level b3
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
foreach net $bits {
    foreach y [list [lower $net] [upper $net]] {
        rect metal3 3.2 [expr {$y - 0.15}] 124.3 [expr {$y + 0.15}]
    }
}

# bit inverters, in the gap left of the first mux column
# Each bit comes up from its pin on a column of its own, 1.2 um left of the inverter.
# At w = 0.3 um the generated gate via pad is too close to the drain contact (M1.b),
# so the gate is contacted on metal1 only and taken to a via1 further out.
set ninv [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 0.45 nf 1 topc 0 viagate 0 viasrc 0]
set pinv [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.3 l 0.45 nf 1 botc 0 viagate 0 viasrc 0]
foreach bit {b0 b1 b2 b3} x {8.0 11.0 14.0 17.0} {
    place $ninv MNI$bit $x $yN
    place $pinv MPI$bit $x $yP

    # output to both buses
    riser [expr {$x - 0.455}] [expr {[lower ${bit}b] - 0.15}] [upper ${bit}b]
    via via2 [expr {$x - 0.455}] [lower ${bit}b]
    # The drain contacts alone are under the metal1 area rule (M1.d).
    rect metal1 [expr {$x - 0.565}] $yN [expr {$x - 0.265}] [expr {$yN + 0.35}]
    rect metal1 [expr {$x - 0.565}] [expr {$yP - 0.35}] [expr {$x - 0.265}] $yP

    # gates
    rect metal1 [expr {$x - 0.205}] [expr {$yN - 0.8}] [expr {$x + 0.205}] [expr {$yN - 0.3}]
    via via1 $x [expr {$yN - 0.65}]
    riser $x [expr {$yN - 0.5}] [lower $bit]
    rect metal1 [expr {$x - 0.205}] [expr {$yP + 0.3}] [expr {$x + 0.205}] [expr {$yP + 0.8}]
    via via1 $x [expr {$yP + 0.65}]
    riser $x [expr {$yP + 0.5}] [upper $bit]

    # sources to the tap strips
    rect metal1 [expr {$x + 0.265}] $yN [expr {$x + 0.565}] 8.3
    rect metal1 [expr {$x + 0.265}] 10.1 [expr {$x + 0.565}] $yP

    # bit column and pin
    set column [expr {$x - 1.2}]
    riser $column 0.0 [upper $bit]
    via via2 $column [lower $bit]
    pin $bit metal2 [expr {$column - 0.1}] 0.0 [expr {$column + 0.1}] 0.4
}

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
