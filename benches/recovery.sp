Cacmar overload recovery: 50 mV steps at the sensor after calibration
* ----------------------------------------------------------------------------
* recovery.sp : time for the output to come back after a shock
* ----------------------------------------------------------------------------
* The channel calibrates with no signal, then the element's voltage steps by
* 50 mV at 100 us, up or down as the run's step says. The recovery is the
* time from the step until the output last leaves 25 mV about its level
* before the step. A recovery still outside the band at the end of its
* 250 us window prints no figure.

.include $ROOT/benches/system_bench.sp

.param step = 50m
.csparam step = {step}

.control
save v(outp) v(outn) v(xsys.fast) v(xsys.done) v(vdd)
alter @vtone[sin] = [ 0 0 10k ]
alter @vshock[pwl] = [ 0 0 100u 0 100.1u $&step ]
tran 20n 352u 0 200n

let half = v(vdd)[0] / 2
let out = v(outp) - v(outn)
meas tran level avg out from = 90u to = 100u
let away = abs(out - level) - 25m
meas tran away_max max away from = 100u to = 350u
meas tran away_end find away at = 350u
let recovery_us = 0
if away_max > 0
  meas tran t_back when away = 0 fall = last from = 100u to = 350u
  let recovery_us = (t_back - 100u) * 1e6
end

* fast rises after done only for an overload sequence
meas tran t_done when v(xsys.done) = half rise = 1
let fast_after = v(xsys.fast) * (time gt t_done + 100n)
meas tran fast_peak max fast_after
let overload_after_done = fast_peak gt half
echo "overload_after_done = $&overload_after_done"
if away_end < 0
  echo "recovery_us = $&recovery_us"
end
.endc
.end
