Ondalo gate drive: settled gate voltage at codes 0 and 15
.include ../spice/ondalo_core.sp
.include ../spice/ind_drain.sp

* supplies
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* all bits low, then all high at 40 us, 1 ns edges through 1 kohm
vb0 s0 0 pwl(0 0 40u 0 40.001u {vdd})
vb1 s1 0 pwl(0 0 40u 0 40.001u {vdd})
vb2 s2 0 pwl(0 0 40u 0 40.001u {vdd})
vb3 s3 0 pwl(0 0 40u 0 40.001u {vdd})
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k

xcore vdd 0 vref b0 b1 b2 b3 da db ondalo_core
xla da 0 ind_drain
xlb db 0 ind_drain

.tran 20n 80u 0 100n

* gates at the end of each code
.meas tran ga_low find v(xcore.ga) at=39u
.meas tran gb_low find v(xcore.gb) at=39u
.meas tran ga_top find v(xcore.ga) at=79u
.meas tran gb_top find v(xcore.gb) at=79u
.meas tran vref_top find v(vref) at=79u
.meas tran vgate_code0_v param='max(ga_low, gb_low)'
.meas tran vgate_top_error_mv param='1000*(vref_top - min(ga_top, gb_top))'
.end
