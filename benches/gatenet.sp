Ondalo gate network: resistance from ctl to each gate

* ctl at the code 15 level, each gate held 0.1 V below it
vctl ctl 0 {vref}
vga ga 0 {vref-0.1}
vgb gb 0 {vref-0.1}
xgn ctl ga gb 0 gatenet

.control
op
let r_gate_kohm = 0.1/i(vga)/1000
print r_gate_kohm
let r_gate_kohm = 0.1/i(vgb)/1000
print r_gate_kohm
.endc
.end
