Ondalo control path: every one-code step up and down, and steps 0 to 8, 0 to 15 and back
.param first=0 second=1 t1=1u t2=5u
.param a0={first-2*floor(first/2)} a1={floor(first/2)-2*floor(first/4)}
.param a2={floor(first/4)-2*floor(first/8)} a3={floor(first/8)}
.param n0={second-2*floor(second/2)} n1={floor(second/2)-2*floor(second/4)}
.param n2={floor(second/4)-2*floor(second/8)} n3={floor(second/8)}
.include ../spice/ind_drain.sp

* supplies
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* The bits step from the first code to the second at t1 and back at t2,
* 100 ps edges through 1 kohm.
vb0 s0 0 pwl(0 {vdd*a0} {t1} {vdd*a0} {t1+100p} {vdd*n0} {t2} {vdd*n0} {t2+100p} {vdd*a0})
vb1 s1 0 pwl(0 {vdd*a1} {t1} {vdd*a1} {t1+100p} {vdd*n1} {t2} {vdd*n1} {t2+100p} {vdd*a1})
vb2 s2 0 pwl(0 {vdd*a2} {t1} {vdd*a2} {t1+100p} {vdd*n2} {t2} {vdd*n2} {t2+100p} {vdd*a2})
vb3 s3 0 pwl(0 {vdd*a3} {t1} {vdd*a3} {t1+100p} {vdd*n3} {t2} {vdd*n3} {t2+100p} {vdd*a3})
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k

* control path and its load, the buffer closed as in the core
xdac vdd 0 vref b0 b1 b2 b3 tap dac
xbuf vdd 0 vref tap ctl ctl buffer
xgn ctl ga gb 0 gatenet
xterm da db ga gb 0 term
xla da 0 ind_drain
xlb db 0 ind_drain

* Each code's level is the gate's operating point at that code. The post
* script takes the old and new levels and the neighbours' spacing from them.
.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam first=$k
  reset
  op
  wrdata steps_level{$k}.txt v(ga)
  destroy all
end

* one code up at 1 us and back down at 5 us
alterparam t1=1u
alterparam t2=5u
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alterparam first=$k
  let next = $k + 1
  alterparam second=$&next
  reset
  tran 10n 9u 0 10n
  wrdata steps_one{$k}.txt v(ga) v(b0) v(b1) v(b2) v(b3) i(vvref)
  destroy all
end

* from code 0 to mid and full scale at 1 us and back at 13 us
alterparam t1=1u
alterparam t2=13u
foreach k 8 15
  alterparam first=0
  alterparam second=$k
  reset
  tran 20n 25u 0 20n
  wrdata steps_full{$k}.txt v(ga) v(b0) v(b1) v(b2) v(b3) i(vvref)
  destroy all
end
.endc
.end
