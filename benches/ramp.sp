Cacmar whole channel from a supply ramp: calibration and first tone periods
* ----------------------------------------------------------------------------
* ramp.sp : calibration after power-up
* ----------------------------------------------------------------------------
* The supply and the reference current ramp from zero in 10 us, and rst_n
* rises 1 ms later, the shortest hold that the datasheet allows.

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

* 1 MHz clock from the end of the ramp, rising edges at 10.5 us + n us
vclk   clk_src 0 pulse(0 {vdd} 10.5u 5n 5n 495n 1u)
rclk   clk_src clk 1k
vrst   rst_src 0 pwl(0 0 1.01m 0 1.01001m {vdd})
rrst   rst_src rst_n 1k

rsen   sense tone {rsensor}
csen   sense 0 2p
vtone  tone 0 sin(0 1m 10k)

xsys   vdd 0 sense outp outn iref vtarget clk rst_n cacmar_system
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(vdd) v(sense) v(tone) v(outp) v(outn) v(xsys.code4) v(xsys.code3)
+ v(xsys.code2) v(xsys.code1) v(xsys.code0) v(xsys.done)
tran 20n 1.31m 0 100n

meas tran vdd_end find v(vdd) at = 1.3m
let half = vdd_end / 2
meas tran c4 find v(xsys.code4) at = 1.25m
meas tran c3 find v(xsys.code3) at = 1.25m
meas tran c2 find v(xsys.code2) at = 1.25m
meas tran c1 find v(xsys.code1) at = 1.25m
meas tran c0 find v(xsys.code0) at = 1.25m
let code = 16 * (c4 gt half) + 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
echo "code = $&code"
meas tran t_done when v(xsys.done) = half rise = 1
let done_cycle = (t_done - 1009.5e-6) / 1e-6
echo "done_cycle = $&done_cycle"

* across the sensor element, once fast mode is over
let element = v(sense) - v(tone)
meas tran sense_mean avg element from = 1.21m to = 1.31m
let vsensor = sense_mean * 1000
echo "vsensor = $&vsensor"

* amplifier over the last tone period
let out = v(outp) - v(outn)
let out_sin = out * sin(2 * pi * 1e4 * time)
let out_cos = out * cos(2 * pi * 1e4 * time)
meas tran a_sin integ out_sin from = 1.21m to = 1.31m
meas tran a_cos integ out_cos from = 1.21m to = 1.31m
let amplitude = 2 / 100e-6 * sqrt(a_sin^2 + a_cos^2)
let tone_gain = 20 * log10(amplitude / 1e-3)
echo "tone_gain = $&tone_gain"
meas tran out_mean avg out from = 1.21m to = 1.31m
let out_offset_mv = out_mean * 1000
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
