Ondalo termination device alone: bare channel resistance at the code 15 gate

* The drawn device is two halves of four 2u fingers, so the bare kit devices here
* have that size. The schematic holds each device whole (16u in eight fingers).
vgate gate 0 {vref}
vdrain drain 0 0
xhalf1 drain gate 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xhalf2 drain gate 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

.control
op
let r_channel15_ohm = 1/(@n.xhalf1.nsg13_lv_nmos[gds] + @n.xhalf2.nsg13_lv_nmos[gds])
print r_channel15_ohm
.endc
.end
