Ondalo string DAC: output at every code and the smallest step
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* code bits through 1 kohm
vb0 s0 0 {vdd*bit0}
vb1 s1 0 {vdd*bit1}
vb2 s2 0 {vdd*bit2}
vb3 s3 0 {vdd*bit3}
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k

* the DAC into the gate of one buffer input device
xdac vdd 0 vref b0 b1 b2 b3 out dac
xload vdd out vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=1

* The previous code's output is carried as a string variable, because
* destroy all clears every vector between codes.
.control
set step_min = 1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$k
  reset
  op
  let out_mv = 1000*v(out)
  if $k > 0
    let step = out_mv - $previous
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set previous = "$&out_mv"
  if $k = 0
    echo "out0_mv = $&out_mv"
  end
  if $k = 1
    echo "out1_mv = $&out_mv"
  end
  if $k = 15
    echo "out15_mv = $&out_mv"
  end
  destroy all
end
echo "step_min_mv = $step_min"
.endc
.end
