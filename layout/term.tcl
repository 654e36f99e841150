# term: MA and MB in common centroid ABBA, their source rppd south of the pair, RF pins north

source [file join [file dirname [info script]] common.tcl]

load term -silent
box 0 0 0 0

# devices
# Each half has four 2u fingers, S D S D S, so both drain stripes sit inside
# and each drain diffusion is shared by two fingers. The halves are drawn with
# no gate contacts and no vias: a poly bar joins each half's gates south of the
# diffusion, and the source stripes run straight over it in metal1, so no
# metal2 lies beside the drain stripes.
set half [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 4 guard 0 \
    topc 0 botc 0 conn_gates 0 viagate 0 viasrc 0 viadrn 0 doports 0]
set dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 2 guard 0 \
    topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]

# RSA is drawn as two parallel halves, one under each A half, so that neither A
# half reaches its resistor through the other. RSB lies in a second row, under
# the gap between them.
set resistor_a [magic::gencell_makecell sg13g2::rppd w 5 l 0.7 bar 0 guard 0 doports 0]
set resistor_b [magic::gencell_makecell sg13g2::rppd w 10 l 0.7 bar 0 guard 0 doports 0]

# row, centred on x = 0: dummy A B B A dummy, 1.5 um between the A and B
# diffusions, because their drain stacks face each other
set xb 1.67
set xa 5.51
set xd 8.34
place $half MA1 -$xa 0
place $half MB1 -$xb 0
place $half MB2 $xb 0
place $half MA2 $xa 0
place $dummy DW -$xd 0
place $dummy DE $xd 0

set ya -5.3
set yb -9.4
place $resistor_a RSA1 -$xa $ya
place $resistor_a RSA2 $xa $ya
place $resistor_b RSB 0 $yb

# substrate ring
set ring_x 13.4
set ring_s -11.4
set ring_n 6.0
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

# dummies: every stripe down to the gate bar, and the bar out to the ring
rect metal1 -$ring_x -1.205 [expr {-$xd + 0.64}] -1.045
rect metal1 [expr {$xd - 0.64}] -1.205 $ring_x -1.045
foreach x [list -$xd $xd] {
    foreach stripe {-0.51 0 0.51} {
        set xs [expr {$x + $stripe}]
        rect metal1 [expr {$xs - 0.13}] -1.205 [expr {$xs + 0.13}] 1.025
    }
}

# gates
# Each half's four fingers end on a poly bar 0.18 um below the diffusion. The
# A bars run out to a contact beyond the outer source stripe, the B bars meet
# in the middle, where one contact serves both.
set poly_n -1.18
set poly_s -1.5
set contact_y -1.34
proc gate_contact {x} {
    global poly_s poly_n contact_y
    rect poly [expr {$x - 0.15}] $poly_s [expr {$x + 0.15}] $poly_n
    rect pc [expr {$x - 0.08}] [expr {$contact_y - 0.08}] [expr {$x + 0.08}] [expr {$contact_y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$contact_y - 0.13}] [expr {$x + 0.13}] [expr {$contact_y + 0.13}]
}
set gate_a [expr {$xa + 1.6}]
rect poly [expr {-$gate_a}] $poly_s [expr {-$xa + 0.83}] $poly_n
rect poly [expr {$xa - 0.83}] $poly_s $gate_a $poly_n
rect poly [expr {-$xb - 0.83}] $poly_s [expr {$xb + 0.83}] $poly_n
gate_contact -$gate_a
gate_contact $gate_a
gate_contact 0

# ga: both A contacts drop in metal1 to a metal4 bar across the row, then
# metal3 down to the south edge, over RSB. The gate pins are 3.5u apart, as
# the gate resistors' ends are.
set pin_x 1.75
set ga_y -3.6
foreach x [list -$gate_a $gate_a] {
    rect metal1 [expr {$x - 0.13}] [expr {$ga_y - 0.2}] [expr {$x + 0.13}] $contact_y
    via_stack metal1 metal4 [expr {$x - 0.2}] [expr {$ga_y - 0.2}] [expr {$x + 0.2}] [expr {$ga_y + 0.2}]
}
rect metal4 [expr {-$gate_a - 0.2}] [expr {$ga_y - 0.2}] [expr {$gate_a + 0.2}] [expr {$ga_y + 0.2}]
vias via3 [expr {-$pin_x - 0.2}] [expr {$ga_y - 0.2}] [expr {-$pin_x + 0.2}] [expr {$ga_y + 0.2}]
rect metal3 [expr {-$pin_x - 0.2}] [expr {$edge_s + 0.2}] [expr {-$pin_x + 0.2}] $ga_y

