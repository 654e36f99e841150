Ondalo coupler alone, four ports, 80 to 100 GHz
.include ../../spice/coupler.sp

xcoupler n1 n2 n3 n4 coupler
vp1 n1 0 dc 0 ac 1 portnum 1 z0 50
vp2 n2 0 dc 0 ac 0 portnum 2 z0 50
vp3 n3 0 dc 0 ac 0 portnum 3 z0 50
vp4 n4 0 dc 0 ac 0 portnum 4 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 21 80e9 100e9
wrdata coupler.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
