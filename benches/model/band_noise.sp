Cacmar model: input noise integrated over the band
* ----------------------------------------------------------------------------
* band_noise.sp : input noise from 500 Hz to 150 kHz, sensor shorted
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Bench sources, normal mode after calibration at code 11
* ----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
iref   iref 0 1u
vtgt   vtarget_src 0 0.25
rtgt   vtarget_src vtarget 10k
vclk   clk 0 0
vin    sense 0 dc 0 ac 1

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
op

noise v(outp, outn) vin lin 1 20k 20k
let spot_20k = inoise_spectrum
echo "spot_20k = $&spot_20k"

* the integrated plot follows the spectrum
noise v(outp, outn) vin dec 100 500 150k
let band_noise = inoise_total
echo "band_noise = $&band_noise"
.endc
.end
