* control-path cells for the noise tests
.subckt dac vdd vss vref b0 b1 b2 b3 out
X3 vss vss vss rhigh l=2.5u w=0.5u
X4 out tap1 vss rhigh l=2.5u w=0.5u
Cw0 out vss 1e-15
.ends dac
.subckt buffer vdd vss vref inp inn out
X1 mir mir vss vss sg13_hv_nmos ad=0.68p pd=4.68u
+ as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X10 vdd vdd vdd vdd sg13_hv_pmos w=5u l=2u
Rfloat0 net_1 0 1e15
.ends buffer
.subckt gatenet ctl ga gb vss
X0 ctl ga vss rhigh l=13.5u w=0.5u
X2 ctl vss cap_cmim l=26u w=26u
.ends gatenet
.subckt term da db ga gb vss
X9 da ga vss vss sg13_lv_nmos w=2u l=0.13u
.ends term
