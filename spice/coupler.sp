* Ondalo 3-dB backward coupled-line coupler, lumped model

* one coupled section
* Each end carries half of the shunt and coupling capacitance, so two joined
* sections add up to the full value at the shared node.
.subckt coupler_section a_in a_out b_in b_out l_self=24.1p coupling=0.69 c_ground=2.79f c_mutual=7.1f
+ r_series=0.86 r_skin=0.021 l_skin=0.037p

* line A
r_series_a a_in skin_a {r_series}
r_skin_a skin_a mid_a {r_skin}
l_skin_a skin_a mid_a {l_skin}
l_line_a mid_a a_out {l_self}

* line B
r_series_b b_in skin_b {r_series}
r_skin_b skin_b mid_b {r_skin}
l_skin_b skin_b mid_b {l_skin}
l_line_b mid_b b_out {l_self}

k_lines l_line_a l_line_b {coupling}

* capacitance
c_ground_a_in a_in 0 {c_ground/2}
c_ground_a_out a_out 0 {c_ground/2}
c_ground_b_in b_in 0 {c_ground/2}
c_ground_b_out b_out 0 {c_ground/2}
c_mutual_in a_in b_in {c_mutual/2}
c_mutual_out a_out b_out {c_mutual/2}
.ends

.subckt coupler pI pII pIII pIV

* design figures
.param f0=90e9 z0e=121 z0o=21 twopi=6.283185307179586

* sections must match the number of instances below
.param sections=8

* mode delays
* The even mode is set 5.6 % faster than the odd mode, so the inductive coupling
* falls a little below the capacitive coupling and -25 dB leaks to pIV at f0.
* The opposite sign gives the same isolation but costs about 9 dB of return loss.
.param skew=-0.056
.param delay={1/(4*f0)}
.param delay_even={delay*(1+skew/2)} delay_odd={delay*(1-skew/2)}

* line loss
* With a flat resistance the coupler loss already rises almost as sqrt(f), because
* the standing waves of the odd mode (21 ohm between 50 ohm ports) move with
* frequency. The skin branch therefore holds only a small share of the resistance
* and trims the rest of the square-root law. Its corner sits at f0.
.param r_line=6.98 skin_share=0.012
.param r_series={r_line*(1-skin_share)/sections}
.param r_skin={2*r_line*skin_share/sections}
.param l_skin={r_skin/(twopi*f0)}

* section values
.param l_even={z0e*delay_even/sections} l_odd={z0o*delay_odd/sections}
.param c_even={delay_even/(z0e*sections)} c_odd={delay_odd/(z0o*sections)}
.param l_mutual={(l_even-l_odd)/2}
* The skin branch adds l_skin/2 of uncoupled inductance at f0, so it is taken off the coupled pair.
.param l_self={(l_even+l_odd)/2-l_skin/2}
.param coupling={l_mutual/l_self}
.param c_ground={c_even} c_mutual={(c_odd-c_even)/2}

* ladder
x1 pI a1 pII b1 coupler_section l_self={l_self} coupling={coupling} c_ground={c_ground} c_mutual={c_mutual}
+ r_series={r_series} r_skin={r_skin} l_skin={l_skin}
x2 a1 a2 b1 b2 coupler_section l_self={l_self} coupling={coupling} c_ground={c_ground} c_mutual={c_mutual}
+ r_series={r_series} r_skin={r_skin} l_skin={l_skin}
x3 a2 a3 b2 b3 coupler_section l_self={l_self} coupling={coupling} c_ground={c_ground} c_mutual={c_mutual}
+ r_series={r_series} r_skin={r_skin} l_skin={l_skin}
x4 a3 a4 b3 b4 coupler_section l_self={l_self} coupling={coupling} c_ground={c_ground} c_mutual={c_mutual}
+ r_series={r_series} r_skin={r_skin} l_skin={l_skin}
x5 a4 a5 b4 b5 coupler_section l_self={l_self} coupling={coupling} c_ground={c_ground} c_mutual={c_mutual}
+ r_series={r_series} r_skin={r_skin} l_skin={l_skin}
x6 a5 a6 b5 b6 coupler_section l_self={l_self} coupling={coupling} c_ground={c_ground} c_mutual={c_mutual}
+ r_series={r_series} r_skin={r_skin} l_skin={l_skin}
x7 a6 a7 b6 b7 coupler_section l_self={l_self} coupling={coupling} c_ground={c_ground} c_mutual={c_mutual}
+ r_series={r_series} r_skin={r_skin} l_skin={l_skin}
x8 a7 pIII b7 pIV coupler_section l_self={l_self} coupling={coupling} c_ground={c_ground} c_mutual={c_mutual}
+ r_series={r_series} r_skin={r_skin} l_skin={l_skin}
.ends
