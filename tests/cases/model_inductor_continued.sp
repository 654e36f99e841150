* drain inductor with its parameters on continuation lines
.subckt ind_drain_test a b l=1n q=1 f0=1g
.ends

.SUBCKT ind_drain a b
+ L = 0.3nH ; design value
+ q=12 f0=0.09t
l_main a mid {l}
r_loss mid b {6.283185307179586*f0*l/q}
.ENDS
