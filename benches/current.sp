Ondalo control-path current at every code, and the part drawn from vref
.param period=12u
.include ../spice/ondalo_core.sp
.include ../spice/ind_drain.sp

* supplies
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* The bits count up from code 0, one code a period, with 1 ns edges through 1 kohm.
vb0 s0 0 pulse(0 {vdd} {period} 1n 1n {period-1n} {2*period})
vb1 s1 0 pulse(0 {vdd} {2*period} 1n 1n {2*period-1n} {4*period})
vb2 s2 0 pulse(0 {vdd} {4*period} 1n 1n {4*period-1n} {8*period})
vb3 s3 0 pulse(0 {vdd} {8*period} 1n 1n {8*period-1n} {16*period})
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k

xcore vdd 0 vref b0 b1 b2 b3 da db ondalo_core
xla da 0 ind_drain
xlb db 0 ind_drain

* Each code is averaged over the last third of its period, from 7 us after its step,
* so the spikes that a code step puts on the vref current are over. The loop's 12 us
* must stay equal to the .param above.
.control
tran 20n 192u 0 100n
let worst = 0
let lowest_vref = 1
let highest_vref = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = ($k + 0.6)*12u
  let stop = ($k + 0.95)*12u
  meas tran vdd_average avg i(vvdd) from=$&start to=$&stop
  meas tran vref_average avg i(vvref) from=$&start to=$&stop
  let i_vref_code{$k}_ua = -1e6*vref_average
  let i_code{$k}_ua = -1e6*(vdd_average + vref_average)
  print i_vref_code{$k}_ua i_code{$k}_ua
  let worst = max(worst, i_code{$k}_ua)
  let lowest_vref = min(lowest_vref, -vref_average)
  let highest_vref = max(highest_vref, -vref_average)
end
let i_total_ua = worst
let i_vref_change_ua = 1e6*(highest_vref - lowest_vref)
print i_total_ua i_vref_change_ua
.endc
.end
