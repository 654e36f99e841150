* Ondalo drain inductor, lumped model

* The series resistance sets the quality factor q at f0 and stays fixed with frequency.
* The default l is the design value: it resonates the drain in cutoff at 90 GHz,
* 15.1 fF on the extracted core with the RF access in place at tt (term bench,
* mean of da and db at code 0).
.subckt ind_drain a b l=205p q=15 f0=90e9
l_main a mid {l}
r_loss mid b {6.283185307179586*f0*l/q}
.ends
