Ondalo termination: drain capacitance at codes 0 and 15, and parallel resistance at 90 GHz with the drain inductors and the RF access, every code
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include ../spice/ondalo_core.sp
.include ../spice/access.sp
.include ../spice/ind_drain.sp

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

* The inductors land on the access pins da and db, as in the element.
xcore vdd vss vref b0 b1 b2 b3 core_da core_db ondalo_core
xaccess da db 0 core_da core_db vss access
xla da 0 ind_drain
xlb db 0 ind_drain
ida 0 da dc 0 ac 1
idb 0 db dc 0 ac 0

* The coupler drives the two drains at once, 90 degrees apart, so each code is run
* with db leading da by 90 degrees and then lagging it, and each termination's
* 1/Re(I/V) is read at its own drain. A drain driven alone would hide what couples
* them (the shared return and the capacitance between the drains).
* Only port quantities are read, because the core may be an extracted netlist.
.control
* drain capacitance in cutoff: what is left of Im(Y) once the inductor model is taken out
alterparam code=0
reset
ac lin 1 90e9 90e9
let omega = 2*pi*90e9
let inductor = 1/(@r.xla.r_loss[resistance] + j(omega*@l.xla.l_main[inductance]))
let c_drain_ff = 1e15*imag(1/v(da) - inductor)/omega
print c_drain_ff
alter @ida[acmag] = 0
alter @idb[acmag] = 1
ac lin 1 90e9 90e9
let c_drain_ff = 1e15*imag(1/v(db) - ac1.inductor)/ac1.omega
print c_drain_ff
destroy all

* load state: the same at code 15, which the drain inductor resonates
alterparam code=15
reset
alter @ida[acmag] = 1
alter @idb[acmag] = 0
ac lin 1 90e9 90e9
let omega = 2*pi*90e9
let inductor = 1/(@r.xla.r_loss[resistance] + j(omega*@l.xla.l_main[inductance]))
let c_load15_ff = 1e15*imag(1/v(da) - inductor)/omega
print c_load15_ff
alter @ida[acmag] = 0
alter @idb[acmag] = 1
ac lin 1 90e9 90e9
let c_load15_ff = 1e15*imag(1/v(db) - ac1.inductor)/ac1.omega
print c_load15_ff
destroy all

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$k
  reset
  alter @ida[acmag] = 1
  alter @idb[acmag] = 1
  alter @idb[acphase] = 90
  ac lin 1 90e9 90e9
  let value = 1/real(1/v(da))
  set lead_a = "$&value"
  let value = 1/real(j(1)/v(db))
  set lead_b = "$&value"
  alter @idb[acphase] = -90
  ac lin 1 90e9 90e9
  let value = 1/real(1/v(da))
  set lag_a = "$&value"
  let value = 1/real(-j(1)/v(db))
  set lag_b = "$&value"
  echo "code $k: 1/Re(I/V) db +90 $lead_a $lead_b, db -90 $lag_a $lag_b ohm"
  destroy all
end

* code 15 is the last one through the loop
let quadrature = vector(4)
let quadrature[0] = $lead_a
let quadrature[1] = $lead_b
let quadrature[2] = $lag_a
let quadrature[3] = $lag_b
let r_code15_ohm = vecmin(quadrature)
print r_code15_ohm
.endc
.end
