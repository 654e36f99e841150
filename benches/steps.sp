Ondalo control path: gate steps 7 to 8, 8 to 7, 0 to 15 and 15 to 0
.param code=7
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include ../spice/ind_drain.sp

* supplies
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* Every bit toggles at t1 and toggles back at t2, 100 ps edges through 1 kohm,
* so code 7 steps to 8 and back and code 0 to 15 and back.
.param t1=1u t2=4u
vb0 s0 0 pwl(0 {vdd*bit0} {t1} {vdd*bit0} {t1+100p} {vdd*(1-bit0)} {t2} {vdd*(1-bit0)} {t2+100p} {vdd*bit0})
vb1 s1 0 pwl(0 {vdd*bit1} {t1} {vdd*bit1} {t1+100p} {vdd*(1-bit1)} {t2} {vdd*(1-bit1)} {t2+100p} {vdd*bit1})
vb2 s2 0 pwl(0 {vdd*bit2} {t1} {vdd*bit2} {t1+100p} {vdd*(1-bit2)} {t2} {vdd*(1-bit2)} {t2+100p} {vdd*bit2})
vb3 s3 0 pwl(0 {vdd*bit3} {t1} {vdd*bit3} {t1+100p} {vdd*(1-bit3)} {t2} {vdd*(1-bit3)} {t2+100p} {vdd*bit3})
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
foreach k 0 1 6 7 8 9 14 15
  alterparam code=$k
  reset
  op
  wrdata steps_level{$k}.txt v(ga)
  destroy all
end

alterparam code=7
alterparam t1=1u
alterparam t2=4u
reset
tran 10n 7u 0 10n
wrdata steps_one.txt v(ga) v(b0) v(b1) v(b2) v(b3) i(vvref)
destroy all

alterparam code=0
alterparam t1=1u
alterparam t2=13u
reset
tran 20n 25u 0 20n
wrdata steps_full.txt v(ga) v(b0) v(b1) v(b2) v(b3) i(vvref)
.endc
.end