# gb: a metal1 stub north into the gap between the B halves, up to metal3,
# then south over the middle and east to its pin
set gb_y -3.0
rect metal1 -0.15 $contact_y 0.15 -0.6
via_stack metal1 metal3 -0.15 -1.1 0.15 -0.6
rect metal3 -0.15 [expr {$gb_y - 0.2}] 0.15 -0.8
rect metal3 -0.15 [expr {$gb_y - 0.2}] [expr {$pin_x + 0.2}] [expr {$gb_y + 0.2}]
rect metal3 [expr {$pin_x - 0.2}] [expr {$edge_s + 0.2}] [expr {$pin_x + 0.2}] $gb_y

foreach {gate x} [list ga -$pin_x gb $pin_x] {
    vias via2 [expr {$x - 0.2}] [expr {$edge_s + 0.2}] [expr {$x + 0.2}] [expr {$edge_s + 0.6}]
    rect metal2 [expr {$x - 0.2}] $edge_s [expr {$x + 0.2}] [expr {$edge_s + 0.6}]
    pin $gate metal2 [expr {$x - 0.2}] $edge_s [expr {$x + 0.2}] [expr {$edge_s + 0.4}]
}

# sources
# Every source stripe runs down in metal1 to a bar under its half, and each bar
# runs straight down, 2.3 um wide, onto its own resistor's north head. The B
# halves share one bar, which reaches RSB through the gap between RSA1 and RSA2.
set src_n -1.7
set src_s -2.3
set head_n [expr {$ya + 0.735}]
set head_b [expr {$yb + 0.735}]
foreach x [list -$xa -$xb $xb $xa] {
    foreach stripe {-1.02 0 1.02} {
        set xs [expr {$x + $stripe}]
        rect metal1 [expr {$xs - 0.13}] $src_n [expr {$xs + 0.13}] -0.93
    }
}
foreach x [list -$xa $xa] {
    rect metal1 [expr {$x - 1.15}] [expr {$head_n - 0.1}] [expr {$x + 1.15}] $src_n
}
rect metal1 [expr {-$xb - 1.15}] $src_s [expr {$xb + 1.15}] $src_n
rect metal1 -2.3 [expr {$head_b - 0.1}] 2.3 $src_s

# The two halves of sa carry equal currents, so one thin line is enough to make
# them one net.
foreach x [list -$xa $xa] {
    via_stack metal1 metal4 [expr {$x - 0.2}] [expr {$src_s - 0.2}] [expr {$x + 0.2}] [expr {$src_s + 0.2}]
}
rect metal4 -$xa [expr {$src_s - 0.2}] $xa [expr {$src_s + 0.2}]
net sa metal1 [expr {-$xa - 0.5}] $src_s [expr {-$xa + 0.5}] $src_n
net sb metal1 -0.5 $src_s 0.5 $src_n

# RF ground
# Each rppd's south head joins the ring in metal1, RSA1 and RSA2 sideways and
# RSB down to the south side. Via arrays on every level cover those joins up to
# TopMetal1, with Via1 kept clear of the heads' own via rows, and TopMetal1
# carries them out to the sides of the ring. There a stack of every metal up to
# TopMetal1, 2.6 um wide, climbs to the vss pins on the north edge. Under RSB
# the arrays of Via1 to Via3 leave a window for each gate line and its pin.
# Arrays of one level that touch would merge into one array without the 0.29 um
# steps, so each plate's arrays stop 0.3 um short of the strap's and only their
# metals meet.
set south_a [expr {$ya - 0.445}]
set south_b [expr {$yb - 0.445}]
set link_a -8.25
set via_a [expr {$ya - 0.9}]
set via_b [expr {$yb - 0.9}]
set plate_s [expr {$edge_s + 0.05}]
set strap_in 11.4
set plate_in 11.1
set strap_out [expr {$ring_x + $ring_w}]
rect metal1 -$ring_x $link_a [expr {-$xa + 2.48}] $south_a
rect metal1 [expr {$xa - 2.48}] $link_a $ring_x $south_a
rect metal1 -$ring_x $ring_s $ring_x $south_b
proc span {side a b} {
    list [expr {min($side * $a, $side * $b)}] [expr {max($side * $a, $side * $b)}]
}
proc plate {x1 y1 x2 y2 top levels} {
    vias via1 $x1 $y1 $x2 $top
    rect metal2 $x1 $top $x2 $y2
    foreach via $levels {
        vias $via $x1 $y1 $x2 $y2
    }
}
foreach side {-1 1} {
    lassign [span $side $strap_in $strap_out] x1 x2
    rect metal1 $x1 $edge_s $x2 [expr {$ring_n + $ring_w}]
    via_stack metal1 metal6 $x1 $edge_s $x2 [expr {$ring_n + $ring_w}]

    lassign [span $side 3.03 $plate_in] x1 x2
    plate $x1 $link_a $x2 $south_a $via_a {via2 via3 via4}
    lassign [span $side 2.2 $plate_in] x1 x2
    plate $x1 $plate_s $x2 $south_b $via_b {via2 via3}

    lassign [span $side $plate_in $strap_in] x1 x2
    foreach metal {metal2 metal3 metal4 metal5} {
        rect $metal $x1 $link_a $x2 $south_a
        rect $metal $x1 $plate_s $x2 $south_b
    }
    lassign [span $side 3.03 $strap_out] x1 x2
    rect metal6 $x1 $edge_s $x2 $south_a
    lassign [span $side 3.35 $plate_in] x1 x2
    rect via5 $x1 $link_a $x2 [expr {$south_a - 0.32}]
}
plate -1.3 $plate_s 1.3 $south_b $via_b {via2 via3}
vias via4 -$plate_in $plate_s $plate_in $south_b
rect metal6 -3.03 $edge_s 3.03 $south_b
rect via5 -$plate_in [expr {$edge_s + 0.32}] $plate_in [expr {$south_b - 0.32}]

