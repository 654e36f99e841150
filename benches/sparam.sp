Ondalo S-parameters over all 16 codes, 80 to 100 GHz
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

* One file a code: the post script fails on any code or frequency that is missing.
.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$k
  reset
  sp lin 21 80e9 100e9
  wrdata sparam_code{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
end
.endc
.end
