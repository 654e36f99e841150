Ondalo control-path current at codes 0, 8 and 15
.include ../spice/ondalo_core.sp
.include ../spice/ind_drain.sp

* supplies
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* code 0, then 8 at 40 us, then 15 at 80 us; 1 ns edges through 1 kohm
vb0 s0 0 pwl(0 0 80u 0 80.001u {vdd})
vb1 s1 0 pwl(0 0 80u 0 80.001u {vdd})
vb2 s2 0 pwl(0 0 80u 0 80.001u {vdd})
vb3 s3 0 pwl(0 0 40u 0 40.001u {vdd})
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k

xcore vdd 0 vref b0 b1 b2 b3 da db ondalo_core
xla da 0 ind_drain
xlb db 0 ind_drain

.tran 20n 120u 0 100n

* supply and reference together, averaged over the settled end of each code
.meas tran vdd_code0 avg i(vvdd) from=30u to=39u
.meas tran vref_code0 avg i(vvref) from=30u to=39u
.meas tran vdd_code8 avg i(vvdd) from=70u to=79u
.meas tran vref_code8 avg i(vvref) from=70u to=79u
.meas tran vdd_code15 avg i(vvdd) from=110u to=119u
.meas tran vref_code15 avg i(vvref) from=110u to=119u
.meas tran i_code0_ua param='-1e6*(vdd_code0 + vref_code0)'
.meas tran i_code8_ua param='-1e6*(vdd_code8 + vref_code8)'
.meas tran i_code15_ua param='-1e6*(vdd_code15 + vref_code15)'
.meas tran i_total_ua param='max(i_code0_ua, max(i_code8_ua, i_code15_ua))'
.end
