Ondalo 1-dB compression at 90 GHz, code 0, by transient
.param pin=-20
.include ../spice/ondalo.sp

* supplies on the core's own ground, which meets node 0 only through the access return
vvdd vdd vss {vdd}
vvref vref vss {vref}

* code 0, bits held low through 1 kohm
rb0 b0 vss 1k
rb1 b1 vss 1k
rb2 b2 vss 1k
rb3 b3 vss 1k

* 50 ohm generator, available power pin in dBm
vgen gen 0 dc 0 sin(0 {sqrt(400*1e-3*pow(10, pin/10))} 90e9)
rgen gen p1 50
xdut p1 p2 vdd vss vref b0 b1 b2 b3 ondalo
rload p2 0 50

* 300 ps is 27 periods, so the drain tanks (loaded Q under 15) have settled
* well before the last five periods that the post script reads. The extracted
* core makes each run about a minute at 0.1 ps, so the step is 0.25 ps (0.04 dB
* lower small-signal gain at tt) and the sweep is dense only where it compresses.
.control
set wr_singlescale
set wr_vecnames
foreach p -20 -10 -6 -4 -2 0 2 4 6 8 10
  alterparam pin=$p
  reset
  tran 0.25p 300p 0 0.25p
  wrdata compress_p{$p}.txt v(p2)
  destroy all
end
.endc
.end
