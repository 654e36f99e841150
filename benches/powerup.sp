Ondalo power-up: gate peak, buffer start-up and the code 0 gate, both supply orders, fast and slow ramps
.param code=0 order=0 ramp=1u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.param vdd_start={1u+order*(ramp+1u)} vref_start={1u+(1-order)*(ramp+1u)}
.include ../spice/ondalo_core.sp
.include ../spice/ind_drain.sp

* order 0 raises vdd first, order 1 raises vref first
vvdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start+ramp} {vdd})
vvref vref 0 pwl(0 0 {vref_start} 0 {vref_start+ramp} {vref})

* bits are pins at vdd level, so a high bit rises with vdd
vb0 s0 0 pwl(0 0 {vdd_start} 0 {vdd_start+ramp} {vdd*bit0})
vb1 s1 0 pwl(0 0 {vdd_start} 0 {vdd_start+ramp} {vdd*bit1})
vb2 s2 0 pwl(0 0 {vdd_start} 0 {vdd_start+ramp} {vdd*bit2})
vb3 s3 0 pwl(0 0 {vdd_start} 0 {vdd_start+ramp} {vdd*bit3})
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k

xcore vdd 0 vref b0 b1 b2 b3 da db ondalo_core
xla da 0 ind_drain
xlb db 0 ind_drain

* Every run starts from all nodes at 0 V (uic). The 10 ms ramps give only picoamps
* of capacitive kick, so the buffer must start from its bias resistor alone.
.control
set wr_singlescale
set wr_vecnames

* code 1's gate level, which the code 0 runs are held against
alterparam order=0
alterparam code=1
alterparam ramp=1u
reset
tran 5n 60u 0 20n uic
wrdata powerup_code1.txt v(xcore.ga)
destroy all

foreach order 0 1
  foreach k 0 8 15
    alterparam order=$order
    alterparam code=$k
    alterparam ramp=1u
    reset
    tran 5n 60u 0 20n uic
    meas tran ga_high max v(xcore.ga)
    meas tran gb_high max v(xcore.gb)
    meas tran ga_low min v(xcore.ga)
    meas tran gb_low min v(xcore.gb)
    let vgate_peak_v = max(max(ga_high, gb_high), -min(ga_low, gb_low))
    print vgate_peak_v
    if $k = 8
      meas tran ctl_end find v(xcore.ctl) at=59u
      meas tran tap_end find v(xcore.tap) at=59u
      let start_error_mv = 1000*abs(ctl_end - tap_end)
      print start_error_mv
    end
    if $k = 0
      wrdata powerup_code0_fast{$order}.txt v(xcore.ga) v(vdd)
    end
    destroy all
  end
end

* Code 0 shows how far the through state drifts toward a load on a slow ramp.
foreach order 0 1
  foreach k 0 8 15
    alterparam order=$order
    alterparam code=$k
    alterparam ramp=10m
    reset
    * The 10 ms ramps are quasi-static, so the step limit is set from the ramp and the
    * simulator refines where the circuit moves: about 4,000 points in place of 40,000.
    * At 10 us (ramp/1000) slow_cold stops with "timestep too small" at code 0, vref
    * first, as the bit inverters wake; 4 to 8 us give the same peak within 1 mV.
    tran 1u 20.1m 0 5u uic
    meas tran ga_high max v(xcore.ga)
    meas tran gb_high max v(xcore.gb)
    meas tran ga_low min v(xcore.ga)
    meas tran gb_low min v(xcore.gb)
    let vgate_peak_v = max(max(ga_high, gb_high), -min(ga_low, gb_low))
    print vgate_peak_v
    if $k = 8
      meas tran ctl_end find v(xcore.ctl) at=20.09m
      meas tran tap_end find v(xcore.tap) at=20.09m
      let start_error_mv = 1000*abs(ctl_end - tap_end)
      print start_error_mv
    end
    if $k = 0
      wrdata powerup_code0_slow{$order}.txt v(xcore.ga) v(vdd)
    end
    destroy all
  end
end
.endc
.end
