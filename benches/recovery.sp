Cacmar overload recovery: 50 mV steps at the sensor after calibration
* ----------------------------------------------------------------------------
* recovery.sp : time for the output to come back after a shock
* ----------------------------------------------------------------------------
* The channel calibrates with no signal, then the element's voltage steps up
* by 50 mV at 100 us and back down at 350 us. Each recovery is the time from
* its step until the output last leaves 25 mV about its level before the
* step. A recovery still outside the band at the end of its 250 us window
* prints no figure.

.include $ROOT/benches/system_bench.sp

.control
save v(outp) v(outn) v(xsys.fast) v(xsys.done) v(vdd)
alter @vtone[sin] = [ 0 0 10k ]
alter @vshock[pwl] = [ 0 0 100u 0 100.1u 50m 350u 50m 350.1u 0 ]
tran 20n 600u 0 200n

let half = v(vdd)[0] / 2
let out = v(outp) - v(outn)
let recovery_us = 0
let recovered = 1
let sequences = 0
foreach start 100e-6 350e-6
  let before = $start - 10e-6
  let stop = $start + 250e-6
  meas tran level avg out from = $&before to = $start
  let away = abs(out - level) - 25m
  meas tran away_max max away from = $start to = $&stop
  meas tran away_end find away at = $&stop
  if away_end > 0
    let recovered = 0
  else
    if away_max > 0
      meas tran t_back when away = 0 fall = last from = $start to = $&stop
      let taken = (t_back - $start) * 1e6
      if taken > recovery_us
        let recovery_us = taken
      end
    end
  end
end

* fast rises after done only for an overload sequence
meas tran t_done when v(xsys.done) = half rise = 1
let fast_after = v(xsys.fast) * (time gt t_done)
meas tran fast_peak max fast_after
let overload_after_done = fast_peak gt half
echo "overload_after_done = $&overload_after_done"
if recovered > 0
  echo "recovery_us = $&recovery_us"
end
.endc
.end
