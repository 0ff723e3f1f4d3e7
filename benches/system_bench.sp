* ----------------------------------------------------------------------------
* system_bench.sp : bench sources around cacmar_system
* ----------------------------------------------------------------------------

.include $ROOT/spice/cacmar_system.sp
.param rsensor = 20k
.option method = gear
* KLU: Sparse 1.3 factors the extracted core four times slower
.options klu

* ----------------------------------------------------------------------------
* Supplies and bench sources
* ----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
iref   iref 0 1u
vtgt   vtarget_src 0 0.25
rtgt   vtarget_src vtarget 10k

* 1 MHz clock, 5 ns edges, rising edges at 0.5 us + n us
vclk   clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk   clk_src clk 1k
vrst   rst_src 0 pulse(0 {vdd} 1u 5n 5n 1 2)
rrst   rst_src rst_n 1k

* sensor with a 1 mV, 10 kHz tone in series from t = 0, and a step source
* for shocks, at 0 V unless a bench moves it
rsen   sense tone {rsensor}
csen   sense 0 2p
vtone  tone shock sin(0 1m 10k)
vshock shock 0 pwl(0 0 1 0)

xsys   vdd 0 sense outp outn iref vtarget clk rst_n cacmar_system
cloadp outp 0 1p
cloadn outn 0 1p
