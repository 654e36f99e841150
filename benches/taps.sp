Ondalo tap choice: |S21| at 90 GHz against the gate voltage, termination, gate network and RF access
.include ../spice/coupler.sp
.include ../spice/ind_drain.sp
.include ../spice/access.sp

* The gate network is driven from a bench source in place of the buffer,
* so the gates still float at 90 GHz behind their resistors. The pair sits
* behind the RF access, as in the element, with its ground on the access's
* core side.
.param step=0
vctl ctl tvss {vref*step/120}
xgn ctl ga gb tvss gatenet
xterm term_da term_db ga gb tvss term
xaccess da db 0 term_da term_db tvss access
xla da 0 ind_drain
xlb db 0 ind_drain
xcoupler p1 da db p2 coupler
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

* One file a gate step of vref/120, the voltage of one string unit
.control
set wr_singlescale
set wr_vecnames
set step = 0
repeat 121
  alterparam step = $step
  reset
  sp lin 1 90e9 90e9
  wrdata taps_{$step}.txt s_2_1
  destroy all
  let next = $step + 1
  set step = "$&next"
end
echo "steps = $step"
.endc
.end
