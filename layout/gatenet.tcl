# gatenet: two rhigh gate resistors and the cap_cmim on ctl

source [file join [file dirname [info script]] common.tcl]

load gatenet -silent
box 0 0 0 0

# resistors
# Both stand upright, ctl at the top and the gate at the bottom edge, where the
# term pair will be. The generator's guard ring is left out, because the kit's
# deck reads its contacts as resistor contacts (Rhi.d); a tap row serves instead.
set length 13.5
set head [expr {$length / 2 + 0.24}]
set resistor [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length bar 0 guard 0]
centre $resistor RGA 1.5 9.0
centre $resistor RGB 5.0 9.0

centre [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26] CD 24.0 13.6

# ctl: both top heads, then a via stack up to the MIM top plate
set top [expr {9.0 + $head}]
rect metal2 1.32 [expr {$top - 0.2}] 9.0 [expr {$top + 0.2}]
rect metal2 7.2 15.4 9.0 17.6
foreach via {via2 via3 via4 via5} { rect $via 7.4 15.6 8.8 17.4 }
rect metal6 7.2 15.4 24.0 17.6
pin ctl metal2 7.2 15.4 9.0 17.6

# gates
set bottom [expr {9.0 - $head}]
rect metal2 1.32 -2.0 1.68 [expr {$bottom + 0.18}]
rect metal2 4.82 -2.0 5.18 [expr {$bottom + 0.18}]
pin ga metal2 1.32 -2.0 1.68 -1.6
pin gb metal2 4.82 -2.0 5.18 -1.6

# vss: a substrate tap row, and the MIM bottom plate through a tab clear of the MIM
rect psd 0.0 -1.6 30.0 -0.6
rect psc 0.2 -1.4 29.8 -0.8
rect metal1 0.0 -1.6 30.0 -0.6
rect metal5 22.0 -1.6 26.0 0.2
foreach via {via1 via2 via3 via4} { rect $via 22.2 -1.4 25.8 -0.8 }
pin vss metal1 0.0 -1.6 1.0 -0.6

select top cell
writeall force
gds write gatenet
quit -noprompt
