* drain inductor without a default quality factor
.subckt ind_drain a b l=255p
+ f0=90e9
l_main a mid {l}
r_loss mid b {6.283185307179586*f0*l/q}
.ends
