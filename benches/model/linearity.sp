Cacmar model: harmonic distortion of the 10 kHz tone
* ----------------------------------------------------------------------------
* linearity.sp : THD of the differential output against tone amplitude
* ----------------------------------------------------------------------------

.param amplitude = 1m
.param rsensor = 20k

* ----------------------------------------------------------------------------
* Bench sources, normal mode after calibration at code 11
* ----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
iref   iref 0 1u
vtgt   vtarget_src 0 0.25
rtgt   vtarget_src vtarget 10k
vclk   clk 0 0
rsen   sense tone {rsensor}
csen   sense 0 2p
vtone  tone 0 dc 0 sin(0 {amplitude} 10k)

vdone  done 0 {vdd}
vhold  hold 0 {vdd}
vfast  fast 0 0
vcmp   cmp_enable 0 0
vc4    code4 0 0
vc3    code3 0 {vdd}
vc2    code2 0 0
vc1    code1 0 {vdd}
vc0    code0 0 {vdd}

nchan  vdd 0 sense outp outn iref vtarget clk code4 code3 code2 code1 code0
+ fast cmp_enable done hold decision overload cacmar_model
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn)
tran 0.1u 1m 0 0.1u
let output = v(outp) - v(outn)
fourier 10k output
.endc
.end