# drains
# The B pads sit higher than the A pads, and each B half reaches its pad through a
# Metal1 bar, so that the Metal5 join of the A halves runs at pad height over the
# bars, 1.08 um clear of the B stacks. Metal5 beside Metal5 would cost more drain
# capacitance than that crossing. A side inset of 0.005 um fits five columns of
# cuts into 1.85 um, and the A pads grow outwards, away from B.
set pad_s 1.6
set pad_n 2.72
set pad_w 0.72
set pad_grow 1.13
set inset 0.005
set b_s 3.58
set b_n [expr {$b_s + 1.12}]
set bar_s 1.25
foreach x [list -$xa -$xb $xb $xa] {
    foreach stripe {-0.51 0.51} {
        set xs [expr {$x + $stripe}]
        rect metal1 [expr {$xs - 0.13}] 0.9 [expr {$xs + 0.13}] [expr {$pad_s + 0.1}]
    }
}
foreach dir {-1 1} {
    lassign [span $dir [expr {$xa - $pad_w}] [expr {$xa + $pad_grow}]] x1 x2
    via_stack metal1 metal5 $x1 $pad_s $x2 $pad_n $inset
    lassign [span $dir [expr {$xb - 0.64}] [expr {$xb + 0.64}]] x1 x2
    rect metal1 $x1 $bar_s $x2 [expr {$b_s + 0.1}]
    lassign [span $dir [expr {$xb - $pad_grow}] [expr {$xb + $pad_w}]] x1 x2
    via_stack metal1 metal5 $x1 $b_s $x2 $b_n $inset
}
set run_s 5.36
set top [expr {$run_s + 1.64}]

# da: join at pad height, TopVia1 over A1 to its pin
set join_n [expr {$pad_s + 0.9}]
set tv_s 3.1
rect metal5 -$xa $pad_s $xa $join_n
rect metal5 [expr {-$xa - $pad_w}] $pad_n [expr {-$xa + $pad_w}] $tv_s
rect metal5 [expr {-$xa - 1.15}] $tv_s [expr {-$xa + 1.15}] [expr {$top - 0.32}]
vias via5 [expr {-$xa - 1.47}] [expr {$tv_s - 0.32}] [expr {-$xa + 1.47}] $top

# db: one Metal5 plate over both B pads, TopVia1, TopMetal1 east to its pin
set tv_w 2.02
rect metal5 [expr {-$xb - $pad_w}] $b_s [expr {$xb + $pad_w}] [expr {$run_s - 0.32}]
vias via5 -$tv_w [expr {$b_s - 0.32}] $tv_w $run_s
rect metal6 [expr {$tv_w - 1.64}] $run_s [expr {$xa + 1.05}] $top

pin da metal6 [expr {-$xa - 1.05}] [expr {$top - 1.64}] [expr {-$xa + 1.05}] $top
pin db metal6 [expr {$xa - 1.05}] [expr {$top - 1.64}] [expr {$xa + 1.05}] $top
foreach side {-1 1} {
    set x1 [expr {min($side * $strap_in, $side * $strap_out)}]
    set x2 [expr {max($side * $strap_in, $side * $strap_out)}]
    rect metal6 $x1 [expr {$ring_n + $ring_w}] $x2 $top
}
pin vss metal6 -$strap_out [expr {$top - 1.64}] -$strap_in $top
net vss metal6 $strap_in [expr {$top - 1.64}] $strap_out $top

select top cell
writeall force
gds write term
quit -noprompt
