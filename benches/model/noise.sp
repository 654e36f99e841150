Ondalo control path, noise at gate A for codes 1, 8 and 14
.param code=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* ngspice refuses .noise under KLU, so the deck asks for Sparse 1.3 in case a
* start-up file has chosen KLU.
.option sparse

* supplies, vref as the noise input
vvdd vdd 0 {vdd}
vvref vref 0 dc {vref} ac 1

* code bits through 1 kohm
vb0 s0 0 {vdd*bit0}
vb1 s1 0 {vdd*bit1}
vb2 s2 0 {vdd*bit2}
vb3 s3 0 {vdd*bit3}
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k

* Control path as in the core. The noise reader finds each device by these
* instance names.
xdac vdd 0 vref b0 b1 b2 b3 tap dac
xbuf vdd 0 vref tap ctl ctl buffer
xgn ctl ga gb 0 gatenet

* A summary at every point makes .noise keep each device's own curve. The kit's
* compiled models name their noise sources with spaces, which wrdata cannot head
* a column with, so those curves go to an ASCII raw file.
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
foreach k 1 8 14
  alterparam code=$k
  reset
  op
  print v(tap) v(ctl) v(ga)
  noise v(ga) vvref dec 10 10 10meg 1
  print onoise_total
  setplot noise1
  wrdata noise_code{$k}.txt onoise_spectrum
  write noise_devices_code{$k}.raw
  destroy all
end
.endc
.end
