Cacmar output after calibration from a supply ramp, no signal
* ----------------------------------------------------------------------------
* powerup.sp : output excursion after done, power-up with the documented reset
* ----------------------------------------------------------------------------
* The supply and the reference current ramp from zero in 10 us and rst_n
* rises 1 ms later, the shortest reset that the datasheet allows. There is no
* signal at the sensor. excursion_mv is the largest differential output from
* done to 3 ms after it, the release glitch included; drift_mv is the largest
* from 10 us after done on, where the glitch is over.

.include $ROOT/spice/cacmar_system.sp
.option method = gear
* KLU: Sparse 1.3 factors the extracted core four times slower
.options klu
.param rsensor = 20k

* ----------------------------------------------------------------------------
* Supplies and bench sources
* ----------------------------------------------------------------------------
vdd    vdd 0 pwl(0 0 10u {vdd})
iref   iref 0 pwl(0 0 10u 1u)
vtgt   vtarget_src 0 pwl(0 0 10u 0.25)
rtgt   vtarget_src vtarget 10k

* The clock starts 5 us before rst_n rises, at 1.0055 ms. In reset the
* search holds its outputs and cmp_enable is low, so a clock through the
* whole reset changes nothing (the same run with the clock from the end of
* the ramp gave the same figures at ff_1v98_85, 10 kOhm) and costs a third
* more simulation time.
vclk   clk_src 0 pulse(0 {vdd} 1.0055m 5n 5n 495n 1u)
rclk   clk_src clk 1k
vrst   rst_src 0 pwl(0 0 1.01m 0 1.01001m {vdd})
rrst   rst_src rst_n 1k

rsen   sense 0 {rsensor}
csen   sense 0 2p

xsys   vdd 0 sense outp outn iref vtarget clk rst_n cacmar_system
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(vdd) v(outp) v(outn) v(xsys.done)
tran 20n 4.2m 0 1u

meas tran vdd_end find v(vdd) at = 4.1m
let half = vdd_end / 2
meas tran t_done when v(xsys.done) = half rise = 1
let done_cycle = (t_done - 1009.5e-6) / 1e-6
echo "done_cycle = $&done_cycle"

* excursion over the 3 ms after done
let out = v(outp) - v(outn)
let magnitude = abs(out)
let t_settled = t_done + 10u
let t_end = t_done + 3m
if t_end le 4.2m
  meas tran out_peak max magnitude from = $&t_done to = $&t_end
  meas tran drift_peak max magnitude from = $&t_settled to = $&t_end
  meas tran out_end find out at = $&t_end
  let excursion_mv = out_peak * 1000
  let drift_mv = drift_peak * 1000
  let end_mv = out_end * 1000
  echo "excursion_mv = $&excursion_mv"
  echo "drift_mv = $&drift_mv"
  echo "end_mv = $&end_mv"
end
.endc
.end
