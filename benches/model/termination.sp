Ondalo core and RF access without the drain inductors, both terminations over all 16 codes
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include ../../spice/access.sp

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

* keepopinfo keeps the operating point of each sp run as the plot before it, so the
* gate voltages come without a second operating point, which would double the run.
.option keepopinfo

* The ports sit on the access pins, where the coupler and the inductors land in the
* element, and hold both drains at 0 V as the inductors do there.
xcore vdd vss vref b0 b1 b2 b3 core_da core_db ondalo_core
xaccess da db 0 core_da core_db vss access
vpa da 0 dc 0 ac 1 portnum 1 z0 50
vpb db 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$k
  reset
  sp lin 21 80e9 100e9
  wrdata termination_code{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
  setplot previous
  wrdata gates_code{$k}.txt v(xcore.ga) v(xcore.gb)
  destroy all
end
.endc
.end
