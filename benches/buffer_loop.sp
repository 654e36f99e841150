Ondalo gate-drive buffer: loop gain into 1 pF, four input levels
.param level=0.3

* supplies
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* the buffer and the kit's 1 pF MIM that the gate network puts on ctl
vinp inp 0 {level}
xbuf vdd 0 vref inp inn out buffer
xload out 0 cap_cmim w=26e-6 l=26e-6 m=1

* The feedback wire is cut for ac only. inn is a MOS gate, so a series source
* sees no loading and the dc operating point stays that of the closed loop.
vinj out inn dc 0 ac 1

* The crossing is only measured once the gain is known to fall through unity
* inside the sweep, so a measure can never fail and leave a stale value.
.control
foreach k 0.3 0.6 0.9 1.15
  alterparam level=$k
  reset
  op
  let value = v(out)
  echo "level $k V: out at $&value V"

  ac dec 40 1 1e9
  let loop = -v(out)/v(inn)
  let gain = abs(loop)
  let phase = 180/pi*cph(loop)
  let last = length(gain) - 1
  let start_gain = gain[0]
  let end_gain = gain[last]
  if start_gain <= 1
    echo "error: level $k loop gain is below unity at 1 Hz"
  else
    if end_gain >= 1
      echo "error: level $k loop gain is still above unity at 1 GHz"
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
      echo "level $k V: unity gain at $&value MHz"
    end
  end
  destroy all
end
.endc
.end
