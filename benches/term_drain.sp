Ondalo termination pair: drain capacitance in cutoff at 90 GHz

* Each drain is driven in its own copy of the cell, with the other drain held
* at AC ground, so that the da to db coupling counts in full. The chokes hold
* the driven drain at 0 V DC, as the drain inductors do in the element.
xa da1 db1 0 0 0 term
ia 0 da1 dc 0 ac 1
la da1 0 1
vhold_b db1 0 0

xb da2 db2 0 0 0 term
ib 0 db2 dc 0 ac 1
lb db2 0 1
vhold_a da2 0 0

.control
ac lin 1 90e9 90e9
let omega = 2*pi*90e9
let ca = 1e15*imag(1/v(da1))/omega
let cb = 1e15*imag(1/v(db2))/omega
let drain_ff = ca
print drain_ff
let drain_ff = cb
print drain_ff
let drain_diff_ff = ca - cb
print drain_diff_ff
* current into the held drain, per volt on the driven one
let coupling_ff = 1e15*imag(i(vhold_b)/v(da1))/omega
print coupling_ff
.endc
.end
