* Ondalo drain inductor, lumped model

* The series resistance sets the quality factor q at f0 and stays fixed with frequency.
* The default l is the design value. It resonates the load state at 90 GHz, 9.67 fF
* at the pins at code 15 on the extracted core with the RF access in place at tt
* (term bench, mean of da and db), because in the through state the reflection
* stays near 1 in magnitude whatever the drain's phase.
.subckt ind_drain a b l=320p q=15 f0=90e9
l_main a mid {l}
r_loss mid b {6.283185307179586*f0*l/q}
.ends
