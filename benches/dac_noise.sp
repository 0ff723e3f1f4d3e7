bias DAC: output current noise at code 28 into a noiseless 10 kOhm sensor
* ----------------------------------------------------------------------------
* dac_noise.sp : bias DAC current noise at 20 kHz by group
* ----------------------------------------------------------------------------

.include $ROOT/spice/bias_dac.sp
.options sparse

Vdd     vdd     0       {vdd}
Iref    iref    0       dc 1u
Rref    iref    0       10g
Vdone   done_s  0       {vdd}
Rdone   done_s  done    1k
Rhold   done_s  hold    1k
V4      c4      0       {vdd}
V3      c3      0       {vdd}
V2      c2      0       {vdd}
V1      c1      0       0
V0      c0      0       0
R4      c4      code4   1k
R3      c3      code3   1k
R2      c2      code2   1k
R1      c1      code1   1k
R0      c0      code0   1k

xdac    vdd 0 iref done hold code4 code3 code2 code1 code0 out  bias_dac
Vout    out     sense   0
Rsensor sense   0       10k noisy=0
Csensor sense   0       2p
Itest   0       sense   dc 0 ac 1

.control
set num_threads=1
op
let code28 = i(Vout)*1e6
echo "code28_current_ua = $&code28"

noise v(sense) Itest lin 1 20k 20k 1
setplot noise1
let in_20k = inoise_spectrum*1e12
echo "in_20k = $&in_20k"

* device spectra for the group shares, which hold on the extracted array too
set filetype = ascii
write noise.raw
.endc

.end
