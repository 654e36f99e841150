Ondalo AM slope at 90 GHz: the element at codes 1, 8 and 14 with vref stepped each side
.param code=1 step=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include ../../spice/ondalo.sp

* supplies on the core's own ground, which meets node 0 only through the access return
vvdd vdd vss {vdd}
vvref vref vss {vref+step}

* code bits through 1 kohm
vb0 s0 vss {vdd*bit0}
vb1 s1 vss {vdd*bit1}
vb2 s2 vss {vdd*bit2}
vb3 s3 vss {vdd*bit3}
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k

xdut p1 p2 vdd vss vref b0 b1 b2 b3 ondalo
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

* keepopinfo keeps each sp run's operating point as the plot before it, so both
* gates are read at exactly the bias that S21 was taken at.
.option keepopinfo

* Stepping vref by 5 mV moves every tap in proportion: about 2 mV at code 1 and
* 5 mV at code 14, small against the curvature of |S21| and far above the
* operating point's tolerance.
.control
set wr_singlescale
set wr_vecnames
foreach k 1 8 14
  alterparam code=$k
  alterparam step=-5m
  reset
  sp lin 1 90e9 90e9
  wrdata slope_code{$k}_low.txt s_2_1
  setplot previous
  wrdata slope_gates_code{$k}_low.txt v(xdut.xcore.ga) v(xdut.xcore.gb)
  destroy all

  alterparam step=5m
  reset
  sp lin 1 90e9 90e9
  wrdata slope_code{$k}_high.txt s_2_1
  setplot previous
  wrdata slope_gates_code{$k}_high.txt v(xdut.xcore.ga) v(xdut.xcore.gb)
  destroy all
end
.endc
.end
