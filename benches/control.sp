Ondalo gate drive: settled gate voltage at codes 0 and 15, vref ideal and through its source impedance
.include ../spice/ondalo_core.sp
.include ../spice/ind_drain.sp

* vref source impedance
* The vref current falls with the code as the buffer's pull-up turns off, so a
* source impedance R moves each code against its neighbour by R times the change
* between them. The largest change is from code 14 to 15, 3.92 uA at fast_cold
* (1.55 uA from 13 to 14 at fast_hot, under 0.4 uA below; current bench, extracted).
* A tenth of that 60 mV step allows R up to 1.53 kohm, and the second core runs
* at 1.4 kohm. The rest of the vref current lowers every tap in proportion, as a lower
* reference would, so the second core's code 15 gate is judged against the
* source voltage, not against its own vref pin.
.param rsource=1.4k

* supplies
vvdd vdd 0 {vdd}
vvref vref 0 {vref}
vvref_source vref_source 0 {vref}
rvref_source vref_source vref_fed {rsource}

* all bits low, then all high at 40 us, 1 ns edges through 1 kohm to each core
vb0 s0 0 pwl(0 0 40u 0 40.001u {vdd})
vb1 s1 0 pwl(0 0 40u 0 40.001u {vdd})
vb2 s2 0 pwl(0 0 40u 0 40.001u {vdd})
vb3 s3 0 pwl(0 0 40u 0 40.001u {vdd})
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k
rb0_fed s0 b0_fed 1k
rb1_fed s1 b1_fed 1k
rb2_fed s2 b2_fed 1k
rb3_fed s3 b3_fed 1k

xcore vdd 0 vref b0 b1 b2 b3 da db ondalo_core
xla da 0 ind_drain
xlb db 0 ind_drain

xcore_fed vdd 0 vref_fed b0_fed b1_fed b2_fed b3_fed da_fed db_fed ondalo_core
xla_fed da_fed 0 ind_drain
xlb_fed db_fed 0 ind_drain

* Both cores print under the same names, so the rows judge each of them.
.control
tran 20n 80u 0 100n

* ideal vref
meas tran ga_low find v(xcore.ga) at=39u
meas tran gb_low find v(xcore.gb) at=39u
meas tran ga_top find v(xcore.ga) at=79u
meas tran gb_top find v(xcore.gb) at=79u
meas tran vref_top find v(vref) at=79u
let vgate_code0_v = max(ga_low, gb_low)
let vgate_top_error_mv = 1000*(vref_top - min(ga_top, gb_top))
print vgate_code0_v vgate_top_error_mv

* vref through rsource
meas tran ga_low_fed find v(xcore_fed.ga) at=39u
meas tran gb_low_fed find v(xcore_fed.gb) at=39u
meas tran ga_top_fed find v(xcore_fed.ga) at=79u
meas tran gb_top_fed find v(xcore_fed.gb) at=79u
meas tran source_top find v(vref_source) at=79u
meas tran pin_top find v(vref_fed) at=79u
let vgate_code0_v = max(ga_low_fed, gb_low_fed)
let vgate_top_error_mv = 1000*(source_top - min(ga_top_fed, gb_top_fed))
let vref_drop_code15_mv = 1000*(source_top - pin_top)
print vgate_code0_v vgate_top_error_mv vref_drop_code15_mv
.endc
.end
