Ondalo RF access sweep: code 0 and code 15 |S21| at 90 GHz with the drain resistance and the return inductance scaled
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include ../spice/ondalo.sp

* supplies on the core's own ground, which meets node 0 only through the access return
vvdd vdd vss {vdd}
vvref vref vss {vref}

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

* Both drain resistors take the same factor, and the return resistance stays at its
* estimate. Each case is echoed without an equals sign, so that it is read as a
* line of the table and not as a figure.
.control
foreach k 0 15
  alterparam code=$k
  reset
  let drain_a = @r.xdut.xaccess.r_drain_a[resistance]
  let drain_b = @r.xdut.xaccess.r_drain_b[resistance]
  let inductance = @l.xdut.xaccess.l_return[inductance]
  foreach scale_drain 1 2 3 4
    foreach scale_return 1 2 3 4
      alter @r.xdut.xaccess.r_drain_a[resistance] = drain_a*$scale_drain
      alter @r.xdut.xaccess.r_drain_b[resistance] = drain_b*$scale_drain
      alter @l.xdut.xaccess.l_return[inductance] = inductance*$scale_return
      sp lin 1 90e9 90e9
      let s21_db = db(s_2_1)
      echo "access code $k drain x$scale_drain return x$scale_return s21 $&s21_db dB"
      destroy sp1
    end
  end
  destroy all
end

* the estimates themselves, as figures
alterparam code=0
reset
sp lin 1 90e9 90e9
let s21_code0_db = db(s_2_1)
print s21_code0_db
alterparam code=15
reset
sp lin 1 90e9 90e9
let s21_code15_db = db(s_2_1)
print s21_code15_db
.endc
.end
