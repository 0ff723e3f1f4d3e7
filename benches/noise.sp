Cacmar input voltage noise with the sensor shorted
* ----------------------------------------------------------------------------
* noise.sp : input noise at 20 kHz and the OTA share
* ----------------------------------------------------------------------------

.include $ROOT/spice/cacmar.sp

* ----------------------------------------------------------------------------
* Supplies and bench sources
* ----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
iref   iref 0 1u
vtgt   vtarget_src 0 0.25
rtgt   vtarget_src vtarget 10k
vclk   clk 0 0

* shorted sensor: the input source sits on sense
vin    sense 0 dc 0 ac 1

* controls in normal mode at code 11, done through its driver impedance
vdone  done_src 0 {vdd}
rdone  done_src done 1k
rhold  done_src hold 1k
vfast  fast 0 0
vcmp   cmp_enable 0 0
vc4    code4 0 0
vc3    code3 0 {vdd}
vc2    code2 0 0
vc1    code1 0 {vdd}
vc0    code0 0 {vdd}

xchan  vdd 0 sense outp outn iref vtarget clk code4 code3 code2 code1 code0
+ fast cmp_enable done hold decision overload cacmar
cloadp outp 0 1p
cloadn outn 0 1p

.options sparse
.control
op
noise v(outp, outn) vin lin 1 20k 20k 1
let vn = inoise_spectrum * 1e9
echo "vn_20k = $&vn"

* per-device spectra for the OTA share
setplot noise1
set filetype = ascii
write noise.raw

* input noise spectrum for the datasheet plot
noise v(outp, outn) vin dec 20 100 1meg
setplot previous
set wr_vecnames
wrdata noise_spectrum.dat inoise_spectrum
.endc
.end
