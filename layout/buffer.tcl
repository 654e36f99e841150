# buffer: two-stage Miller follower, bias string on the west, CC and RZ on the east

source [file join [file dirname [info script]] common.tcl]

# a square of size around x y
proc dot {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# a stack of vias with a landing pad on each metal between them
proc stack {x y vias} {
    set pads {via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    foreach via $vias {
        dot $via $x $y
        set above [lindex $pads [expr {[lsearch $pads $via] + 1}]]
        if {$via ne [lindex $vias end]} { dot $above $x $y 0.4 }
    }
}

# Finger positions: strip i is a source or drain contact, gate j the poly between
# strips j and j+1. Every finger is its own device, so one generated row can hold
# two transistors whose gates and drains are wired apart.
proc strip {x pitch nf i} { expr {$x + ($i - $nf / 2.0) * $pitch} }
proc gate {x pitch nf j} { expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch} }

# join a strip to the gate stub beside it, for a diode
proc diode {x1 x2 y1 y2} { rect metal2 $x1 $y1 $x2 $y2 }

load buffer -silent
box 0 0 0 0

# Rows from the south are the tap rail, the nMOS row, the pMOS row on vdd and the
# pull-up row on vref. RB stands to the west, CC to the east, with RZ under CC.
# East of RZ, still under CC, stand the second half of MN6, the clamp MNC and
# the last six pull-up fingers in a well of their own.
set east 92.0
set north 29.2
set yn 5.0
set yp 13.5
set yf 23.3

# nMOS row: MNB and MN9 as one row of fingers (9 B B), replica mirror MNX/MNR (X R),
# mirror MN3/MN4 (3 4 4 3), MN6
set xd 35.0
set xr 47.4
set xc 58.0
set xe 68.0
centre [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 4 nf 3] MNB $xd $yn
centre [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 4 nf 2] MNX $xr $yn
centre [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 2 nf 4] MN3 $xc $yn
centre [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 2 nf 2] MN6 $xe $yn

# pMOS row on vdd: MPB and MPT (B T T), MPD, dummy, pair MP1/MP2 (1 2 2 1), dummy.
# MPD is narrower than an MPT finger and sits 1.19 um high, so its top gate
# contact lines up with those of the row.
set xa 34.0
set xt 45.0
set xb 58.0
centre [magic::gencell_makecell sg13g2::sg13_hv_pmos w 5 l 4 nf 3] MPB $xa $yp
centre [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2.63 l 4 nf 1] MPD $xt [expr {$yp + 1.19}]
set dummy [magic::gencell_makecell sg13g2::sg13_hv_pmos w 5 l 2 nf 1]
centre $dummy DL 51.0 $yp
centre [magic::gencell_makecell sg13g2::sg13_hv_pmos w 5 l 2 nf 4] MP1 $xb $yp
centre $dummy DR 65.0 $yp

# pull-up row on vref: MP7/MP8/MPR in 2 um fingers, MP8 on strip 7 and its copy MPR
# on strip 9 (7 7 7 7 7 7 8 8 R R 7 7 7 7)
set xf 44.5
centre [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 2 nf 14] MP7 $xf $yf

# under CC: MN6 fingers 3 and 4, the clamp MNC, and MP7 fingers 11 to 16 (MP7B)
set xe2 77.0
set xnc 85.5
set ync [expr {$yn + 2.255}]
set xf2 83.0
centre [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 2 nf 2] MN6B $xe2 $yn
centre [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 4 nf 1] MNC $xnc $ync
centre [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 2 nf 6] MP7B $xf2 $yf

# RB: 24 units of 22 um side by side, both ends at the bottom
set length 22.0
set head [expr {$length / 2 + 0.24}]
set yr [expr {$yn + 1.215 + $head}]
set unit [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length bar 0 guard 0]
for {set k 0} {$k < 24} {incr k} {
    centre $unit RB$k [expr {1.0 + $k}] $yr
}
for {set k 0} {$k < 23} {incr k} {
    set y [expr {$k % 2 ? $yr - $head : $yr + $head}]
    rect metal2 [expr {0.82 + $k}] [expr {$y - 0.19}] [expr {2.18 + $k}] [expr {$y + 0.19}]
}

# RZ stands under CC and reaches its bottom plate with a via stack, which leaves
# the room east of the rows to the second stage.
set xz 72.5
set yz [expr {$yn + 10.24}]
centre [magic::gencell_makecell sg13g2::rhigh w 0.5 l 20 bar 0 guard 0] RZ $xz $yz
set xcc 78.6
set ycc 16.0
centre [magic::gencell_makecell sg13g2::cap_cmim w 24 l 24] CC $xcc $ycc

# wells and taps

# The thick-oxide marker reaches 0.27 um past hv diffusion, so the tap rail stops
# short of the edges by that much to keep the pins on the cell boundary.
rect hvpsd 0.27 0.27 [expr {$east - 0.27}] 1.27
rect hvpsc 0.47 0.47 [expr {$east - 0.47}] 1.07
rect metal1 0.27 0.0 [expr {$east - 0.27}] 1.27
rect nwell 25.8 9.9 68.2 18.8
rect hvnsd 26.6 17.1 67.4 17.9
rect hvnsc 26.8 17.3 67.2 17.7
rect metal1 26.6 17.1 67.4 17.9
rect nwell 26.3 21.2 62.7 27.0
rect hvnsd 27.0 25.3 62.0 26.1
rect hvnsc 27.2 25.5 61.8 25.9
rect metal1 27.0 25.3 62.0 26.1
rect nwell 74.6 21.2 91.5 27.0
rect hvnsd 75.3 25.3 90.85 26.1
rect hvnsc 75.5 25.5 90.65 25.9
rect metal1 75.3 25.3 91.0 26.1

# vss: one track over the nMOS row, dropped to the tap rail
hwire metal3 [expr {$yn - 0.6}] 26.3 [expr {$xe2 + 2.6}]
foreach i {1 3} { dot via2 [strip $xd 4.38 3 $i] [expr {$yn - 0.6}] }
dot via2 $xr [expr {$yn - 0.6}]
foreach i {1 3} { dot via2 [strip $xc 2.38 4 $i] [expr {$yn - 0.6}] }
foreach x [list $xe $xe2] {
    foreach i {0 2} { dot via2 [strip $x 2.38 2 $i] [expr {$yn - 0.6}] }
}
vwire metal2 26.5 0.2 [expr {$yn - 0.4}]
dot via1 26.5 0.77
dot via2 26.5 [expr {$yn - 0.6}]

# nbias: MNB diode, gates of MNB and MN9, bottom of RB23
diode [expr {$xd + 1.8}] [expr {$xd + 2.6}] [expr {$yn + 0.9}] [expr {$yn + 1.36}]
hwire metal3 [expr {$yn + 1.215}] 23.8 [expr {$xd + 6.3}]
foreach j {0 1 2} { dot via2 [gate $xd 4.38 3 $j] [expr {$yn + 1.215}] }
dot metal2 24.0 [expr {$yn + 1.215}] 0.5
dot via2 24.0 [expr {$yn + 1.215}]

# pbias: bottom of RB0 and the MPB diode
vwire metal4 1.0 [expr {$yn + 1.0}] [expr {$yp + 2.95}]
dot metal2 1.0 [expr {$yn + 1.215}] 0.5
stack 1.0 [expr {$yn + 1.215}] {via2 via3}
diode [expr {[strip $xa 4.38 3 0] - 0.1}] [expr {$xa - 4.0}] [expr {$yp + 2.4}] [expr {$yp + 2.87}]
hwire metal3 [expr {$yp + 2.725}] 0.8 [expr {$xa - 3.8}]
dot via2 [gate $xa 4.38 3 0] [expr {$yp + 2.725}]
dot via3 1.0 [expr {$yp + 2.725}]

# nr: MPR drain down to the MNR diode and both replica gates
set xnr [strip $xf 2.38 14 9]
stack $xnr $yf {via2 via3}
vwire metal4 $xnr [expr {$yn + 1.015}] [expr {$yf + 0.2}]
set drain [strip $xr 4.38 2 2]
diode [expr {$drain - 0.4}] [expr {$drain + 0.1}] [expr {$yn + 0.9}] [expr {$yn + 1.36}]
hwire metal3 [expr {$yn + 1.215}] [expr {$xr - 2.4}] [expr {$xr + 2.4}]
foreach j {0 1} { dot via2 [gate $xr 4.38 2 $j] [expr {$yn + 1.215}] }
dot via3 $xnr [expr {$yn + 1.215}]

# pd: MNX drain up to the MPD diode and both MPT gates
set xpd [expr {$xt - 0.8}]
set drain [strip $xr 4.38 2 0]
hwire metal3 $yn [expr {$drain - 0.2}] [expr {$xpd + 0.2}]
dot via2 $drain $yn
dot via3 $xpd $yn
vwire metal4 $xpd [expr {$yn - 0.2}] [expr {$yp + 2.925}]
set drain [strip $xt 4.38 1 1]
diode [expr {$drain - 0.39}] [expr {$drain + 0.1}] [expr {$yp + 2.4}] [expr {$yp + 2.87}]
hwire metal3 [expr {$yp + 2.725}] [expr {$xa - 0.4}] [expr {$xt + 0.3}]
foreach j {1 2} { dot via2 [gate $xa 4.38 3 $j] [expr {$yp + 2.725}] }
dot via2 $xt [expr {$yp + 2.725}]
dot via3 $xpd [expr {$yp + 2.725}]

# mir: MN3 diodes at both ends, every mirror gate, up to the MP1 drains
set left [strip $xc 2.38 4 0]
set right [strip $xc 2.38 4 4]
diode [expr {$left - 0.1}] [expr {$left + 0.9}] [expr {$yn + 0.9}] [expr {$yn + 1.36}]
diode [expr {$right - 0.9}] [expr {$right + 0.1}] [expr {$yn + 0.9}] [expr {$yn + 1.36}]
hwire metal3 [expr {$yn + 1.215}] [expr {$xc - 4.6}] [expr {$xc + 4.6}]
foreach j {0 1 2 3} { dot via2 [gate $xc 2.38 4 $j] [expr {$yn + 1.215}] }
foreach x [list $left $right] {
    vwire metal4 $x [expr {$yn - 0.2}] [expr {$yp + 0.2}]
    stack $x $yn {via2 via3}
    stack $x $yp {via2 via3}
}

# x: MN4 drain to MP2 drain, the MN6 and MNC gates, and a stack up to the CC top plate
vwire metal4 $xc [expr {$yn - 0.2}] [expr {$yp + 0.2}]
stack $xc $yn {via2 via3}
stack $xc $yp {via2 via3}
hwire metal3 [expr {$yn + 2.725}] [expr {$xc - 0.2}] [expr {$xnc + 0.3}]
foreach x [list $xe $xe2] {
    foreach j {0 1} { dot via2 [gate $x 2.38 2 $j] [expr {$yn + 2.725}] }
}
dot via2 $xnc [expr {$yn + 2.725}]
dot via3 $xc [expr {$yn + 2.725}]
rect metal4 [expr {$xc - 1.0}] 7.9 [expr {$xc + 1.0}] 10.1
rect metal5 [expr {$xc - 1.0}] 7.9 [expr {$xc + 1.0}] 10.1
rect via4 [expr {$xc - 0.8}] 8.1 [expr {$xc + 0.8}] 9.9
rect via5 [expr {$xc - 0.55}] 8.35 [expr {$xc + 0.55}] 9.65
rect metal6 [expr {$xc - 1.0}] 7.9 $xcc 10.1

# MNC: drain strip joined to both gate stubs
set drain [strip $xnc 4.38 1 0]
rect metal2 [expr {$drain - 0.1}] [expr {$ync - 0.615}] [expr {$drain + 0.6}] [expr {$ync + 0.615}]

# The narrow source strip is under the minimum Metal2 area, so it gets a pad.
set source [strip $xnc 4.38 1 1]
rect metal2 [expr {$source - 0.1}] [expr {$ync - 0.145}] [expr {$source + 0.6}] [expr {$ync + 0.145}]

# tail: MPT drain to the pair sources
hwire metal3 [expr {$yp - 1.2}] [expr {$xa + 2.0}] [expr {$xb + 2.6}]
dot via2 [strip $xa 4.38 3 2] [expr {$yp - 1.2}]
foreach i {1 3} { dot via2 [strip $xb 2.38 4 $i] [expr {$yp - 1.2}] }

# vdd: MPB/MPT/MPD sources, both dummies whole, the well tap, down to the south edge
hwire metal3 [expr {$yp + 1.2}] [expr {$xa - 2.4}] 66.4
foreach i {1 3} { dot via2 [strip $xa 4.38 3 $i] [expr {$yp + 1.2}] }
dot via2 [strip $xt 4.38 1 0] [expr {$yp + 1.2}]
foreach x {51.0 65.0} {
    dot via2 [expr {$x - 1.19}] [expr {$yp + 1.2}]
    dot via2 [expr {$x + 1.19}] [expr {$yp + 1.2}]
    diode [expr {$x - 1.29}] [expr {$x - 0.6}] [expr {$yp + 2.4}] [expr {$yp + 2.87}]
}
vwire metal4 43.0 0.0 17.7
dot via3 43.0 [expr {$yp + 1.2}]
stack 43.0 17.5 {via1 via2 via3}

# inputs: inn on the outer pair gates to the north edge, inp on the inner ones to the east edge
set xinn 46.43
hwire metal3 [expr {$yp + 2.725}] [expr {$xinn - 0.2}] [expr {$xb + 4.0}]
foreach j {0 3} { dot via2 [gate $xb 2.38 4 $j] [expr {$yp + 2.725}] }
vwire metal4 $xinn [expr {$yp + 2.5}] $north
dot via3 $xinn [expr {$yp + 2.725}]
hwire metal3 [expr {$yp - 2.725}] [expr {$xb - 1.6}] $east
foreach j {1 2} { dot via2 [gate $xb 2.38 4 $j] [expr {$yp - 2.725}] }

# pb: MN9 drain up to the MP8 diode and every pull-up gate
set xpb [strip $xd 4.38 3 0]
vwire metal4 $xpb [expr {$yn - 0.2}] [expr {$yf + 1.45}]
stack $xpb $yn {via2 via3}
set drain [strip $xf 2.38 14 7]
diode [expr {$drain - 0.35}] [expr {$drain + 0.35}] [expr {$yf + 0.9}] [expr {$yf + 1.36}]
hwire metal3 [expr {$yf + 1.215}] [expr {$xpb - 0.2}] [expr {$xf2 + 6.3}]
for {set j 0} {$j < 14} {incr j} { dot via2 [gate $xf 2.38 14 $j] [expr {$yf + 1.215}] }
for {set j 0} {$j < 6} {incr j} { dot via2 [gate $xf2 2.38 6 $j] [expr {$yf + 1.215}] }
dot via3 $xpb [expr {$yf + 1.215}]

# vref: pull-up sources and its own well tap, down to the south edge
hwire metal3 [expr {$yf - 0.6}] [expr {$xf - 16.9}] 91.2
for {set i 0} {$i <= 14} {incr i 2} { dot via2 [strip $xf 2.38 14 $i] [expr {$yf - 0.6}] }
for {set i 0} {$i <= 6} {incr i 2} { dot via2 [strip $xf2 2.38 6 $i] [expr {$yf - 0.6}] }
vwire metal2 90.8 [expr {$yf - 0.8}] 25.9 0.3
dot via1 90.8 25.7
dot via2 90.8 [expr {$yf - 0.6}]
vwire metal4 56.5 0.0 25.9
dot via3 56.5 [expr {$yf - 0.6}]
stack 56.5 25.7 {via1 via2 via3}

# out: MN6 drain, MP7 drains, bottom of RZ, to the north edge
set xout 60.0
vwire metal4 $xe [expr {$yn - 0.2}] [expr {$yf + 0.8}]
stack $xe $yn {via2 via3}
hwire metal3 $yn $xe [expr {$xnc + 2.34}]
dot metal2 $xz $yn 0.5
dot via2 $xz $yn
dot via2 $xe2 $yn
dot via2 $source $ync
vwire metal3 $source $yn [expr {$ync + 0.2}] 0.3
hwire metal3 [expr {$yf + 0.6}] [expr {[strip $xf 2.38 14 1] - 0.2}] [expr {$xf2 + 5.0}]
foreach i {1 3 5} { dot via2 [strip $xf2 2.38 6 $i] [expr {$yf + 0.6}] }
foreach i {1 3 5 11 13} { dot via2 [strip $xf 2.38 14 $i] [expr {$yf + 0.6}] }
dot via3 $xe [expr {$yf + 0.6}]
vwire metal4 $xout [expr {$yf + 0.4}] $north
dot via3 $xout [expr {$yf + 0.6}]

# cz: top of RZ straight up into the CC bottom plate
set top [expr {$yz + 10.24}]
dot metal2 $xz $top 0.5
stack $xz $top {via2 via3 via4}

# pins, where the core expects them
pin vss metal1 0.27 0.0 1.27 0.4
pin vdd metal4 42.8 0.0 43.2 0.4
pin vref metal4 56.3 0.0 56.7 0.4
pin inp metal3 [expr {$east - 0.4}] [expr {$yp - 2.875}] $east [expr {$yp - 2.575}]
pin inn metal4 [expr {$xinn - 0.2}] [expr {$north - 0.4}] [expr {$xinn + 0.2}] $north
pin out metal4 [expr {$xout - 0.2}] [expr {$north - 0.4}] [expr {$xout + 0.2}] $north

select top cell
writeall force
gds write buffer
quit -noprompt
