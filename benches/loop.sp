Ondalo gate-drive buffer: loop gain into the gate network, codes 1 to 14
.param code=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include ../spice/ind_drain.sp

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

* control path and its load
xdac vdd 0 vref b0 b1 b2 b3 tap dac
xbuf vdd 0 vref tap inn ctl buffer
xgn ctl ga gb 0 gatenet
xterm da db ga gb 0 term
xla da 0 ind_drain
xlb db 0 ind_drain

* The feedback wire is cut for ac only. inn is a MOS gate, so a series source
* sees no loading and the dc operating point stays that of the closed loop.
vinj ctl inn dc 0 ac 1

* Codes 0 and 15 are left out because the output rests on a rail there.
* The crossing is only measured once the gain is known to fall through unity
* inside the sweep, so a measure can never fail and leave a stale value.
.control
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alterparam code=$k
  reset
  op
  let value = 1000*abs(v(ctl) - v(tap))
  echo "tap_error_mv = $&value"

  ac dec 40 1 1e9
  let loop = -v(ctl)/v(inn)
  let gain = abs(loop)
  let phase = 180/pi*cph(loop)
  let last = length(gain) - 1
  let start_gain = gain[0]
  let end_gain = gain[last]
  if start_gain <= 1
    echo "error: code $k loop gain is below unity at 1 Hz"
  else
    if end_gain >= 1
      echo "error: code $k loop gain is still above unity at 1 GHz"
    else
      meas ac unity_first when gain=1 fall=1
      meas ac unity_last when gain=1 fall=last
      meas ac phase_first find phase at=unity_first
      meas ac phase_last find phase at=unity_last
      let worst = phase_first
      if phase_last < phase_first
        let worst = phase_last
      end
      let value = 180 + worst
      echo "pm_deg = $&value"
      let value = unity_first/1e6
      echo "code $k: unity gain at $&value MHz"
    end
  end
  destroy all
end
.endc
.end
